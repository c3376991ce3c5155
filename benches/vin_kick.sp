vin_kick: normal mode, whole circuit, cell and potentiometer held at their rails
* ---------------------------------------------------------------------------
* vin_kick.sp    mux output kick and charge through the off switch
* ---------------------------------------------------------------------------
.include $ROOT/benches/board.inc
.include $ROOT/benches/ilitrip.inc

* ---------------------------------------------------------------- inputs
* Conversions 0 and 2 take the cell, 1 and 3 the potentiometer, so each
* channel is off while the other samples and converts.
.param cell_level   = 0
.param pot_position = 0
Vcell_src vcell_s 0 {cell_level}

* potentiometer, 200 kOhm on vref, wiper at ground (0) or at vref (1)
Vpot_sense vref vpot_top 0
Rpot_top   vpot_top vpot {1 + 200k*(1 - pot_position)}
Rpot_bot   vpot     0    {1 + 200k*pot_position}

Xstraps test test_ch por3 por2 por1 por0 bor1 bor0 deb4 deb3 deb2 deb1 deb0
+ trim4 trim3 trim2 trim1 trim0
+ strap_pins test_mode=0 channel=0 por=5 bor=1 debounce=1

Xip vcell vpot vref vcm clk rst_n test test_ch por3 por2 por1 por0 bor1 bor0
+ deb4 deb3 deb2 deb1 deb0 trim4 trim3 trim2 trim1 trim0
+ soft_rst_n cnt_en eoc vc_bat_mux o7 o6 o5 o4 o3 o2 o1 o0 data_en
+ vdd 0 ilitrip

* ---------------------------------------------------------------- probes
* The mux is a schematic, so its devices keep their names. Each drain
* current flows from the channel's input into vin.
.save v(vdd) v(vpot) v(xip.xafe.vin) v(xip.xafe.tap) v(xip.xafe.mux_sel_a)
+ @m.xip.xafe.xmux.xn0.msky130_fd_pr__nfet_01v8[id] @m.xip.xafe.xmux.xp0.msky130_fd_pr__pfet_01v8[id]
+ @m.xip.xafe.xmux.xn1.msky130_fd_pr__nfet_01v8[id] @m.xip.xafe.xmux.xp1.msky130_fd_pr__pfet_01v8[id]

.control
tran 0.5u 3.5m 0 2u

let half   = v(vdd)[0]/2
let pot_on = v(xip.xafe.mux_sel_a) gt half
let i_cell = @m.xip.xafe.xmux.xn0.msky130_fd_pr__nfet_01v8[id] + @m.xip.xafe.xmux.xp0.msky130_fd_pr__pfet_01v8[id]
let i_pot  = @m.xip.xafe.xmux.xn1.msky130_fd_pr__nfet_01v8[id] + @m.xip.xafe.xmux.xp1.msky130_fd_pr__pfet_01v8[id]
let cell_off = 1e9*i_cell*pot_on
let pot_off  = 1e9*i_pot*(1 - pot_on)
let cell_off_size = abs(cell_off)
let pot_off_size  = abs(pot_off)

* from the first sampling after the reset release to the end
meas tran vin_min_v  min v(xip.xafe.vin) from=0.3m to=3.5m
meas tran vin_max_v  max v(xip.xafe.vin) from=0.3m to=3.5m
meas tran tap_min_v  min v(xip.xafe.tap) from=0.3m to=3.5m
meas tran tap_max_v  max v(xip.xafe.tap) from=0.3m to=3.5m
meas tran vpot_min_v min v(vpot)         from=0.3m to=3.5m
meas tran vpot_max_v max v(vpot)         from=0.3m to=3.5m

* off-channel current in nA, and its charge in fC (nA x us)
meas tran cell_off_peak_na max cell_off_size from=0.3m to=3.5m
meas tran pot_off_peak_na  max pot_off_size  from=0.3m to=3.5m
meas tran cell_off_charge  integ cell_off      from=0.3m to=3.5m
meas tran pot_off_charge   integ pot_off       from=0.3m to=3.5m
meas tran cell_off_moved   integ cell_off_size from=0.3m to=3.5m
meas tran pot_off_moved    integ pot_off_size  from=0.3m to=3.5m
let cell_off_charge_fc = 1e6*cell_off_charge
let pot_off_charge_fc  = 1e6*pot_off_charge
let cell_off_moved_fc  = 1e6*cell_off_moved
let pot_off_moved_fc   = 1e6*pot_off_moved
echo "cell_off_charge_fc = $&cell_off_charge_fc"
echo "pot_off_charge_fc = $&pot_off_charge_fc"
echo "cell_off_moved_fc = $&cell_off_moved_fc"
echo "pot_off_moved_fc = $&pot_off_moved_fc"
.endc
.end
