Segmented loads took the lumped capacitance off the pre nodes
=============================================================

Seen
  Each preamplifier load was split from one 3010 um res_high_po_0p35 into 100
  equal segments of 29.1 um, with the trim groups above them, for the same
  total resistance at code 0. On the schematic
  (``signoff sim signoff/ilitrip.toml cmp_offset cmp_noise --corner tt,ss_cold,ff_hot -j 2 --samples 0``)
  the offset without mismatch moved from -0.010 to -0.127 mV at tt, the
  decision time from 0.65 to 0.81 ns, and the noise from 155 to 173 uV. The
  sigma of 30 samples (``signoff sim signoff/ilitrip.toml cmp_offset --corner tt -j 2``)
  rose from 0.691 to 0.774 mV. The gain did not move.

Cause
  The kit's res_high_po places half of its poly-to-substrate capacitance at
  each terminal. The single long resistor therefore put about 50 fF on each
  pre node. Split into segments, that capacitance is spread along the chain,
  and the pre node keeps only a segment's share beside its 2 fF wire load.
  The lighter pre nodes take a larger strobe kick, which reaches the floating
  inn through the input pair's gate-drain capacitance, and they widen the
  noise bandwidth. A scratch copy with 52 fF in each pre wire load, not kept
  in the repository, gave back -0.0098 mV, 0.649 ns and 146 uV at tt. The
  input pair keeps its mismatch draws: over 300 seeds the preamplifier's
  output offset at the operating point correlates at 0.997 between the old
  and the segmented loads, with the same sigma.

  The same lighter pre nodes take the latch's reset kick: up to 1.18 V above
  vdd at ff_hot when the preamplifier is driven to one side
  (``make strobe-kick``, schematic), where the lumped loads' review run saw
  about 0.4 V.

Fix
  None in the circuit. The segmented netlist is the truer picture of the
  array to be drawn, and cmp_offset_sigma, cmp_noise and preamp_gain stay met
  at every corner. The added sigma comes from the latch side, whose
  kick-back on a lighter pre node refers more of its own mismatch to the
  input. The kick records show that no trim switch junction conducts and
  that the floating top node keeps at most 0.012 LSB of the kick by the next
  strobe; the drawn comparator's extraction is to settle whether the pre
  nodes need a capacitance of their own.
