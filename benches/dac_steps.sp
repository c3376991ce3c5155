cap_dac code steps at the bridge and MSB boundaries
* ---------------------------------------------------------------------------
* dac_steps.sp    code steps of cap_dac against the endpoint LSB
* ---------------------------------------------------------------------------

* Half scale keeps the top node within 0.45 V of vcm over the whole code range.
Vinput      vin_source  0      0.45

* ---------------------------------------------------------------------------
* Logic drive
* ---------------------------------------------------------------------------
* Codes 0 7 8 127 128 255 in 30 us slots from 62 us, edges of 20 ns
Vsample_top_drive  sample_top_in  0  pwl(0 {vdd} 60u {vdd} 60.02u 0)
Vsample_drive      sample_in      0  pwl(0 {vdd} 62u {vdd} 62.02u 0)
Vd7_drive  d7_in  0  pwl(0 0 182u 0 182.02u {vdd})
Vd6_drive  d6_in  0  pwl(0 0 152u 0 152.02u {vdd} 182u {vdd} 182.02u 0 212u 0 212.02u {vdd})
Vd5_drive  d5_in  0  pwl(0 0 152u 0 152.02u {vdd} 182u {vdd} 182.02u 0 212u 0 212.02u {vdd})
Vd4_drive  d4_in  0  pwl(0 0 152u 0 152.02u {vdd} 182u {vdd} 182.02u 0 212u 0 212.02u {vdd})
Vd3_drive  d3_in  0  pwl(0 0 122u 0 122.02u {vdd} 182u {vdd} 182.02u 0 212u 0 212.02u {vdd})
Vd2_drive  d2_in  0  pwl(0 0 92u 0 92.02u {vdd} 122u {vdd} 122.02u 0 152u 0 152.02u {vdd} 182u {vdd} 182.02u 0 212u 0 212.02u {vdd})
Vd1_drive  d1_in  0  pwl(0 0 92u 0 92.02u {vdd} 122u {vdd} 122.02u 0 152u 0 152.02u {vdd} 182u {vdd} 182.02u 0 212u 0 212.02u {vdd})
Vd0_drive  d0_in  0  pwl(0 0 92u 0 92.02u {vdd} 122u {vdd} 122.02u 0 152u 0 152.02u {vdd} 182u {vdd} 182.02u 0 212u 0 212.02u {vdd})

* ---------------------------------------------------------------------------
* Array and drivers
* ---------------------------------------------------------------------------
* The product's own drivers switch the gates. The array's configuration does
* not list them, so the deck brings them in itself.
.include $ROOT/spice/plate_driver.spice
.include $ROOT/benches/array.inc

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------
.control
* Gear integration, because trapezoidal steps at the default tolerance lost
* charge on the floating top node and read the 127 to 128 step 0.14 LSB low.
option method=gear
save v(top) v(lsb)
tran 200n 240u

* top node 26.7 us into each slot
meas tran top_code0   find v(top) at=88.7u
meas tran top_code7   find v(top) at=118.7u
meas tran top_code8   find v(top) at=148.7u
meas tran top_code127 find v(top) at=178.7u
meas tran top_code128 find v(top) at=208.7u
meas tran top_code255 find v(top) at=238.7u
meas tran lsb_node_peak_v max v(lsb) from=62u to=240u

let lsb        = (top_code255 - top_code0) / 255
let step_low   = (top_code8 - top_code7) / lsb
let step_high  = (top_code128 - top_code127) / lsb
let error_low  = abs(step_low - 1)
let error_high = abs(step_high - 1)
let worst      = (error_low + error_high + abs(error_low - error_high)) / 2
let lsb_mv     = 1000 * lsb

echo "lsb_mv = $&lsb_mv"
echo "step_7_8_lsb = $&step_low"
echo "step_127_128_lsb = $&step_high"
echo "step_error_lsb = $&worst"
.endc

.end
