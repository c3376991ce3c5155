Charge lost on the floating top node in transient
=================================================

Seen
  The first run of dac_steps at tt (``signoff sim signoff/ilitrip.toml dac_steps
  --corner tt``, schematic) with a 200 ns print step gave a 127 to 128 step of
  0.999 LSB, against 1.139 LSB with a 20 ns step and 1.145 LSB for the 7 to 8 step,
  though both steps must carry the same LSB-node error.

Cause
  Trapezoidal integration at the default tolerances lets the large code transition change
  the charge on the floating top node by about 0.45 mV.

Fix
  The bench runs with Gear integration, which agrees with reltol = 1e-5 within 0.001 LSB at a
  200 ns step and takes about 6 s of CPU instead of 22 s.
