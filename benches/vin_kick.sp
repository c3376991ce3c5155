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
+ v(xip.xafe.xcomparator.pre_p) v(xip.xafe.xcomparator.pre_n)
+ v(xip.xafe.xcomparator.group3_p) v(xip.xafe.xcomparator.group0_p)
+ v(xip.xafe.xcomparator.group3_n) v(xip.xafe.xcomparator.group0_n)
+ @m.xip.xafe.xmux.xn0.msky130_fd_pr__nfet_01v8[id] @m.xip.xafe.xmux.xp0.msky130_fd_pr__pfet_01v8[id]
+ @m.xip.xafe.xmux.xn1.msky130_fd_pr__nfet_01v8[id] @m.xip.xafe.xmux.xp1.msky130_fd_pr__pfet_01v8[id]

.control
tran 0.5u 3.5m 0 2u

let i_cell = @m.xip.xafe.xmux.xn0.msky130_fd_pr__nfet_01v8[id] + @m.xip.xafe.xmux.xp0.msky130_fd_pr__pfet_01v8[id]
let i_pot  = @m.xip.xafe.xmux.xn1.msky130_fd_pr__nfet_01v8[id] + @m.xip.xafe.xmux.xp1.msky130_fd_pr__pfet_01v8[id]
let cell_na = 1e9*i_cell
let pot_na  = 1e9*i_pot
let cell_na_size = abs(cell_na)
let pot_na_size  = abs(pot_na)

* extremes from the first sampling after the reset release to the end
meas tran vin_min_v  min v(xip.xafe.vin) from=0.3m to=3.5m
meas tran vin_max_v  max v(xip.xafe.vin) from=0.3m to=3.5m
meas tran tap_min_v  min v(xip.xafe.tap) from=0.3m to=3.5m
meas tran tap_max_v  max v(xip.xafe.tap) from=0.3m to=3.5m
meas tran vpot_min_v min v(vpot)         from=0.3m to=3.5m
meas tran vpot_max_v max v(vpot)         from=0.3m to=3.5m

* off channel through each hold phase, from 5 us before sample falls to
* 13 us before EOC, which leaves out the mux's own change of channel.
* Current is in nA, so its integral in nA s is 1e6 fC. Windows are taken as
* vectors, since a measure prints each value it reads as a figure.
let cell_charge = 0
let cell_peak   = 0
let pot_charge  = 0
let pot_peak    = 0
let conversion  = 0
while conversion < 4
  let from_time = 0.3m + 0.8m*conversion + 0.195m
  let to_time   = 0.3m + 0.8m*conversion + 0.72m
  let window    = (time ge from_time)*(time lt to_time)
  if conversion = 0 or conversion = 2
    let through  = integ(pot_na*window)
    let pot_charge = pot_charge + 1e6*through[length(through) - 1]
    let pot_peak = max(pot_peak, vecmax(pot_na_size*window))
  else
    let through  = integ(cell_na*window)
    let cell_charge = cell_charge + 1e6*through[length(through) - 1]
    let cell_peak = max(cell_peak, vecmax(cell_na_size*window))
  end
  let conversion = conversion + 1
end
* strobe kick in the whole circuit: the pre nodes, and the trim switch nodes
* at the vdd end of each load, above vdd
let after   = time ge 0.3m
let pre_p   = 1000*vecmax((v(xip.xafe.xcomparator.pre_p) - v(vdd))*after)
let pre_n   = 1000*vecmax((v(xip.xafe.xcomparator.pre_n) - v(vdd))*after)
let above_p = vecmax((v(xip.xafe.xcomparator.group3_p) - v(vdd))*after)
let above_p = max(above_p, vecmax((v(xip.xafe.xcomparator.group0_p) - v(vdd))*after))
let above_n = vecmax((v(xip.xafe.xcomparator.group3_n) - v(vdd))*after)
let above_n = max(above_n, vecmax((v(xip.xafe.xcomparator.group0_n) - v(vdd))*after))
let switch_mv = 1000*max(above_p, above_n)
echo "pre_p_above_vdd_mv = $&pre_p"
echo "pre_n_above_vdd_mv = $&pre_n"
echo "switch_node_above_vdd_mv = $&switch_mv"
echo "pot_off_charge_fc = $&pot_charge"
echo "pot_off_peak_na = $&pot_peak"
echo "cell_off_charge_fc = $&cell_charge"
echo "cell_off_peak_na = $&cell_peak"
.endc
.end
