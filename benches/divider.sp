divider: gain over the threshold range and tap recovery after a sampling kick
* ---------------------------------------------------------------------------
* divider.sp    divider gain and tap recovery after sampling
* ---------------------------------------------------------------------------

* Tight tolerances, because the gain is read to 1e-6 and the recovery to 35 uV.
.option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9

* ---------------------------------------------------------------- supply and select
Vsupply        vdd          0            {vdd}
Vselect        select_s     0            0
Rselect        select_s     select       1k

* potentiometer channel, 200 kOhm wiper at mid track on vref
Vpot_src       vpot_s       0            {vref/2}
Rpot           vpot_s       vpot         50k

* ---------------------------------------------------------------- gain, swept over the thresholds
Vcell_gain     cell_gain_s  0            0.91
Rcell_gain     cell_gain_s  vcell_gain   10
Xdivider_gain  vcell_gain   tap_gain     0       divider
Xmux_gain      tap_gain     vpot         select  vin_gain  vdd  0  input_mux
Cwire_gain     vin_gain     0            10f

* ---------------------------------------------------------------- kick up
* Cell at 700 mV, array left at vref by a potentiometer code of 255
Vcell_up       cell_up_s    0            0.7
Rcell_up       cell_up_s    vcell_up     10
Xdivider_up    vcell_up     tap_up       0       divider
Xmux_up        tap_up       vpot         select  vin_up    vdd  0  input_mux
Cwire_up       vin_up       0            10f
Vpreset_up     preset_up    0            {vref}
Sreset_up      preset_up    array_up     reset   0         array_switch
Ssample_up     vin_up       array_up     sample  0         array_switch
Carray_up      array_up     0            1.1p

* ---------------------------------------------------------------- kick down
* Cell at 1.5 V, array left at vss by a potentiometer code of 0
Vcell_down     cell_down_s  0            1.5
Rcell_down     cell_down_s  vcell_down   10
Xdivider_down  vcell_down   tap_down     0       divider
Xmux_down      tap_down     vpot         select  vin_down  vdd  0  input_mux
Cwire_down     vin_down     0            10f
Sreset_down    0            array_down   reset   0         array_switch
Ssample_down   vin_down     array_down   sample  0         array_switch
Carray_down    array_down   0            1.1p

* ---------------------------------------------------------------- array switches
* An ideal switch and capacitor stand in for the 32 MSB-side units and their
* input gates, so the kick arrives faster than through the real switches.
Vreset         reset        0            pwl(0 1 10u 1 10.01u 0)
Vsample        sample       0            pwl(0 0 20u 0 20.01u 1)
.model array_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15

.control
* ---------------------------------------------------------------- gain
dc Vcell_gain 0.70 1.00 0.01
let lsb_pin   = 1.5 / 256
let error_lsb = (v(vin_gain) / 0.6 - v(vcell_gain)) / lsb_pin
let error_abs = abs(error_lsb)
let gain_error_lsb = vecmax(error_abs)
let gain_sweep = v(vin_gain) / v(vcell_gain)
let gain     = gain_sweep[21]
let gain_por = gain_sweep[10]
let por_error_lsb = error_lsb[10]
let bor_error_lsb = error_lsb[21]
print gain gain_por
echo "gain_error_lsb = $&gain_error_lsb"
echo "por_error_lsb = $&por_error_lsb"
echo "bor_error_lsb = $&bor_error_lsb"

* ---------------------------------------------------------------- kick and recovery
tran 50n 240u
let lsb_tap = 0.9 / 256
meas tran rest_up   find v(vin_up)   at=19u
meas tran rest_down find v(vin_down) at=19u
meas tran peak_up   max  v(tap_up)   from=20u to=240u
meas tran peak_down min  v(tap_down) from=20u to=240u
let band_up   = rest_up + 0.01 * lsb_tap
let band_down = rest_down - 0.01 * lsb_tap
meas tran back_up   when v(vin_up)=$&band_up     fall=last
meas tran back_down when v(vin_down)=$&band_down rise=last
meas tran end_up    find v(vin_up)   at=220u
meas tran end_down  find v(vin_down) at=220u

let kick_up_mv        = 1000 * (peak_up - rest_up)
let kick_down_mv      = 1000 * (rest_down - peak_down)
let tap_kick_mv       = (kick_up_mv + kick_down_mv + abs(kick_up_mv - kick_down_mv)) / 2
let recovery_up_us    = 1e6 * (back_up - 20u)
let recovery_down_us  = 1e6 * (back_down - 20u)
let residual_up       = abs(end_up - rest_up) / lsb_tap
let residual_down     = abs(end_down - rest_down) / lsb_tap
let recovery_us       = (recovery_up_us + recovery_down_us + abs(recovery_up_us - recovery_down_us)) / 2
let residual_lsb      = (residual_up + residual_down + abs(residual_up - residual_down)) / 2

echo "tap_kick_mv = $&tap_kick_mv"
echo "recovery_us = $&recovery_us"
echo "residual_lsb = $&residual_lsb"
.endc

.end
