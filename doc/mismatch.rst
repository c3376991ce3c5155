=============================
Mismatch and clock-duty runs
=============================

The cell reaches the converter through a divider of five equal res_high_po
units (w = 0.69 um, l = 1273 um), two above the tap and three below, so its
gain of 0.6 is set by a ratio alone. A mismatch of the units is a gain error,
which the one-point offset trim cannot remove. The converter settles each bit
in the high phase of the clock, which the pins allow to be as short as 40 % of
the period. Both cases are run outside CI by ``make mismatch``, which is not
part of ``make test``.

1. Divider ratio over mismatch
==============================

1.1 Models and seeds
--------------------

A row with ``samples = 30`` makes signoff load the section ``tt_mm`` of the
kit's ``sky130.lib.spice`` in place of ``tt``. That section sets
``MC_MM_SWITCH = 1``, and sample N runs with ``.option seed=N``, N = 1 to 30.
In ``sky130_fd_pr__res_high_po`` the switch scales the sheet resistance of the
body by 1 + 0.0206 AGAUSS(0, 1, 1) / sqrt(w l) and that of each head by
1 + 0.063 AGAUSS(0, 1, 1) / sqrt(w), with one draw for each instance. A unit of
0.69 x 1273 um then has a sigma of 0.070 %, and the gain a sigma of 0.025 %.
The heads are 0.07 % of a unit and do not matter.

1.2 Run
-------

The divider bench (``benches/divider.sp``) sweeps the cell from 700 to 1000 mV,
the range of every programmable threshold, and reads the mux output. The gain
error at the pin is (vin / 0.6 - vcell) / LSB, with 1 LSB = 1.5 V / 256 =
5.86 mV. The run is::

    signoff sim runs/divider_mismatch.toml divider --corner tt --out build/mismatch/divider

It simulates the divider and mux schematics, one nominal run and 30 mismatch
samples at tt, in about 35 s on one thread. The rows of
``runs/divider_mismatch.toml`` hold the sigma at each threshold to 0.04 LSB,
because the trip budget carries 0.12 LSB of divider gain at 3 sigma.

1.3 Results
-----------

The table gives the gain error at the two thresholds of the trip bench and the
worst over the whole threshold range.

======================== ========= ======== ======== ================== ==========
Figure                   Nominal   Mean     Sigma    Samples            Limit
======================== ========= ======== ======== ================== ==========
gain error, 800 mV (LSB) 0.0005    0.0127   0.0341   -0.056 to +0.073   sigma 0.04
gain error, 910 mV (LSB) 0.0004    0.0143   0.0388   -0.063 to +0.083   sigma 0.04
worst, 700 to 1000 mV    0.0006                      0.091 (sample 16)  0.75
gain                     0.6000017          0.00015  0.59975 to 0.60032
======================== ========= ======== ======== ================== ==========

Every row is met. The measured gain sigma of 0.025 % equals the figure above.
At 910 mV the spread alone gives 0.116 LSB at 3 sigma. The sample mean of
0.014 LSB is two standard errors from the nominal 0.0004 LSB, and with it the
upper bound is 0.131 LSB.

1.4 Drawn divider and mux
------------------------

Once the divider and the mux were drawn, the same command was run again on
their extractions (``runs/divider_mismatch.toml`` now includes
``signoff/divider.toml``, which lists both blocks with their layouts). The
kit's mismatch acts on each drawn segment, so each unit of four segments
keeps the sigma of 1.1. The table gives that run.

======================== ========= ========= ======== ================== ==========
Figure                   Nominal   Mean      Sigma    Samples            Limit
======================== ========= ========= ======== ================== ==========
gain error, 800 mV (LSB) 0.0005    -0.0034   0.0301   -0.050 to +0.064   sigma 0.04
gain error, 910 mV (LSB) 0.0004    -0.0040   0.0342   -0.057 to +0.072   sigma 0.04
worst, 700 to 1000 mV    0.0006                       0.079 (sample 4)   0.75
gain                     0.6000              0.00013  0.59978 to 0.60028
======================== ========= ========= ======== ================== ==========

Every row is met. The gain sigma of 0.022 % lies within the standard error of
a 30-sample sigma (13 %) of the 0.025 % expected, and the means lie within one
standard error of the nominal.

2. Conversion with a 40 % clock
===============================

The clock source in ``benches/board.inc`` has a high phase of ``clock_duty``
times the period, 0.5 by default. A corner's parameters, and those given with
``--at``, follow the deck's own, so one run can shorten the high phase without
changing the product's benches. The bit trials are set on the rising edge and
strobed on the falling edge, so a 40 % high phase leaves each bit 26.7 us to
settle. The run is::

    signoff sim signoff/ilitrip.toml dc_levels --corner ss_cold --at clock_duty=0.4 --out build/mismatch/clock_duty

It simulates the whole circuit in test mode for 14 ms, about 5 minutes on one
thread, with cap_dac from its extracted layout and the other blocks from their
schematics. The same bench at 50 % was run beside it
(``signoff sim signoff/ilitrip.toml dc_levels --corner ss_cold``).

The codes at each level are listed below.

======= ========= ======== ========= ========= =============
Channel Level     Expected 40 % high 50 % high Error at 40 %
======= ========= ======== ========= ========= =============
cell    706.1 mV  120      120       120       -0.007 LSB
cell    911.1 mV  155      155       155       +0.006 LSB
cell    1151.4 mV 196      196       196       -0.005 LSB
cell    1397.5 mV 238      238       238       -0.006 LSB
pot     51.0 mV   14       14        14        -0.008 LSB
pot     300.5 mV  85       85        85        +0.039 LSB
pot     599.1 mV  170      170       170       +0.089 LSB
pot     848.5 mV  241      241       241       +0.136 LSB
======= ========= ======== ========= ========= =============

Every level gives its code at both duties, and dc_code_error reads 0.136 LSB in
both runs against the specification's 2 LSB. At a code centre this figure
shows only that no code is wrong, so the run says that the settling in 26.7 us
leaves every bit decision within half an LSB at ss_cold. It does not measure
the settling error itself.
