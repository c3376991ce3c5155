Comparator latch remembers its last decision
============================================

The first comparator drove the NAND set-reset latch straight from the StrongARM
latch nodes. A scratch copy of the cmp_offset deck, not kept in the repository,
was run on the schematic at tt with inn 20 mV to one side of
inp for the first strobe and stepped to the test input before the second. The
trip moved to +1.12 mV or -1.12 mV, always towards the previous decision.

A NAND input whose output is held low sees its gate-drain capacitance multiplied
when it falls, while the other NAND, whose output is already high, does not. The
latch node on the side of the last decision was therefore the lighter one.

Each latch node now drives an hd inverter, which starts low in every cycle, and
the inverters drive a NOR set-reset latch. The same check gives the same trip
within 0.02 mV after either previous decision.
