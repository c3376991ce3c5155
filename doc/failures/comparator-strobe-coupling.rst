Strobe coupled more into one latch node
=======================================

Seen
  The first extraction of the drawn comparator gave an offset of -0.400 mV
  at tt without mismatch (``signoff sim signoff/ilitrip.toml cmp_offset
  --corner tt --samples 0``), where the schematic gives -0.068 mV.

Cause
  The latch nodes cross over to the far gates on met3 at two heights below
  the strobe line. The upper crossing, ``latch_a``, lay 1.24 um from it and
  the lower one shielded behind it, so ``latch_a`` took 0.338 fF from the
  strobe and ``latch_b`` 0.257 fF. The strobe edge then set the latch off
  balance before it regenerated. In a copy of the extracted netlist with the
  ``latch_b`` coupling raised to 0.338 fF the offset was -0.029 mV.

Fix
  A second strobe line runs below the crossings, as far from the lower one
  as the first is from the upper one, and joins the first at both ends. The
  extraction now gives 0.446 fF from the strobe to each latch node, and the
  offset is -0.088 mV at tt.
