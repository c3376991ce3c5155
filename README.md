# ilitrip

ilitrip is a cell-voltage supervisor IP for a hearing-aid SoC on SKY130. One
time-division 8-bit SAR converter watches a zinc-air cell (0.7 to 1.4 V) and a
volume potentiometer, and a digital monitor raises the SoC's power-on and
brown-out reset from the cell codes. Each end of conversion toggles the input
mux, so one converter and one comparator serve both channels. The IP runs from
1.62 to 1.98 V at -20 to 85 C, with the 15 kHz clock, the 0.9 V reference and
the 0.9 V common mode supplied from outside.

## 1. Block diagram

The signal path and the controller are shown below.

```
 vcell --[2 Ru]--+-- tap                          vref   vcm
                 |                                  |      |
               [3 Ru] [MOS C]   +-------------+   +------------------------+   +------------+
                 |      |       | input_mux   |   | cap_dac                |   | comparator |
 vss ------------+------+       | (TG, 2:1)   |-->| bottom-plate switches  |-->| preamp +   |--> cmp
 vpot ------------------------->|             |vin| 32C MSB side, 1C bridge|top| StrongARM +|
                                +-------------+   | 7C LSB side            |   | SR latch   |
                                   ^ mux_sel      +------------------------+   +------------+
                                   |                ^ sample, sample_top, dac[7:0]   ^ strobe, nbias
 clk, rst_n, straps --> ilitrip_ctrl (SystemVerilog, d_cosim with Verilator) ------- bias <- cmp_en
 trim[4:0] -----------> |  --> trim_q[4:0] --> trim_decode --> trim_p[3:0], trim_n[3:0] --^
                        --> soft_rst_n, cnt_en, eoc, vc_bat_mux, out[7:0], data_en
```

| Block | File | Contents |
|---|---|---|
| divider | `spice/divider.spice`, `layout/divider.py` | five res_high_po_0p69 units of 600 kOhm (2 above the tap, 3 below), each drawn as four segments of 318.25 um in one interdigitated row with a vss dummy at each end, 5 pF nfet decap on the tap; drawn, and extracted in every bench |
| input_mux | `spice/input_mux.spice`, `layout/input_mux.py` | two transmission gates and a select inverter, the channels drawn as mirror images about the output; drawn, and extracted in every bench |
| cap_dac | `spice/cap_dac.spice`, `layout/cap_dac.py` | 40 MIM units of 34 fF, bridge-split 16 8 4 2 1 + dummy / bridge 1 / 4 2 1, top-plate reset switches, bottom-plate switch transistors; drawn, and extracted in every bench |
| plate_driver | `spice/plate_driver.spice` | break-before-make gates of one bottom plate, with variants for the LSB side and the dummy, and the late fall that the bit drivers share |
| comparator | `spice/comparator.spice`, `layout/comparator.py` | nMOS input quad loaded by ten 299.7 um res_high_po_0p35 units a side (100 segments of 29.1 um) and trim groups of 8, 4, 2 and 1 segments shorted by pfets, in one interdigitated array with a vss dummy at each end; a 140 fF MIM capacitor on each pre node; StrongARM latch, set-reset latch of kit cells; drawn, and extracted in every bench |
| trim_decode | `spice/trim_decode.spice` | sky130_fd_sc_hd gates that decode the registered sign and magnitude into the eight trim switch gates |
| bias | `spice/bias.spice`, `layout/bias.py` | 21 res_high_po_0p35 units of 290.6 um into a diode nfet, mirrored to the preamplifier tail, gated by `cmp_en`; drawn, and extracted in every bench |
| front end | `spice/afe.spice` | the blocks above with their sky130_fd_sc_hd interface cells and wire loads |
| controller | `rtl/ilitrip_ctrl.sv` | twelve-cycle conversion, reset monitor, test mode, the straps and the trim registered at each EOC; routed on sky130hd by `flow/` |
| model | `model/ilitrip_afe.sv`, `model/ilitrip_model.sv` | real-number front end (divider, mux, one weight per bit, comparator offset, noise and trim step per code, `vref` droop) around the controller RTL |

The datasheet is `doc/datasheet.rst`.

## 2. Results

Every figure in the first table comes from one run of `.ci/run` on a clean
clone of this revision, in which `signoff run` on `signoff/cap_dac.toml`,
`signoff/comparator.toml`, `signoff/divider.toml` and `signoff/ilitrip.toml`
simulated the three locked corners: tt (1.8 V, 27 C), ss_cold (1.62 V,
-20 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C). Each of the four
ended in SIGNOFF PASS. In every bench the divider, the mux, the array, the
comparator and the bias are their drawn layouts, extracted by Magic
(capacitance only), and the plate drivers, the trim decode and the interface
cells are schematics of kit cells with junction areas. signoff labels such a
mixed run "met on the schematic". The model's rows run the model with
parameters from block runs at the same corner, on the same extractions, and
the logic rows run the controller's RTL and its routed netlist.

| Row | Limit | Figure | Worst at | Source |
|---|---|---|---|---|
| function_typical, normal-mode errors | 0 | 0 | tt | extracted analog blocks, drivers and decode schematic |
| function_corners, normal-mode errors | 0 | 0 at every corner | | as function_typical |
| trip_3lsb, test-mode trip errors at POR and BOR +-3 LSB | 0 | 0 at every corner | | as function_typical |
| dc_code_error, eight DC levels (see the note below) | at most 2 LSB | 0.136 LSB | tt and ss_cold | as function_typical |
| cmp_offset_sigma, 30 fixed-seed samples | at most 1.5 mV | 0.661 mV (`ilitrip.toml`), 0.659 mV (`comparator.toml`) | tt | extracted comparator and bias |
| dac_boundary_steps, codes 7 to 8 and 127 to 128 | at most 0.5 LSB | 0.087, 0.075 and 0.102 LSB at tt, ss_cold and ff_hot | ff_hot | extracted array (`signoff/cap_dac.toml`) |
| cmp_noise (stretch), from .noise | at most 300 uV | 138 uV | ff_hot | extracted comparator and bias, estimate |
| power, tt, 1.8 V, cell at 1.4 V | at most 12 uW | 1.57 uW (analog 1.47, controller 0.098) | tt | as function_typical; controller routed, OpenSTA |
| power_low (stretch) | at most 6 uW | 1.57 uW | tt | as power |
| model_sndr, 120 Hz, 1.4 V p-p, mux held | at least 46 dB | 49.18 dB (49.33 at tt, 49.39 at ff_hot) | ss_cold | model, block parameters from the extracted blocks and schematics |
| model_agreement, eight DC levels | at most 1 LSB | 0 at every corner | | model against the circuit of function_typical |
| logic_bench, controller around the model | 0 | 0 of 105 checks failed | | RTL and model in Icarus |
| logic_reset, outputs unknown after reset | 0 | 0 | | RTL in Icarus |
| logic_route, routing and antenna violations | 0 | 0 | | routed controller, stock OpenROAD flow |
| logic_slack, setup and hold at slow and fast corners, 5 % derate | at least 0 ns | 0.194 ns (hold, fast corner) | | routed controller with extracted RC |
| divider_gain (the project's own row) | at most 0.75 LSB | 0.0006 LSB | ff_hot | extracted divider and mux (`signoff/divider.toml`) |
| hold_droop (the project's own row), code 127 held for one conversion | at most 0.1 LSB | 0.063 LSB | ff_hot | extracted array, drivers schematic |
| hold_droop_low_supply (the project's own row), ff, 85 C, 1.62 V | at most 0.1 LSB | 0.066 LSB | | as hold_droop |
| preamp_gain (the project's own row), 1.62 and 1.98 V at each corner | at least 10 | 10.78 | ff_hot at 1.62 V | extracted comparator and bias |
| pre_kick (the project's own row), pre nodes above `vdd` over a strobe cycle, preamplifier driven 300 mV to either side | at most 300 mV | 202 mV (148 at tt, 104 at ss_cold) | ff_hot | extracted comparator and bias |
| logic_directed_cases (the project's own row) | 0 | 0 of 64 checks failed | | RTL in Icarus |
| trim_step_min (the project's own row), every step from -15 to +15 | at least 0.2 mV | 0.277 mV (0.324 at tt, 0.381 at ff_hot) | ss_cold | extracted comparator and bias, decode schematic |
| trim_step_max (the project's own row) | at most 0.7 mV | 0.457 mV (0.385 at tt, 0.326 at ss_cold) | ff_hot | as trim_step_min |
| trim_step_sign (the project's own row), steps that do not lower the trip | 0 | 0 at every corner | | as trim_step_min |
| trim_range_up and trim_range_down (the project's own rows), code 0 to +15 and to -15 | at least 4 mV | 4.49 and 4.48 mV (5.28 and 5.28 at tt, 6.29 and 6.27 at ff_hot) | ss_cold | as trim_step_min |
| trim_switch_ron (the project's own row), weakest closed switch, ss_cold at 1.62 V | at most 0.03 segment | 0.023 segment | | as trim_step_min |
| trim_path (the project's own row), 32 trim words through the controller and the decode | 0 | 0 errors at every corner | | co-simulated RTL, decode schematic |
| trimmed_trip_codes (the project's own row), wrong codes at 0.25 LSB either side of codes 137 and 155 after the tester's search | 0 | 0 at every corner, codes found +2, +2 and +1 at tt, ss_cold and ff_hot | | as function_typical |
| trimmed_trip_range (the project's own row), search ended at -15 or +15 | 0 | 0 at every corner | | as function_typical |

At a code centre a right code reads under 0.5 LSB whatever its analog error,
so the dc_code_error figure says only that all eight levels gave their codes.
Its potentiometer part (0.04 to 0.14 LSB) is the droop of `vref` under the
potentiometer's 4.5 uA, which moves the input. The converter's accuracy below
one LSB is measured by the trip-level search below.

The trip voltages below come from one run of `make trip-levels` outside CI
on this revision, with the same extracted blocks, without mismatch and with
the trim at code 0. The error is from the programmed 800 and 910 mV, with
the rounding to the threshold codes 137 and 155 included (+0.47 and
-0.31 LSB), and the goal is 1.5 LSB at the worst corner. The model's columns
are its nominal trips at each corner's block parameters (`make trip-sigma`),
and the codes are those that the tester's search finds without mismatch, on
the whole circuit (`make trimmed-trip`) and on the model.

| Corner | POR trip | POR error | BOR trip | BOR error | Model POR | Model BOR | Code, circuit | Code, model |
|---|---|---|---|---|---|---|---|---|
| tt | 801.42 mV | +0.24 LSB | 906.59 mV | -0.58 LSB | 801.54 mV | 906.74 mV | +2 | +2 |
| ss_cold | 801.42 mV | +0.24 LSB | 906.59 mV | -0.58 LSB | 801.64 mV | 906.92 mV | +2 | +2 |
| ff_hot | 801.12 mV | +0.19 LSB | 906.30 mV | -0.63 LSB | 801.18 mV | 906.46 mV | +1 | +2 |

With the code found at tt and 27 C (+2), the trimmed trips move by at most
0.050 LSB at -20 and 85 C (`make trim-drift`). Over ten fixed-seed mismatch
samples of the whole circuit at tt (`make trim-mismatch`), the worst trip
error from the transitions falls from 0.775 LSB untrimmed to 0.125 LSB
trimmed, against a goal of 0.25 LSB. One sample's search stopped at its
check that two conversions at a level agree, and its trimmed trips were
found outside the record (datasheet, section 6.3). Over 200 mismatch samples
of the model at each corner, the worst trip error from the programmed levels
at 3 sigma is 1.21 LSB untrimmed and 0.577 LSB trimmed (0.647 LSB over
temperature), against the specification's 3 LSB.

The drawn blocks take the areas below, from the `area_um2` figures of the
same CI run. The datasheet's layout section describes each drawing, and
`make layout-png` draws the pictures.

The divider takes 11656 um2 (35.3 by 330.1 um): its five units stand as
twenty segments of 318.25 um in one interdigitated row between two `vss`
dummies, with the eight segments above the tap and the twelve below sharing
the row's centre, and its four decoupling nfets in a column beside the row.

![divider layout](doc/divider_layout.png)

The mux takes 37.4 um2 (4.3 by 8.7 um): its two transmission gates are
mirror images about the output, with the select inverter on the centre line.

![input_mux layout](doc/input_mux_layout.png)

The array takes 6075 um2: its MSB-side units stand in a common-centroid grid
inside a ring of `vss`-tied dummies, with the bridge and the LSB-side units
as one group at the centre.

![cap_dac layout](doc/cap_dac_layout.png)

The comparator takes 21011 um2: its 52 load units stand as one row of 26
columns, 304 um tall, with the input quad, the pre-node capacitors and the
StrongARM above them.

![comparator layout](doc/comparator_layout.png)

The bias takes 5593 um2: 21 reference columns in the loads' orientation,
beside its four devices.

![bias layout](doc/bias_layout.png)

## 3. Commands

Both commands do all the set-up on a fresh machine of this project's kind
(Python packages, and g++ from Debian if it is missing), and build the
controller's co-simulation library from source.

```
make run     # the normal-mode whole-circuit run at tt, then Soft_rst, EOC and codes over time
make test    # pytest, the controller testbench, and signoff run on each configuration in signoff/
```

`make run` takes about ten minutes on one core. `make test` is what CI runs
(`.ci/run`), and it prints the open items of `signoff/pending` at the end.
Both build the drawn blocks into `build/gds/` first (`make layout`).

The records outside CI have targets of their own, listed below. The model's
records take their block parameters from the `model_records` bench of
`runs/model_records.toml`, which adds the trim_step run that gives the model
its trim table. The model benches in CI run at trim code 0 and leave that run
out.

| Target | Run | Record |
|---|---|---|
| `make trip-levels` | POR and BOR trip voltages at the three locked corners, by a binary search of held cell levels on the whole circuit, about 8 minutes a corner on one thread each | `doc/trip_levels.rst` |
| `make crossings` | each block's shortest bench at three crossing corners of `runs/crossings.toml` | `doc/crossings.rst` |
| `make mismatch` | divider ratio over 30 fixed seeds, and dc_levels at ss_cold with a 40 % high clock phase | `doc/mismatch.rst` |
| `make layout-png` | the pictures of the drawn blocks, `doc/cap_dac_layout.png`, `doc/comparator_layout.png`, `doc/bias_layout.png`, `doc/divider_layout.png` and `doc/input_mux_layout.png` | |
| `make offset-compare` | the comparator's offset sigma over 200 fixed-seed samples at tt, extracted and schematic (`signoff/comparator.toml`), about 15 minutes on 6 cores | `doc/datasheet.rst`, section 10 |
| `make tables` | the sizing tables in `python/tables/` | |
| `make flow` | the controller through the stock OpenROAD flow and its gate-level power, about 2 minutes on 2 cores; `make test` runs it first | |
| `make transfer` | the model's transfer curve at each corner, with INL and DNL | `doc/datasheet.rst` |
| `make trip-sigma` | the model's trip error over 200 mismatch samples at each corner, untrimmed and trimmed by the tester's search, and over temperature with the code found at 27 C; its nominal trips beside `make trip-levels` and its codes beside `make trimmed-trip` | `doc/datasheet.rst` |
| `make record-plots` | the model plots in `doc/` from the two records above | |
| `make trimmed-trip` | the trimmed_trip bench at the three locked corners, as in CI, with its logs in `build/trimmed_trip` for `make trip-sigma` to compare | |
| `make trim-mismatch` | the tester's search and the trip-level search before and after trim on 10 fixed-seed mismatch samples at tt, five at a time, about 80 minutes | `doc/datasheet.rst`, section 6 |
| `make trim-drift` | the code found at tt and 27 C, then the trip-level search with that code at -20 and 85 C (`runs/trim_drift.toml`) | `doc/datasheet.rst`, section 6 |
| `make vin-kick` | the mux output and the off switch's charge with the cell at 0 and 1.5 V and the potentiometer at either rail, at ss_cold and ff_hot | `doc/kick_records.rst` |
| `make strobe-kick` | the latch's reset kick on the pre nodes, the input pair, the latch gates, the trim switches and a floating top node, at four corners, on the schematics | `doc/kick_records.rst` |
| `make -C rtl smoke` | the controller alone in ngspice | |

The whole-circuit fault run of the divider slip against trip_3lsb
(`signoff run runs/divider_fault_trip.toml --only spec,faults -j 1`, about
30 minutes) is recorded in `doc/fault_runs.rst`.

## 4. Tools

The project needs these tools on the path: `signoff` (the project's sign-off
command, which runs Magic, netgen and KLayout on the drawn blocks), ngspice 45
with XSPICE and `vlnggen`, Magic (the kit's device generator), Verilator,
Icarus Verilog, OpenROAD with OpenSTA and Yosys, OpenROAD-flow-scripts under
`$FLOW_HOME`, Python 3 with NumPy, gdstk, matplotlib and pytest, and the
SKY130 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`, which holds every row not met yet and every
part not built yet, with its reason.

## 5. Repository

The folders are laid out as below.

| Folder | Contents |
|---|---|
| `spice/` | one leaf block a file, and `afe.spice` above them |
| `layout/` | the drawing scripts of the array, the comparator, the bias, the divider and the mux, and `kit.py`, which runs the kit's device generator and holds the layer table and drawing helpers they share |
| `runs/` | configurations of the runs outside CI (trip levels, crossing corners, mismatch, a whole-circuit fault run, trim mismatch and drift, the vin and strobe kicks) |
| `rtl/` | controller, co-simulation wrapper, directed testbench, the testbench around the model, the reset test, the pins, checks and trim watch that both testbenches include, and their Makefile |
| `model/` | real-number model of the front end, the whole IP around the controller RTL, and its record testbench |
| `flow/` | the controller's stock-flow settings, constraints, and the scripts for its routing and gate-level power |
| `benches/` | ngspice decks named after their benches, board sources, the array with its drivers (`array.inc`) and the whole-IP netlist |
| `python/` | measurements (code error, FFT SNDR), bench figures, reference reset monitor, the ngspice runs of the command benches, the tester's trim search and its whole-circuit bench, sizing tables and plots |
| `tests/` | pytest cases of the measurements, and the planted faults in `tests/faults/` |
| `signoff/` | `ilitrip.toml` (whole IP), `cap_dac.toml` (drawn array), `comparator.toml` (drawn comparator and bias), `divider.toml` (drawn divider and mux), the copied locked limits and `pending` |
| `doc/` | design review table, design failure notes and plots |

## 6. Known weak points

These were seen in block and whole-circuit runs.

- Untrimmed, the converter steps into each threshold code 0.22 to 0.33 LSB
  below the ideal transition (`make trip-levels` on this revision), and the
  model places it within 0.06 LSB of the circuit: at code 137 and tt the
  extracted bit weights stand 0.04 % short of binary (-0.08 LSB), the
  potentiometer's 4.5 uA through the 100 Ohm source of `vref` drops it by
  0.45 mV (-0.07 LSB), and the top node holds -0.29 mV after its reset switch
  opens (-0.09 LSB). The wafer-sort trim removes the shift of each die either
  way, apart from the board's `vref` droop, which the tester's `vref` does
  not have. While the comparator was a schematic whose pre nodes carried no
  capacitor, the circuit's trips stood 0.15 LSB higher and the model's trim
  code up to two steps above the circuit's
  (`doc/failures/model-trim-code-above-circuit.rst`).
- The preamplifier gain is lowest where fast process and 85 C meet the 1.62 V
  supply (10.78 against the 10 that the offset budget assumes), not at ss_cold.
  The row preamp_gain holds the margin of 8 % in CI.
- The latch's reset edge kicks the preamplifier's pre nodes above `vdd`,
  most when the preamplifier is driven to one side, as in the first bits of a
  conversion. Before each pre node had its 140 fF MIM capacitor the kick
  reached 1.18 V at ff_hot. It is now 202 mV at ff_hot on the extracted
  comparator (pre_kick row, limit 300 mV), and on the schematic the input
  pair sees at most 1.84 V from drain to source and the latch gates at most
  1.98 V, within the supply (`make strobe-kick`). The floating top node keeps
  at most 0.057 mV (0.016 LSB) of the kick by the next strobe, and no trim
  switch junction conducts. `doc/kick_records.rst` gives the tables.
- The comparator benches strobe every 4 us, and the pre-node capacitors
  (0.4 to 0.6 us with the loads) leave part of the reset kick by the next
  strobe there. The trim ranges read 2 to 3 % lower than before the
  capacitors (4.48 against 4.60 mV at ss_cold). A copy of the tt deck that
  strobes every 12 us read the ranges of the loads without the capacitors
  (5.41 and 5.42 mV); in a conversion the strobes are a clock cycle apart and
  the nodes settle fully.
- The kick on `vin` when sampling ends was measured in the front end with the
  cell at 0 and 1.5 V and the potentiometer at either rail (`make vin-kick`,
  ss_cold and ff_hot): `vin` stays between -31 mV and 0.920 V, and the off
  channel's switch passes at most 16.9 fC over two hold phases at ff_hot, a
  steady leakage of 35 pA across 0.9 V (25 uV at the divider tap). This weak
  point is closed.
- The comparator's offset bench needs Gear integration with a tight
  `trtol`, because the default step control read a false offset of 2.8 mV
  across the regeneration. The whole-circuit benches use the defaults and KLU.
- ngspice 45 leaves the 1e-12 S of source stepping on every node through the
  transient, which drains the floating top and lsb nodes. Both configurations
  set `srcsteps=0`, so no run finds its operating point that way.
- At ss_cold plate 7 overshoots to 1.13 V at the start of cell sampling, 0.23 V
  into the `vref` well of its reference pfet. The plate is driven by its input
  gate then, so no charge is lost at hold (the hold_droop rows), but the
  junction injects into the well for a moment.
