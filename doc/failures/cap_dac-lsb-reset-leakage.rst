LSB node leaks through its reset pfet above vdd
===============================================

Seen
  The hold_droop bench at ff, 85 C and 1.62 V (``signoff sim runs/crossings.toml
  hold_droop --corner ff_hot_lowvdd``, schematic) read a droop of 1.77 LSB against
  the 0.1 LSB carried in the code-error budget. The lsb node fell by 193 mV while
  code 127 was held for the 533 us of a conversion, and the top node by 5.6 mV.
  At the locked corners the same bench read 0.028 LSB (tt), 0.046 LSB (ss_cold)
  and 0.065 LSB (ff_hot).

Cause
  With all three LSB-side plates at vref, lsb rests at 1.64 to 1.67 V, above a
  1.62 V supply. The pfet of the lsb reset switch then has its source above its
  gate (``sample_top_b`` at vdd) and above its n-well, so it conducts in weak
  inversion with a forward-biased source junction. At the fast corner and 85 C
  this drains nanoamperes from a 0.29 pF node. At 1.98 V the same device is
  0.3 V off and the droop stays at 0.065 LSB.

Fix
  The lsb node is reset by its nfet alone, which leaves no device on lsb that a
  gate at vdd can turn on. The nfet has 0.72 V of gate drive to vcm at 1.62 V, and
  at ss_cold it brings lsb back from 1.67 V to within 0.1 mV of vcm 133 us after
  sampling begins (the hold_droop deck with a second sampling phase, run on the
  schematic in a scratch copy that is not kept in the repository). With the
  extracted array the bench reads 0.066 LSB at ff_hot_lowvdd, and 0.028 LSB (tt),
  0.043 LSB (ss_cold) and 0.063 LSB (ff_hot) at the locked corners.
