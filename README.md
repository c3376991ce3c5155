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
| cap_dac | `spice/cap_dac.spice` | 40 MIM units of 34 fF, bridge-split 16 8 4 2 1 + dummy / bridge 1 / 4 2 1, top-plate reset switches, break-before-make bottom-plate drivers |
| comparator | `spice/comparator.spice` | resistively loaded nMOS preamplifier, StrongARM latch, set-reset latch |
| bias | `spice/bias.spice` | res_high_po reference into a diode nfet, mirrored to the preamplifier tail, gated by `cmp_en` |
| front end | `spice/afe.spice` | the blocks above with their sky130_fd_sc_hd interface cells and wire loads |
| controller | `rtl/ilitrip_ctrl.sv` | twelve-cycle conversion, reset monitor, test mode |

## 2. Results

RESULTS_TABLE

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
| `rtl/` | controller, co-simulation wrapper, directed testbench and their Makefile |
| `benches/` | ngspice decks named after their benches, board sources and the whole-IP netlist |
| `python/` | measurements (code error, FFT SNDR), bench figures, reference reset monitor, sizing tables and plots |
| `tests/` | pytest cases of the measurements |
| `signoff/` | `ilitrip.toml`, the copied locked limits and `pending` |
| `doc/` | design review table, design failure notes and plots |
