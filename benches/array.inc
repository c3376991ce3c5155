* ---------------------------------------------------------------------------
* array.inc    cap_dac with its plate drivers, bench sources
* ---------------------------------------------------------------------------
* The deck gives vin_source and the drives sample_top_in, sample_in and
* d7_in to d0_in.

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
Vsupply     vdd         0      {vdd}
Vreference  vref_source 0      {vref}
Rreference  vref_source vref   100
Vcommon     vcm_source  0      {vcm}
Rcommon     vcm_source  vcm    100

* The 2 MOhm source is the potentiometer through the mux.
Rinput      vin_source  vin    2Meg

* ---------------------------------------------------------------------------
* Logic drive
* ---------------------------------------------------------------------------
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
