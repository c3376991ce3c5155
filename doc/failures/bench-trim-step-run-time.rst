Trim step ramps took three times their budget
=============================================

Seen
  The first trim_step deck ramped inn through a window of 0.32 mV at
  0.02 mV a strobe for every code and ran with a 5 ns maximum step. At tt
  (``signoff sim signoff/ilitrip.toml trim_step --corner tt -j 1``,
  schematic) it took about 0.8 s of one thread a strobe, near 10 minutes a
  corner for the 32 codes.

Cause
  With the maximum step tied to the 5 ns print step, each 4 us strobe
  period cost about 800 time points, most of them between decisions where
  nothing moves. The window was also twice as wide as the prediction from
  the two codes before needed, whose worst miss was 0.034 mV.

Fix
  The transient allows 500 ns steps. The strobe edges are breakpoints and the
  error control still takes fine steps through each decision. The trips of
  codes 0 to 2 at tt agree with a 5 ns step to within 1 uV, and those of
  codes 0 to 3 at tt and ss_cold agree between 200 and 500 ns to within 2 uV.
  The fine window is 0.12 mV wide, shifted and widened on a miss. Each
  corner now takes about 140 s of one thread.
