Rising bottom plate dips below vss
==================================

Seen
  In a SAR-like code sequence (128, 64, 96, ...) at tt, run on the schematic in a
  scratch deck that is not kept in the repository, plate 6 fell to -0.40 V when bit 7
  was dropped and bit 6 tried, and the nfet of its input gate conducted, pulling vin to
  -0.2 V. At ss_cold the dip reached -0.47 V, and the 127 to 128 step of the dac_steps
  codes took plate 7 to -0.48 V.

Cause
  The ground nfet empties a falling plate in about 2 ns, while the reference pfet of the
  rising plate, with its well at vdd, has 0.9 V of gate drive and strong body effect and
  delivers only 0.7 uA at ss_cold. The top node falls first and drags the rising plate with it.

Fix
  The reference pfets sit in a well tied to vref (5 uA for w = 4 at ss_cold), and each bit is
  held high for 60 to 80 ns after it falls, so plates rise before others drop. Lowest plate
  voltage is now -0.07 V at all three corners. A slow ground path was tried first and
  failed, because a plate held at vss through it is dragged just as far.
