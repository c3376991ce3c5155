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
                        --> soft_rst_n, cnt_en, eoc, vc_bat_mux, out[7:0], data_en
```

| Block | File | Contents |
|---|---|---|
| divider | `spice/divider.spice` | five res_high_po units of 600 kOhm (2 above the tap, 3 below), 5 pF nfet decap on the tap |
| input_mux | `spice/input_mux.spice` | two transmission gates and a select inverter |
| cap_dac | `spice/cap_dac.spice`, `layout/cap_dac.py` | 40 MIM units of 34 fF, bridge-split 16 8 4 2 1 + dummy / bridge 1 / 4 2 1, top-plate reset switches, bottom-plate switch transistors; drawn, and extracted in every bench |
| plate_driver | `spice/plate_driver.spice` | break-before-make gates and late fall of one bottom plate, with variants for the LSB side and the dummy |
| comparator | `spice/comparator.spice` | resistively loaded nMOS preamplifier, StrongARM latch, set-reset latch |
| bias | `spice/bias.spice` | res_high_po reference into a diode nfet, mirrored to the preamplifier tail, gated by `cmp_en` |
| front end | `spice/afe.spice` | the blocks above with their sky130_fd_sc_hd interface cells and wire loads |
| controller | `rtl/ilitrip_ctrl.sv` | twelve-cycle conversion, reset monitor, test mode |

## 2. Results

Every figure below comes from one run of `.ci/run` on a clean clone of the
circuits in this revision, in which `signoff run signoff/ilitrip.toml` simulated
the schematic transistors (with junction areas and estimated wire loads) at
the three locked corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, high R
and C) and ff_hot (1.98 V, 85 C, low R and C). No layout has been drawn yet,
so no figure is from an extracted netlist, and the model does not exist yet.

| Row | Limit | Figure | Worst at | Source |
|---|---|---|---|---|
| function_typical, normal-mode errors | 0 | 0 | tt | schematic |
| function_corners, normal-mode errors | 0 | 0 at every corner | | schematic |
| trip_3lsb, test-mode trip errors at POR and BOR +-3 LSB | 0 | 0 at every corner | | schematic |
| dc_code_error, eight DC levels | at most 2 LSB | 0.139 LSB | tt | schematic |
| cmp_offset_sigma, 30 fixed-seed samples | at most 1.5 mV | 0.691 mV | tt | schematic |
| dac_boundary_steps, codes 7 to 8 and 127 to 128 | at most 0.5 LSB | 0.171 LSB | ff_hot | schematic, the row is judged on the extracted array once it is drawn |
| cmp_noise (stretch), from .noise | at most 300 uV | 173 uV | ff_hot | schematic, estimate |
| power, tt, 1.8 V, cell at 1.4 V | at most 12 uW | 1.47 uW | tt | schematic, controller not included |
| power_low (stretch) | at most 6 uW | 1.47 uW | tt | schematic, controller not included |
| logic_directed_cases (the project's own row) | 0 | 0 of 46 checks failed | | RTL in Icarus |
| model_sndr, model_agreement, logic_bench, logic_reset, logic_route, logic_slack | | not built | | listed in `signoff/pending` |

The same run printed the first two figures below without a row of their own.
The decision times come from `signoff sim signoff/ilitrip.toml cmp_offset
--corner C --samples 0`, one run at each corner without mismatch.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| preamplifier gain (cmp_noise bench) | 13.7 | 13.2 | 13.8 |
| DAC step 7 to 8, in LSB of the endpoint fit (dac_steps bench) | 1.145 | 1.124 | 1.171 |
| comparator decision time (cmp_offset deck, no mismatch) | 0.65 ns | 3.6 ns | 0.43 ns |

The power figure counts every current from `vdd`, `vcell`, `vref` and `vcm`
over two conversions at tt: 0.82 uW from `vdd`, 0.65 uW from the cell through
the divider, and under 1 nW from `vref` and `vcm`. The potentiometer's own
4.5 uA from `vref` is the board's and is printed apart. The controller is
co-simulated as logic that draws no supply current, so its power is not in
the figure yet.

Run times were measured on this machine (8 cores). The 20 ms whole-circuit
transient (function bench) took 7.0 and 7.3 minutes on one thread alone at
ss_cold and ff_hot, and 8.4 to 9.1 minutes at each corner inside the CI run,
where seven other simulations shared the machine. A comparator mismatch sample
took at most 13 s. `make test` took 739 s in all, within the 30-minute aim.

The circuit has no feedback amplifier, and its only bias is fed from a
resistor, so no stability or start-up run applies yet.

The plot below is the normal-mode run of `make run` (function bench, tt,
schematic). The cell steps through POR and BOR, Soft_rst is released after two
cell codes above 800 mV and asserted after two codes below 910 mV once armed,
and the potentiometer reads code 153 at 0.54 V.

![function bench at tt](doc/function_tt.png)

## 3. Commands

Both commands do all the set-up on a fresh machine of this project's kind
(Python packages, and g++ from Debian if it is missing), and build the
controller's co-simulation library from source.

```
make run     # the normal-mode whole-circuit run at tt, then Soft_rst, EOC and codes over time
make test    # pytest, the controller testbench, and signoff run on each configuration in signoff/
```

`make run` takes about seven minutes on one core. `make test` is what CI runs
(`.ci/run`), and it prints the open items of `signoff/pending` at the end.
`make tables` makes the sizing tables in `python/tables/` again, and
`make -C rtl smoke` runs the controller alone in ngspice.

## 4. Tools

The project needs these tools on the path: `signoff` (the project's sign-off
command), ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog,
Python 3 with NumPy and pytest, and the SKY130 kit under `$PDK_ROOT`. Only a
last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, which holds
every row not met yet and every part not built yet, with its reason.

## 5. Repository

The folders are laid out as below.

| Folder | Contents |
|---|---|
| `spice/` | one leaf block a file, and `afe.spice` above them |
| `layout/` | the drawing script of the cap_dac array |
| `runs/` | configurations of the runs outside CI (trip levels, crossing corners, mismatch, a whole-circuit fault run) |
| `rtl/` | controller, co-simulation wrapper, directed testbench and their Makefile |
| `benches/` | ngspice decks named after their benches, board sources and the whole-IP netlist |
| `python/` | measurements (code error, FFT SNDR), bench figures, reference reset monitor, sizing tables and plots |
| `tests/` | pytest cases of the measurements, and the planted faults in `tests/faults/` |
| `signoff/` | `ilitrip.toml` (whole IP), `cap_dac.toml` (drawn array), the copied locked limits and `pending` |
| `doc/` | design review table, design failure notes and plots |

## 6. Known weak points

These were seen in block runs and are carried into the corner and mismatch
work.

- The input switches of the array kick `vin` down by 0.17 V at tt and up to
  0.40 V at ff_hot when sampling ends. The kick comes after the top plates
  have opened, so the code is not affected, but the off channel's mux switch
  can conduct for a moment. This was seen with a 2 MOhm source in the
  dac_steps deck and has not yet been measured inside the front end.
- The LSB node of the array reaches 1.72 V, 0.1 V above `vdd` at ss_cold, so
  the drain of its reset pfet is slightly forward-biased. The ss_cold step
  figure shows no effect.
- The comparator's offset bench needs Gear integration with a tight
  `trtol`, because the default step control read a false offset of 2.8 mV
  across the regeneration. The whole-circuit benches use the defaults and KLU.
  Their trip and code-error figures agree with the block figures, but the
  trip levels keep only 2.5 LSB of margin.
- The co-simulation library is loaded by a path relative to the run folder,
  which signoff places six levels below the project root.
