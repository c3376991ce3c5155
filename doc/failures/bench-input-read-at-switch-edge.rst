Input read at a switching edge
==============================

Seen
  The first dc_levels run at tt (``signoff sim signoff/ilitrip.toml dc_levels
  --corner tt``) converted every level to its expected code, yet the figure
  failed with "7 DC levels with two codes, 8 expected". The potentiometer at
  300.4 mV read 300.09 mV for the first code of its level and 300.45 mV for
  the second, so the two codes fell into different levels.

Cause
  The bench read each input 8.5 clock periods before EOC, the falling edge at
  which ``sample_top`` opens. The charge that the array's switches inject at
  that edge kicks ``vin`` and, through the closed mux, the wiper for a few
  hundred nanoseconds. The reading caught the kick rather than the level.

Fix
  Inputs are read 9 periods before EOC, in the middle of the settled sampling
  phase, where no switch moves.
