=============
Design review
=============

The plan was read by reviewers who had no part in it and who worked concrete
cases through it. Findings R1 to R10 came from the first reading and were fixed
in the plan before design work. Findings S1 and S2 came from a second reading
of the reset monitor and were fixed in the controller. Each finding is kept
below with its failing case, severity, fix, and the test or run that covers it.

1. Findings
===========

The table lists every finding. Where the covering run belongs to later work,
the row says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 25 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - POR 800 mV, BOR 910 mV, N = 1. After a brown-out at 905 mV and release
       at 915 mV, a sag back to 905 mV was compared with the POR code and
       stayed released. With POR 1000 mV and BOR 880 mV the first code after
       release was compared with the POR code, asserted 70 mV above BOR, and
       cycled.
     - ``armed`` flag, cleared only by ``rst_n``, selects the BOR thresholds.
     - Controller testbench cases "R1 and R2 with POR below BOR" and
       "R1 with POR above BOR" (N = 1 to 4). The reference monitor's tests
       run the same sequences.
   * - R2
     - minor
     - No hysteresis at the BOR code, so codes alternating at the 908.2 mV
       transition toggled Soft_rst every 2N codes.
     - One code of hysteresis on each edge.
     - Controller testbench check "R2: codes 154 and 155 after a
       brown-out".
   * - R3
     - minor
     - Two rules for reading the straps. A strap written after reset was
       ignored and the trip landed 5.3 LSB below the programmed BOR.
     - Straps registered at each EOC, thresholds derived from the registers.
     - Controller testbench case "R3".
   * - R4
     - serious
     - Flip-flops could power up released and hold Soft_rst high for up to
       51 ms with the cell below POR.
     - ``soft_rst_n`` gated combinationally by ``rst_n``, the always-on
       power-good of ``vdd``.
     - Controller testbench checks "R4" with every flip-flop unknown.
       The Icarus reset test of the logic comes with later work.
   * - R5
     - minor
     - With a 30/70 clock bit 7 settled for 20 us and was decided wrongly
       within 0.55 LSB of code 128.
     - ``clk`` phases 40 to 60 %, every settling path sized for 0.01 LSB in
       26.7 us.
     - One dc_levels run at ss_cold with a 40 % clock, outside CI. This run
       comes with the corner work and has not been made yet.
   * - R6
     - serious
     - The trip budget counted quantization and left out mismatch. A 1.5 mV
       3-sigma comparator offset gave a trip error of 2.88 to 3.41 LSB.
     - Trip budget rewritten, comparator offset target 1.0 mV.
     - cmp_offset bench (30 seeds) against the 1.0 mV target, and the trip
       error at 3 sigma from the model. The model comes with later work.
   * - R7
     - serious
     - With 1 x 0.15 um latch devices the StrongARM alone referred 3.2 mV
       through a gain of 10.
     - Latch input devices of at least 2 um2, preamplifier gain at least 10
       at ss_cold, input pair at least 50 um2 a device.
     - cmp_offset bench (30 seeds). The cmp_noise bench prints the
       preamplifier gain at every corner.
   * - R8
     - minor
     - A spread common-centroid route of the LSB node needed about 100 um of
       metal 4 at ff_hot (0.28 LSB against 0.2 LSB allowed).
     - LSB side and bridge as one compact group at the centre, 0.3 LSB
       carried.
     - dac_steps on the extracted array at every corner. The drawn array
       comes with later work. The schematic figure is printed meanwhile.
   * - R9
     - minor
     - ``vref`` droop from the potentiometer was hidden in the settling line,
       and the 1.40 V level sat 0.07 LSB from a code edge.
     - Droop booked as a gain term, DC levels moved to code centres.
     - dc_levels bench at every corner. The model agreement row comes with
       later work.
   * - R10
     - minor
     - Divider mismatch is a gain error that an offset trim cannot remove.
       Units of w = 0.35 um gave 0.37 LSB at 3 sigma at full scale.
     - Units of w = 0.69 um (gain sigma 0.026 %).
     - A 30-seed run of the divider ratio, outside CI. This run comes with
       the corner work and has not been made yet.
   * - S1
     - serious
     - POR 800 mV, BOR 910 mV, N = 4, cell at 890 mV, released and not armed.
       One conversion read 911 mV and set ``armed``, so the next four codes
       asserted Soft_rst although the cell never sagged. Power-up at a steady
       911 mV armed the monitor on its first code, after which release needed
       code 156 and never came.
     - ``armed`` is set only while released, and only after N consecutive
       cell codes at or above the BOR code.
     - Controller testbench cases "debounce and S1 at 890 mV" and "S1 at
       911 mV", and the reference monitor's tests.
   * - S2
     - serious
     - The first decision after ``rst_n`` used the strap registers' reset
       values (POR 700 mV, N = 1). With por_sel = 15, debounce = 31 and the
       cell at 760 mV, Soft_rst was released after the first conversion and
       took 51 ms to assert again.
     - The first EOC after ``rst_n`` only loads the straps, with no count,
       release or arming decision.
     - Controller testbench case "S2", and the reference monitor's tests.
