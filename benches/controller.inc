* ---------------------------------------------------------------------------
* controller.inc    ilitrip_ctrl through d_cosim, with analog pins
* ---------------------------------------------------------------------------
.subckt controller clk rst_n test test_ch por3 por2 por1 por0 bor1 bor0 deb4 deb3 deb2 deb1 deb0
+  trim4 trim3 trim2 trim1 trim0 cmp
+  sample sample_top cmp_en strobe d7 d6 d5 d4 d3 d2 d1 d0 mux_sel soft_rst_n cnt_en eoc vc_bat_mux
+  o7 o6 o5 o4 o3 o2 o1 o0 data_en trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 vdd vss

* ---------------------------------------------------------------------------
* Bridge and controller models
* ---------------------------------------------------------------------------
* Every delay is 1 ns, about the clock-to-output time of an hd flip-flop at the
* slow corner. The sum of about 3 ns from clk to an output keeps cmp sampled
* before strobe falls, and the 1 ns ramps add no timestep pressure against a
* 26.7 us phase.
.model logic_in   adc_bridge  in_low={vdd/2}  in_high={vdd/2}  rise_delay=1n  fall_delay=1n
.model logic_out  dac_bridge  out_low=0  out_high={vdd}  out_undef={vdd/2}
+                             input_load=1f  t_rise=1n  t_fall=1n

* signoff sets ROOT to the tree being run, which in a fault run is the patched
* copy, while the run folder lies outside it. The path after it stays lower
* case because ngspice lowers the case of some string parameters.
.model ilitrip_cosim  d_cosim  simulation="$ROOT/build/cosim/ilitrip_cosim.so"  delay=1n

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
Abridge_in  [clk rst_n test test_ch por3 por2 por1 por0 bor1 bor0 deb4 deb3 deb2 deb1 deb0
+            trim4 trim3 trim2 trim1 trim0 cmp]
+           [clk_d rst_n_d test_d test_ch_d por3_d por2_d por1_d por0_d bor1_d bor0_d
+            deb4_d deb3_d deb2_d deb1_d deb0_d trim4_d trim3_d trim2_d trim1_d trim0_d cmp_d]  logic_in

* ---------------------------------------------------------------------------
* Controller
* ---------------------------------------------------------------------------
Acontroller [clk_d rst_n_d test_d test_ch_d por3_d por2_d por1_d por0_d bor1_d bor0_d
+            deb4_d deb3_d deb2_d deb1_d deb0_d trim4_d trim3_d trim2_d trim1_d trim0_d cmp_d]
+           [sample_d sample_top_d cmp_en_d strobe_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+            mux_sel_d soft_rst_n_d cnt_en_d eoc_d vc_bat_mux_d
+            o7_d o6_d o5_d o4_d o3_d o2_d o1_d o0_d data_en_d
+            trim_q4_d trim_q3_d trim_q2_d trim_q1_d trim_q0_d]  ilitrip_cosim

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
* The bridges drive between ground and the vdd parameter, and the vdd pin
* connects to nothing inside.
Abridge_out [sample_d sample_top_d cmp_en_d strobe_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+            mux_sel_d soft_rst_n_d cnt_en_d eoc_d vc_bat_mux_d
+            o7_d o6_d o5_d o4_d o3_d o2_d o1_d o0_d data_en_d
+            trim_q4_d trim_q3_d trim_q2_d trim_q1_d trim_q0_d]
+           [sample sample_top cmp_en strobe d7 d6 d5 d4 d3 d2 d1 d0
+            mux_sel soft_rst_n cnt_en eoc vc_bat_mux
+            o7 o6 o5 o4 o3 o2 o1 o0 data_en
+            trim_q4 trim_q3 trim_q2 trim_q1 trim_q0]  logic_out

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
* Each input, about 50 um of metal 1 to the flip-flop and its pin
Cw_clk      clk      vss  5f
Cw_rst_n    rst_n    vss  5f
Cw_test     test     vss  5f
Cw_test_ch  test_ch  vss  5f
Cw_por3     por3     vss  5f
Cw_por2     por2     vss  5f
Cw_por1     por1     vss  5f
Cw_por0     por0     vss  5f
Cw_bor1     bor1     vss  5f
Cw_bor0     bor0     vss  5f
Cw_deb4     deb4     vss  5f
Cw_deb3     deb3     vss  5f
Cw_deb2     deb2     vss  5f
Cw_deb1     deb1     vss  5f
Cw_deb0     deb0     vss  5f
Cw_trim4    trim4    vss  5f
Cw_trim3    trim3    vss  5f
Cw_trim2    trim2    vss  5f
Cw_trim1    trim1    vss  5f
Cw_trim0    trim0    vss  5f
Cw_cmp      cmp      vss  5f
.ends controller
