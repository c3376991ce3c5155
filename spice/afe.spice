* ---------------------------------------------------------------------------
* afe.spice    analog front end with its interface cells
* ---------------------------------------------------------------------------
.subckt afe vcell vpot vref vcm
+ clk rst_n test test_ch por3 por2 por1 por0 bor1 bor0 deb4 deb3 deb2 deb1 deb0
+ trim4 trim3 trim2 trim1 trim0
+ clk_c rst_n_c test_c test_ch_c por3_c por2_c por1_c por0_c bor1_c bor0_c
+ deb4_c deb3_c deb2_c deb1_c deb0_c trim4_c trim3_c trim2_c trim1_c trim0_c
+ sample sample_top cmp_en strobe d7 d6 d5 d4 d3 d2 d1 d0 mux_sel
+ trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 cmp
+ vdd vss

* ---------------------------------------------------------------- signal path
Xdivider    vcell tap vss                                   divider
Xmux        tap vpot mux_sel_a vin vdd vss                  input_mux
Xdac        vin vref vcm top lsb sample_top_a sample_top_b
+           input7 input7_b reference7_b ground7 input6 input6_b reference6_b ground6
+           input5 input5_b reference5_b ground5 input4 input4_b reference4_b ground4
+           input3 input3_b reference3_b ground3 input_dummy input_dummy_b ground_dummy
+           reference2_b ground2 reference1_b ground1 reference0_b ground0 vdd vss cap_dac
Xbias       cmp_en_a nbias vdd vss                          bias
Xcomparator vcm top nbias strobe_a trim_p3 trim_p2 trim_p1 trim_p0
+           trim_n3 trim_n2 trim_n1 trim_n0 cmp_a vdd vss   comparator

* ---------------------------------------------------------------- trim decode
* static gates from the registered trim, so the controller's bridges drive
* the decode cells directly
Xtrim_decode trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+           trim_p3 trim_p2 trim_p1 trim_p0 trim_n3 trim_n2 trim_n1 trim_n0 vdd vss trim_decode

* ---------------------------------------------------------------- plate drivers
Xdrive7     d7_a sample_a sample_b input7 input7_b reference7_b ground7 vdd vss plate_driver
Xdrive6     d6_a sample_a sample_b input6 input6_b reference6_b ground6 vdd vss plate_driver
Xdrive5     d5_a sample_a sample_b input5 input5_b reference5_b ground5 vdd vss plate_driver
Xdrive4     d4_a sample_a sample_b input4 input4_b reference4_b ground4 vdd vss plate_driver
Xdrive3     d3_a sample_a sample_b input3 input3_b reference3_b ground3 vdd vss plate_driver
Xdrive_dummy     sample_a sample_b input_dummy input_dummy_b ground_dummy vdd vss plate_driver_dummy
Xdrive2     d2_a sample_a sample_b reference2_b ground2 vdd vss plate_driver_lsb
Xdrive1     d1_a sample_a sample_b reference1_b ground1 vdd vss plate_driver_lsb
Xdrive0     d0_a sample_a sample_b reference0_b ground0 vdd vss plate_driver_lsb

* inv_2 for sample_b, which drives all nine plate drivers
Xsample_inv     sample_a     vss vss vdd vdd sample_b     sky130_fd_sc_hd__inv_2
* inv_1 for sample_top_b, which drives the one top reset pfet
Xsample_top_inv sample_top_a vss vss vdd vdd sample_top_b sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- controller to analog
* buf_2 gives sub-ns edges into the switch drivers (driver delay table)
Xb_sample     sample     vss vss vdd vdd sample_a     sky130_fd_sc_hd__buf_2
Xb_sample_top sample_top vss vss vdd vdd sample_top_a sky130_fd_sc_hd__buf_2
Xb_cmp_en     cmp_en     vss vss vdd vdd cmp_en_a     sky130_fd_sc_hd__buf_2
Xb_strobe     strobe     vss vss vdd vdd strobe_a     sky130_fd_sc_hd__buf_2
Xb_mux_sel    mux_sel    vss vss vdd vdd mux_sel_a    sky130_fd_sc_hd__buf_2
Xb_d7         d7         vss vss vdd vdd d7_a         sky130_fd_sc_hd__buf_2
Xb_d6         d6         vss vss vdd vdd d6_a         sky130_fd_sc_hd__buf_2
Xb_d5         d5         vss vss vdd vdd d5_a         sky130_fd_sc_hd__buf_2
Xb_d4         d4         vss vss vdd vdd d4_a         sky130_fd_sc_hd__buf_2
Xb_d3         d3         vss vss vdd vdd d3_a         sky130_fd_sc_hd__buf_2
Xb_d2         d2         vss vss vdd vdd d2_a         sky130_fd_sc_hd__buf_2
Xb_d1         d1         vss vss vdd vdd d1_a         sky130_fd_sc_hd__buf_2
Xb_d0         d0         vss vss vdd vdd d0_a         sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- analog to controller
Xb_cmp        cmp_a      vss vss vdd vdd cmp          sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- pins to controller
Xb_clk        clk        vss vss vdd vdd clk_c        sky130_fd_sc_hd__buf_2
Xb_rst_n      rst_n      vss vss vdd vdd rst_n_c      sky130_fd_sc_hd__buf_1
Xb_test       test       vss vss vdd vdd test_c       sky130_fd_sc_hd__buf_1
Xb_test_ch    test_ch    vss vss vdd vdd test_ch_c    sky130_fd_sc_hd__buf_1
Xb_por3       por3       vss vss vdd vdd por3_c       sky130_fd_sc_hd__buf_1
Xb_por2       por2       vss vss vdd vdd por2_c       sky130_fd_sc_hd__buf_1
Xb_por1       por1       vss vss vdd vdd por1_c       sky130_fd_sc_hd__buf_1
Xb_por0       por0       vss vss vdd vdd por0_c       sky130_fd_sc_hd__buf_1
Xb_bor1       bor1       vss vss vdd vdd bor1_c       sky130_fd_sc_hd__buf_1
Xb_bor0       bor0       vss vss vdd vdd bor0_c       sky130_fd_sc_hd__buf_1
Xb_deb4       deb4       vss vss vdd vdd deb4_c       sky130_fd_sc_hd__buf_1
Xb_deb3       deb3       vss vss vdd vdd deb3_c       sky130_fd_sc_hd__buf_1
Xb_deb2       deb2       vss vss vdd vdd deb2_c       sky130_fd_sc_hd__buf_1
Xb_deb1       deb1       vss vss vdd vdd deb1_c       sky130_fd_sc_hd__buf_1
Xb_deb0       deb0       vss vss vdd vdd deb0_c       sky130_fd_sc_hd__buf_1
Xb_trim4      trim4      vss vss vdd vdd trim4_c      sky130_fd_sc_hd__buf_1
Xb_trim3      trim3      vss vss vdd vdd trim3_c      sky130_fd_sc_hd__buf_1
Xb_trim2      trim2      vss vss vdd vdd trim2_c      sky130_fd_sc_hd__buf_1
Xb_trim1      trim1      vss vss vdd vdd trim1_c      sky130_fd_sc_hd__buf_1
Xb_trim0      trim0      vss vss vdd vdd trim0_c      sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- wire loads between blocks
* values for about 100 um of metal 2 at 0.1 fF/um unless noted
Cw_top      top       vss 10f
* The mux (4.3 x 8.7 um) stands between the divider's tap spine at its right
* edge and the array's vin pins on its left edge, about 30 um of metal 2 each.
Cw_tap      tap       vss 3f
Cw_vin      vin       vss 3f
Cw_nbias    nbias     vss 10f
Cw_cmp      cmp_a     vss 5f
Cw_vref     vref      vss 30f
Cw_vcm      vcm       vss 30f
Cw_strobe   strobe_a  vss 10f
Cw_cmp_en   cmp_en_a  vss 10f
Cw_sample   sample_a  vss 20f
Cw_top_ctl  sample_top_a vss 10f
Cw_mux_sel  mux_sel_a vss 10f
Cw_d7       d7_a      vss 10f
Cw_d6       d6_a      vss 10f
Cw_d5       d5_a      vss 10f
Cw_d4       d4_a      vss 10f
Cw_d3       d3_a      vss 10f
Cw_d2       d2_a      vss 10f
Cw_d1       d1_a      vss 10f
Cw_d0       d0_a      vss 10f
Cw_sample_b sample_b  vss 20f
Cw_top_b    sample_top_b vss 10f
* plate driver to switch gate, about 50 um of metal 1 each
Cw_input7         input7         vss 5f
Cw_input7_b       input7_b       vss 5f
Cw_reference7_b   reference7_b   vss 5f
Cw_ground7        ground7        vss 5f
Cw_input6         input6         vss 5f
Cw_input6_b       input6_b       vss 5f
Cw_reference6_b   reference6_b   vss 5f
Cw_ground6        ground6        vss 5f
Cw_input5         input5         vss 5f
Cw_input5_b       input5_b       vss 5f
Cw_reference5_b   reference5_b   vss 5f
Cw_ground5        ground5        vss 5f
Cw_input4         input4         vss 5f
Cw_input4_b       input4_b       vss 5f
Cw_reference4_b   reference4_b   vss 5f
Cw_ground4        ground4        vss 5f
Cw_input3         input3         vss 5f
Cw_input3_b       input3_b       vss 5f
Cw_reference3_b   reference3_b   vss 5f
Cw_ground3        ground3        vss 5f
Cw_input_dummy    input_dummy    vss 5f
Cw_input_dummy_b  input_dummy_b  vss 5f
Cw_ground_dummy   ground_dummy   vss 5f
Cw_reference2_b   reference2_b   vss 5f
Cw_ground2        ground2        vss 5f
Cw_reference1_b   reference1_b   vss 5f
Cw_ground1        ground1        vss 5f
Cw_reference0_b   reference0_b   vss 5f
Cw_ground0        ground0        vss 5f
* controller to decode, about 100 um of metal 2 each
Cw_trim_q4        trim_q4        vss 10f
Cw_trim_q3        trim_q3        vss 10f
Cw_trim_q2        trim_q2        vss 10f
Cw_trim_q1        trim_q1        vss 10f
Cw_trim_q0        trim_q0        vss 10f
* decode to trim switch gates, about 50 um of metal 1 each
Cw_trim_p3        trim_p3        vss 5f
Cw_trim_p2        trim_p2        vss 5f
Cw_trim_p1        trim_p1        vss 5f
Cw_trim_p0        trim_p0        vss 5f
Cw_trim_n3        trim_n3        vss 5f
Cw_trim_n2        trim_n2        vss 5f
Cw_trim_n1        trim_n1        vss 5f
Cw_trim_n0        trim_n0        vss 5f
.ends afe
