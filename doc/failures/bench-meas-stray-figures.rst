Measures in a loop printed stray figures
========================================

Seen
  The trim_step deck read each strobe's input and decision with
  ``meas tran ... find ... at=``. signoff listed ``input_now`` and
  ``out_now`` among the bench's figures, with ranges over about 500 values
  a corner (``signoff sim signoff/ilitrip.toml trim_step --corner tt,ss_cold,ff_hot -j 2``,
  schematic).

Cause
  ngspice prints every measure as ``name = value``, which is the form
  signoff reads as a figure.

Fix
  Each reading takes the first time point at or after its instant, found
  from the count of points from that instant on, as cmp_offset already does
  for its decision time. No measure is left in the deck.
