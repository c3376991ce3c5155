cap_dac code steps at the bridge and MSB boundaries
* ---------------------------------------------------------------------------
* dac_steps.sp    code steps of cap_dac against the endpoint LSB
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
Vsupply     vdd         0      {vdd}
Vreference  vref_source 0      {vref}
Rreference  vref_source vref   100
Vcommon     vcm_source  0      {vcm}
Rcommon     vcm_source  vcm    100

* Half scale keeps the top node within 0.45 V of vcm over the whole code range.
* The 2 MOhm source is the potentiometer through the mux.
Vinput      vin_source  0      0.45
Rinput      vin_source  vin    2Meg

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

Xsample_top_buf  sample_top_in  0 0 vdd vdd  sample_top  sky130_fd_sc_hd__buf_2
Xsample_buf      sample_in      0 0 vdd vdd  sample      sky130_fd_sc_hd__buf_2
Xd7_buf          d7_in          0 0 vdd vdd  d7          sky130_fd_sc_hd__buf_2
Xd6_buf          d6_in          0 0 vdd vdd  d6          sky130_fd_sc_hd__buf_2
Xd5_buf          d5_in          0 0 vdd vdd  d5          sky130_fd_sc_hd__buf_2
Xd4_buf          d4_in          0 0 vdd vdd  d4          sky130_fd_sc_hd__buf_2
Xd3_buf          d3_in          0 0 vdd vdd  d3          sky130_fd_sc_hd__buf_2
Xd2_buf          d2_in          0 0 vdd vdd  d2          sky130_fd_sc_hd__buf_2
Xd1_buf          d1_in          0 0 vdd vdd  d1          sky130_fd_sc_hd__buf_2
Xd0_buf          d0_in          0 0 vdd vdd  d0          sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Plate drivers
* ---------------------------------------------------------------------------
* The product's own drivers switch the gates. The array's configuration does
* not list them, so the deck brings them in itself.
.include $ROOT/spice/plate_driver.spice

Xsample_inv      sample      0 0 vdd vdd  sample_b      sky130_fd_sc_hd__inv_2
Xsample_top_inv  sample_top  0 0 vdd vdd  sample_top_b  sky130_fd_sc_hd__inv_1

Xdrive7      d7 sample sample_b input7 input7_b reference7_b ground7 vdd 0 plate_driver
Xdrive6      d6 sample sample_b input6 input6_b reference6_b ground6 vdd 0 plate_driver
Xdrive5      d5 sample sample_b input5 input5_b reference5_b ground5 vdd 0 plate_driver
Xdrive4      d4 sample sample_b input4 input4_b reference4_b ground4 vdd 0 plate_driver
Xdrive3      d3 sample sample_b input3 input3_b reference3_b ground3 vdd 0 plate_driver
Xdrive_dummy    sample sample_b input_dummy input_dummy_b ground_dummy vdd 0 plate_driver_dummy
Xdrive2      d2 sample sample_b reference2_b ground2 vdd 0 plate_driver_lsb
Xdrive1      d1 sample sample_b reference1_b ground1 vdd 0 plate_driver_lsb
Xdrive0      d0 sample sample_b reference0_b ground0 vdd 0 plate_driver_lsb

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
Xdac  vin vref vcm top lsb sample_top sample_top_b
+     input7 input7_b reference7_b ground7 input6 input6_b reference6_b ground6
+     input5 input5_b reference5_b ground5 input4 input4_b reference4_b ground4
+     input3 input3_b reference3_b ground3 input_dummy input_dummy_b ground_dummy
+     reference2_b ground2 reference1_b ground1 reference0_b ground0 vdd 0  cap_dac

* Comparator gate load, an estimate of the preamplifier input pair
Ccomparator_gate  top  0  20f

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
