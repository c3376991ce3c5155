Long load units sized from the comment, not the netlist
=======================================================

Seen
  The fixed part of each preamplifier load was first redrawn as five units
  of 510.4 um, each as long as 17 segments with their heads, for 85 segments
  in all. The preamplifier gain at ff, 85 C and 1.62 V fell from 10.77 to
  9.29 (``signoff sim signoff/ilitrip.toml cmp_noise --corner tt,ff_hot``,
  schematic), under the preamp_gain row's 10, and the pre nodes sat 80 mV
  higher at the operating point.

Cause
  The load's comment said 100 segments with the trim groups among them, and
  the design review's R32 read it the same way (85 segments between taps).
  The netlist held 100 fixed segments below the 15 trim segments, as the
  segmented-load note records, so the first cut took 15 % off each load.

Fix
  Ten units of 299.7 um a side, each as long as 10 segments of 29.1 um with
  their heads. One unit against ten segments in ngspice differs by 0.06 %
  at tt and by under 0.09 % with high and low resistance. The gain is back
  at 10.776 and trim_switch_ron at 0.0230 unit (schematic), and the comment
  now gives the 100 fixed segments. The fixed run between the taps
  ``group0`` and ``pre`` is ten units, so one unit too many is 10 % of the
  run, which netgen refuses.
