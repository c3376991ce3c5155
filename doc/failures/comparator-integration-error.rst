Comparator offset bench follows the integration error
=====================================================

With the default trapezoidal integration and a 5 ns maximum step, the cmp_offset
bench (``signoff sim signoff/ilitrip.toml cmp_offset --corner tt --samples 0``,
schematic) reported 2.76 mV of offset at tt without mismatch, and decisions near the
trip changed with the time step. Waveforms showed steps of 4 ns taken across the
strobe edge and the regeneration, with trapezoidal ringing on the latch nodes.

The default tolerances let the step control pass over a regeneration that lasts
well under a nanosecond, so the latch resolved on integration error rather than
on the input.

The bench now runs Gear integration with reltol 1e-4 and trtol 1. Its trip
agrees with runs at a 0.05 ns maximum step to within the 0.02 mV search
resolution, with and without mismatch, and the nominal offset is -0.01 mV.
