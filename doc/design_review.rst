=============
Design review
=============

The plan was read by reviewers who had no part in it and who worked concrete
cases through it. Findings R1 to R10 came from the first reading and were fixed
in the plan before design work. Findings S1 and S2 came from a second reading
of the reset monitor and were fixed in the controller. Findings W1 to W5 came
from a reading of the whole-chain netlists and a whole-chain run at ss_cold
and ff_hot. Findings R11 to R20 came from a reading of the plan's changed parts
(the split of the array from its drivers, the drawn array, the model, the
planted faults, the controller's power and the trip-level search). Findings
M1 to M5 came from building and running the model, the logic testbenches and
the controller's flow. Findings W6 to W10 came from a reading of the
signed-off revision's netlists and a three-conversion whole-circuit run in test
mode with the cell at 908.2 mV at ss_cold and ff_hot. Findings R21 to R27
came from a reading of the offset-trim plan, and R28 to R35 from a reading of
the trimmed revision and of the plan for the drawn comparator and bias. Each
finding is kept below with its failing case, severity, fix, and the test or
run that covers it.

1. Findings
===========

The table lists every finding with the test or run that covers it.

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
     - Controller testbench checks "R4" with every flip-flop unknown, and
       the logic_reset row: Icarus starts every flip-flop unknown, and
       ``soft_rst_n`` is 0 from the first instant of ``rst_n`` low
       (0 unknown outputs in CI).
   * - R5
     - minor
     - With a 30/70 clock bit 7 settled for 20 us and was decided wrongly
       within 0.55 LSB of code 128.
     - ``clk`` phases 40 to 60 %, every settling path sized for 0.01 LSB in
       26.7 us.
     - One dc_levels run at ss_cold with a 40 % clock, outside CI, by
       ``make mismatch``: every level gave its code (0.136 LSB, as at 50 %).
       The mismatch and clock-duty record gives the run.
   * - R6
     - serious
     - The trip budget counted quantization and left out mismatch. A 1.5 mV
       3-sigma comparator offset gave a trip error of 2.88 to 3.41 LSB.
     - Trip budget rewritten, comparator offset target 1.0 mV.
     - cmp_offset bench (30 seeds), 0.774 mV against the 1.0 mV target with
       the segmented loads (0.691 mV before), and the trip error at 3 sigma
       from the model over 200 mismatch samples (``make trip-sigma``):
       1.29 LSB at worst untrimmed, BOR at ff_hot, and 0.59 LSB trimmed. The
       datasheet gives the run.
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
     - dac_boundary_steps on the extracted array at every corner in
       ``signoff/cap_dac.toml`` (0.102 LSB at worst, ff_hot, in the CI run),
       with the lsb-node capacitance printed by dac_steps (R13).
   * - R9
     - minor
     - ``vref`` droop from the potentiometer was hidden in the settling line,
       and the 1.40 V level sat 0.07 LSB from a code edge.
     - Droop booked as a gain term, DC levels moved to code centres.
     - dc_levels bench at every corner, and the model_agreement row
       (model_vs_transistor bench, the droop among the model's parameters):
       no code difference at any corner in CI.
   * - R10
     - minor
     - Divider mismatch is a gain error that an offset trim cannot remove.
       Units of w = 0.35 um gave 0.37 LSB at 3 sigma at full scale.
     - Units of w = 0.69 um (gain sigma 0.026 %).
     - A 30-seed run of the divider ratio, outside CI, by ``make mismatch``:
       gain sigma 0.025 %, 0.039 LSB sigma of gain error at 910 mV, worst
       sample 0.091 LSB, on the schematic. On the drawn divider and mux,
       extracted, the same run gave a gain sigma of 0.022 %, 0.034 LSB at
       910 mV and a worst sample of 0.079 LSB. The mismatch and clock-duty
       record gives both runs.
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
   * - W1
     - minor
     - The array leaf held its break-before-make gates and late-fall delays,
       standard cells among them, so it could not be drawn as MOS and MIM
       alone, and the same driver text stood eight times.
     - The leaf keeps the 40 MIM units, the top-plate reset switches and the
       bottom-plate switch transistors. The gates and the delay of each bit
       are one subcircuit, ``plate_driver``, with variants for the LSB-side
       bits and the dummy.
     - Every bench at every corner after the split, in one ``signoff run
       signoff/ilitrip.toml`` on the schematic array (the open rows
       excepted). dc_code_error at ss_cold rose to 0.995 LSB there, from a
       leak that ngspice's source stepping leaves behind. The failure note
       on source stepping gives the cause and the option that removes it.
   * - W2
     - minor
     - ``python/plots.py`` imports matplotlib, which the set-up did not
       install, so the plot failed on a fresh machine.
     - matplotlib and gdstk are in ``requirements.txt``.
     - ``.ci/run`` on a clean clone installs them, and ``make layout`` in CI
       imports gdstk.
   * - W3
     - minor
     - At a code centre a right code reads under 0.5 LSB whatever its analog
       error, so the dc_code_error figure of 0.139 LSB said only that every
       level gave its code. Its potentiometer part (0.04 to 0.14 LSB) is
       ``vref`` droop moving the input.
     - The README says so beside the figure. The sub-LSB accuracy is the
       trip-level search's.
     - ``make trip-levels``, outside CI.
   * - W4
     - serious
     - The co-simulation library was loaded by a path six folders up from the
       run folder, which voids every whole-circuit fault run (R11).
     - Loaded as ``$ROOT/build/cosim/ilitrip_cosim.so``.
     - As R11.
   * - W5
     - serious
     - At ss_cold the lsb node reaches 1.68 V with ``vdd`` at 1.62 V, and
       plate 7 overshoots into the ``vref`` well of its reference pfet at the
       start of cell sampling. The hold droop was not known.
     - The hold_droop bench found 1.77 LSB at ff, 85 C and 1.62 V, from the
       lsb reset pfet conducting into its well. The lsb node is now reset by
       its nfet alone.
     - hold_droop row (at most 0.1 LSB, 0.063 LSB at ff_hot) at the locked
       corners, and hold_droop_low_supply at ff, 85 C and 1.62 V (0.066 LSB),
       both in CI. The crossing corners record gives the case before the
       fix.
   * - R11
     - serious
     - A fault run simulates nine folders below the original root, so the
       six-level relative library path fails to load there, the run is
       voided, and a crash is no catch.
     - The library is loaded as ``$ROOT/build/cosim/ilitrip_cosim.so``.
     - One recorded fault run, outside CI, of the divider slip against
       trip_3lsb from ``runs/divider_fault_trip.toml``. The controller loaded
       in the patched copy at every corner and the fault was caught with
       seven wrong events a corner, once the trip post printed its wrong
       events as misses (the record of fault runs).
   * - R12
     - serious
     - A swapped-MSB fault patched in the schematic alone cannot move the
       weights of the extracted array that every bench simulates.
     - The swap is patched in ``layout/cap_dac.py`` and
       ``spice/cap_dac.spice`` alike and the layout rebuilt by the fault's
       ``build``.
     - ``fault.msb_swap`` against model_sndr in ``signoff/ilitrip.toml``.
       LVS matched the patched layout, bit 7 was extracted at 64.0 units and
       bit 6 at 128.0, and model_sndr fell to 9.97 dB at tt.
   * - R13
     - serious
     - Capacitance from lsb to the top node sits beside the bridge and moves
       each boundary step by -0.18 LSB per fF, against +0.025 LSB per fF to
       fixed nodes.
     - Two budgets: under 1 fF to top beyond the units' own plate-edge
       coupling, and under 12 fF to fixed nodes. The bridge has vss dummies
       on three sides and the MSB dummy on the fourth, and the lsb route is
       under vss metal 4.
     - dac_steps prints ``lsb_top_ff`` and ``lsb_fixed_ff`` from the
       extracted netlist (0.0003 fF and 3.27 fF in the CI run), and
       dac_boundary_steps on the extracted array at every corner in
       ``signoff/cap_dac.toml`` (0.102 LSB at worst, ff_hot).
   * - R14
     - serious
     - Faults aimed at whole-circuit rows cost two waves of 14 ms runs and
       push CI past 30 minutes.
     - The divider slip is aimed at a short divider bench of the project's
       own, and the layout slip at LVS.
     - CI time printed by ``.ci/run``: ``make test`` took 865 s, and the
       whole run 14 min 29 s on 8 cores, the controller's flow included.
   * - R15
     - minor
     - The estimated wire loads of the array are ideal capacitors, which LVS
       refuses.
     - Removed with the layout. Every bench simulates the extracted array.
     - lvs of cap_dac.
   * - R16
     - minor
     - signoff writes only each listed cell's own subcircuit, so unlisted
       driver variants vanish from the netlists.
     - Each variant of ``plate_driver`` is a listed cell in
       ``signoff/ilitrip.toml``. ``signoff/cap_dac.toml`` lists cap_dac
       alone, and its dac_steps deck includes the drivers itself.
     - Every bench at every corner after the split (W1).
   * - R17
     - minor
     - A 120 Hz tone at 1250 conversions per second is not coherent with the
       record, and a Hann window reads 44.5 dB for an ideal quantizer.
     - The 4-term Blackman-Harris window is kept, and the goal is stated
       against its 48.6 dB.
     - pytest of ``sndr_db`` on the ideal quantized 120 Hz record
       (48.61 dB), and the model_sndr row at every corner in CI.
   * - R18
     - minor
     - A layout fault aimed at the step row escapes when the wrong join lies
       among bits 6 to 4 or 2 to 0.
     - ``fault.bottom_plate`` is aimed at LVS, and ``lsb`` is labelled in the
       top cell.
     - ``fault.bottom_plate`` in ``signoff/cap_dac.toml``, caught by lvs in
       CI.
   * - R19
     - minor
     - A power bench that needs the routed controller netlist races the flow
       when benches run side by side.
     - The flow is built by ``make`` before ``signoff run``.
     - ``make test`` runs ``make flow`` before ``signoff run``, and the
       power bench prints ``analog_uw`` and ``controller_uw`` apart
       (1.47 and 0.096 uW in CI).
   * - R20
     - minor
     - A 3-sigma trip error from the model cannot agree with a transistor
       search without mismatch.
     - The model's nominal trip voltages are compared with the transistor
       search, and the 3-sigma figure is the model's alone.
     - ``make trip-sigma`` prints the model's nominal trips beside the
       transistor search of ``make trip-levels``. They differ by at most
       0.33 mV (0.056 LSB). The datasheet, section 5, gives the table.
   * - M1
     - minor
     - The 120 Hz record repeats every 125 codes, so its quantization error is
       not white. An ideal quantizer reads 48.61 dB at zero input offset but
       up to 49.78 dB with an offset of a fraction of an LSB, and the model at
       its corner parameters read 0.6 to 0.8 dB above the 48.61 dB.
     - None in the circuit. The datasheet gives the ideal range beside the
       model's figure, and the loss is read against it.
     - model_sndr at every corner in CI (49.24 dB at worst), and the pytest
       case of the ideal record.
   * - M2
     - minor
     - Both trips stood about 0.24 LSB below the ideal transition at every
       corner, with no traced source.
     - Traced by the model's block parameters at code 137 and tt: bit weights
       0.04 % short of binary (-0.08 LSB), ``vref`` droop under the
       potentiometer's current (-0.07 LSB) and the top node's offset after
       its switch opens (-0.09 LSB). The shift lies within the trip budget.
     - The trip comparison of ``make trip-sigma`` (within 0.056 LSB of the
       transistor search) and model_agreement in CI. Since the loads were
       segmented for the trim, the circuit's trips lie 0.075 to 0.125 LSB
       below the transitions and the model's 0.05 to 0.16 LSB below the
       circuit's; that gap is open in ``signoff/pending`` and its failure
       note.
   * - M3
     - minor
     - The debounce count was restarted when ``armed`` changed, but the code
       that sets ``armed`` is at or above the BOR code and never counts toward
       an assert. Removing the restart changed no check of either testbench.
     - The restart was removed from the controller.
     - logic_bench and logic_directed_cases in CI, and the fault
       ``debounce_early`` (caught by logic_bench with 21 failed checks).
   * - M4
     - minor
     - The plan pulses ``data_en`` seven cycles after ``out`` changes, while the
       controller pulses it after every load of ``out``, a repeated code
       included, which is what the DSP needs to see a fresh sample.
     - The datasheet states the controller's behaviour.
     - logic_bench checks ``data_en`` against its reference after every load.
   * - M5
     - minor
     - Before repair, the first stage of the reset synchroniser missed removal
       by 0.40 ns at the fast corner, and with a hold margin of 0.1 ns the
       routed hold slack was only 0.095 ns.
     - The flow repairs hold with a margin of 0.2 ns.
     - logic_slack in CI (0.192 ns, hold at the fast corner).
   * - W6
     - minor
     - A clean-clone run of ``.ci/run`` took 19 min 20 s on 8 cores on a
       loaded machine, not the README's 14 min 29 s, before a new
       whole-circuit bench was added.
     - The trimmed_trip bench takes six whole-circuit runs a corner (five
       probes of two conversions and one check of four levels). The first
       clean-clone run of the trimmed revision took 36 min 15 s: the
       segmented loads add about 460 resistor nodes to every whole-circuit
       run (the function bench at tt took 747 s, against about 7 minutes
       before), and each model bench made its own trim_step run. The model
       benches in CI now run at code 0 without the trim table, the two model
       benches of a corner share their block runs, trim_step stops at a
       first step of the wrong sign (so the trim_sign fault takes about a
       minute a corner), and the longest project benches start first. The
       README gives the last CI time with the core count.
     - ``.ci/run`` on a clean clone with an empty HOME: 24 min 41 s on 8 cores (make test 1476 s), both configurations SIGNOFF PASS.
   * - W7
     - minor
     - In a three-conversion test-mode run ``vin`` fell to 0.249 V at ff_hot
       and 0.238 V at ss_cold at the first sampling after reset, and the tap
       dipped from 0.545 to 0.398 V. Whether the off channel's switch conducts
       had not been measured.
     - None needed. Measured with both inputs at their rails: ``vin`` stays
       between -31 mV and 0.920 V, and the off switch passes at most 16.9 fC
       over two hold phases at ff_hot (35 pA of steady leakage across 0.9 V,
       25 uV at the tap).
     - ``make vin-kick`` at ss_cold and ff_hot, outside CI; the kick records
       give the table. The README's weak point is closed.
   * - W8
     - minor
     - At ff_hot each strobe kicked ``pre_p`` and ``pre_n`` about 0.4 V above
       ``vdd``, and the new trim switches sit on the same loads.
     - None in the circuit. With the segmented loads the kick reaches 1.18 V
       above ``vdd`` when the preamplifier is driven to one side. The trim
       switch nodes rise at most 67 mV above ``vdd`` and their junctions pass
       at most 9e-17 A. The floating top node moves up to 6.2 mV and keeps at
       most 0.042 mV (0.012 LSB) at the next strobe.
     - ``make strobe-kick`` at four corners and the pre and trim switch nodes
       of ``make vin-kick``, outside CI; the README's weak points give the
       figures.
   * - W9
     - minor
     - A run without ``FLOW_HOME`` failed 24 s in, inside the flow step.
     - ``.ci/run`` checks ``PDK_ROOT`` and ``FLOW_HOME`` (set, a folder, the
       kit's combined model library and the flow's Makefile) before anything
       else, with a plain message.
     - ``env -u FLOW_HOME .ci/run`` stopped at once with "ci: FLOW_HOME is not
       set" and exit 1.
   * - W10
     - serious
     - The comparator, bias and divider named the generic res_high_po, which
       Magic's generator cannot draw and netgen keeps apart from the
       fixed-width devices (R24).
     - Each names ``sky130_fd_pr__res_high_po_0p35`` or ``_0p69`` with its
       length.
     - cmp_offset (30 samples, seed 1), cmp_noise at 1.62 and 1.98 V,
       divider and hold_droop at tt, ss_cold and ff_hot, run on the revision
       before and after the renaming (``signoff sim ... --seed 1``): all 21
       figures identical.
   * - R21
     - serious
     - Eight decoded trim gates would widen the co-simulation's output vector
       from 26 to 34 bits, past the 31 that its 32-bit shifts read.
     - The controller puts out the five registered bits (31 in all), and the
       trim_decode leaf of kit cells makes the eight gates in the front end.
     - The trim_path row in CI: all 32 words through the co-simulated
       controller and the decode, 0 errors at every corner; and every
       whole-circuit row.
   * - R22
     - serious
     - A closed switch's resistance r makes the carry from code 7 to 8 step
       1 + 2r units, over the step ceiling if r is near 0.1 unit.
     - Switches of W 6 um, r under 0.03 unit at ss_cold and 1.62 V; step
       ceiling 0.7 mV.
     - trim_switch row in CI (0.023 unit at ss_cold, 1.62 V); trim_step rows
       at every corner (largest step 0.466 mV, ff_hot).
   * - R23
     - serious
     - The step grows with absolute temperature and the offset does not, so a
       code found at 27 C is off by up to a fifth of its correction at -20
       and 85 C.
     - The drift record applies the code found at 27 C at -20 and 85 C, on
       the whole circuit and on each model sample, and the datasheet states
       the trimmed trip over temperature.
     - ``make trim-drift`` and ``make trip-sigma``, outside CI; the datasheet's
       trim section gives both.
   * - R24
     - serious
     - LVS of the drawn comparator, bias and divider would fail while their
       schematics name the generic poly resistor.
     - The schematics name the fixed-width devices (W10).
     - Figures unchanged after the renaming (W10). LVS of the comparator and
       the bias matched in CI (``signoff run signoff/comparator.toml``); the
       divider's is open until it is drawn.
   * - R25
     - minor
     - Comparator noise is about a third of a step, so a single-code probe
       near the crossing can end the search one step off; a transient has no
       noise.
     - The tester's last two probes take the majority of five codes; the
       model's search runs with noise on. The transistor bench reads one code
       a probe.
     - ``make trip-sigma`` with noise on; the search's pytest cases of the
       majority.
   * - R26
     - minor
     - A trim fault aimed at a deck that probes inner nets would be voided
       once the comparator is drawn.
     - trim_step reads only the comparator's ports.
     - ``fault.trim_sign`` caught by trim_step_min in CI, with the comparator
       extracted from its layout (-0.440 mV at ff_hot).
   * - R27
     - minor
     - The wire loads on ``tap`` and ``vin`` would vanish with the divider's
       and mux's schematics; a search that ends at -15 or +15 gave no sign;
       a sort trim leaves the board's ``vref`` droop.
     - A saturated search is flagged (trimmed_trip_range row) and the die
       rejected; the droop is stated in the datasheet's trim section. The
       wires move to ``afe.spice`` when the divider and mux are drawn.
     - trimmed_trip_range in CI; the datasheet's trim section. Closed with
       the drawn divider and mux: no drawn block carries a wire load of its
       own, and the wires between blocks stand in ``afe.spice``, those on
       ``tap`` and ``vin`` at 3 fF each, sized from the drawn blocks (the
       4.3 by 8.7 um mux between the divider's tap spine and the array's
       ``vin`` pins). ``signoff/ilitrip.toml`` lists the layouts of the
       divider, the mux, the array, the comparator and the bias, so every
       bench of ``.ci/run`` on a clean clone of that revision simulated
       every analog block but the plate drivers as its extraction, and
       every row was met.
   * - R28
     - serious
     - The segmented loads left the pre nodes with little more than the
       latch's input gates, and the latch's reset edge lifted one 1.16 V
       above ``vdd`` at ff_hot with the preamplifier driven to one side,
       2.57 V across the input pair.
     - A capacitor on each pre node, and a short bench of the pre nodes'
       peak above ``vdd`` with a row of 0.3 V.
     - pre_kick row in CI on the extracted comparator at every corner
       (202 mV at ff_hot, 148 mV at tt and 104 mV at ss_cold). ``make
       strobe-kick`` on the schematics: input pair drain to source at most
       1.84 V and latch gates at most 1.98 V at ff_hot, within the 1.98 V
       supply; on the extraction at ff_hot and code 0, 1.78 V and 1.97 V
       (kick records, section 2).
   * - R29
     - serious
     - An ideal 100 fF held the kick only to 0.28 V, and a MIM unit loses
       about 10 % at the low capacitance corner; an nfet gate would see
       2.3 V across its oxide.
     - cap_mim_m3_1 of 8.85 x 8.85 um on each pre node (140 fF at the low
       capacitance corner), top plate on the pre node, bottom plate on
       ``vss``, drawn beside the pair alike on both sides.
     - pre_kick at ff_hot on the extracted comparator (202 mV against
       300 mV).
   * - R30
     - serious
     - model_sndr and model_vs_transistor shared block runs through a store
       in ``build/``, so one bench's figure rested on another's run.
     - The store, its lock and its test are gone, and each model bench
       makes its own block runs (23 to 26 s a corner in CI). The figure
       names do not change.
     - ``fault.msb_swap`` caught by model_sndr alone in CI (9.97 dB at
       ss_cold); CI time printed by ``.ci/run`` (23 min 38 s on 8 cores, of
       which make test 1413 s).
   * - R31
     - minor
     - Extracted and schematic offset sigmas from 30 samples each differ by
       sampling alone in over half of all runs.
     - ``make offset-compare``: 200 fixed-seed samples of each view at tt,
       goal 15 %.
     - ``make offset-compare``: extracted 0.746 mV, schematic 0.832 mV, a
       difference of -10.4 %, met.
   * - R32
     - minor
     - netgen merges series resistors and compares their length within 1 %,
       so a chain of 100 equal segments with one too many would match.
       The review counted 85 segments between taps from the load's comment;
       the netlist held 100 (failure note on the long load units).
     - The fixed run between the taps ``group0`` and ``pre`` is ten units
       of 299.7 um, so one unit too many is 10 %. The dummy units have both
       ends on ``vss`` in the schematic and the layout, at the array's ends,
       next to units that end no chain. A 29.1 um segment joined into the
       fixed run would still be 0.97 %, under netgen's tolerance; the
       layout draws no such segment near that run.
     - ``fault.comparator_load_unit`` (one dummy joined at the ``pre_p`` end
       of its load, in the layout alone) caught by LVS in CI: 2997 um in
       the schematic against 3296.7 um in the layout. The divider's
       runs between taps hold 8 and 12 segments of 318.25 um, so one too
       many is 12.5 % and 8.3 %; a scratch copy of ``layout/divider.py``
       with a dummy joined at the end of either run failed LVS (2546
       against 2864.2 um, 3819 against 4137.2 um), outside CI.
   * - R33
     - minor
     - A fault aimed at LVS that patches the layout and the schematic alike
       still matches.
     - LVS faults patch the layout script alone.
     - ``fault.comparator_load_unit`` patches ``layout/comparator.py`` only,
       and LVS refuses it in CI. ``fault.divider_ratio`` is aimed at the
       divider_gain row, not at LVS, so it patches ``layout/divider.py`` and
       ``spice/divider.spice`` alike and rebuilds the layout; LVS matches
       and the extracted gain moves, caught in CI by divider_gain in
       ``signoff/divider.toml``.
   * - R34
     - minor
     - A kick bench that probes device terminals fails on the extracted
       comparator, whose netlist keeps no device names.
     - The pre_kick bench reads only ``pre_p``, ``pre_n`` and ``vdd``,
       labelled in the layout with every other net a bench probes
       (``group3_p`` to ``group0_n``, ``set``, ``reset``). Device voltages
       are read in ``make strobe-kick``, on the schematics.
     - pre_kick, trim_switch, cmp_offset and cmp_noise in CI on the
       extracted comparator at every corner.
   * - R35
     - minor
     - The 200 load segments made every whole-circuit run about 70 %
       slower.
     - Each load's fixed 100 segments are ten units of 299.7 um, each as
       long as ten segments with their heads, alike on both sides; the trim
       segments stay whole units.
     - The function bench at tt over its first 0.8 ms ran 92.0 G
       instructions under callgrind with the ten units on the schematic,
       against 100.0 G with the 200 segments, and 91.9 G with the comparator
       and bias extracted. Whole 20 ms runs at tt took 616 s against 788 s
       on the schematic (one run each, under like load). trim_step at tt on the schematic before the capacitors
       were added: steps 0.333 to 0.392 mV and ranges 5.43 and 5.41 mV,
       against 0.327 to 0.393 and 5.41 and 5.42 mV with the segments.
