* ---------------------------------------------------------------------------
* ilitrip.inc    whole IP, front end and co-simulated controller
* ---------------------------------------------------------------------------
.include $ROOT/spice/afe.spice
.include $ROOT/benches/controller.inc

.subckt ilitrip vcell vpot vref vcm clk rst_n test test_ch por3 por2 por1 por0 bor1 bor0
+ deb4 deb3 deb2 deb1 deb0 trim4 trim3 trim2 trim1 trim0 soft_rst_n cnt_en eoc vc_bat_mux o7 o6 o5 o4 o3 o2 o1 o0 data_en
+ vdd vss

Xafe vcell vpot vref vcm
+ clk rst_n test test_ch por3 por2 por1 por0 bor1 bor0 deb4 deb3 deb2 deb1 deb0
+ trim4 trim3 trim2 trim1 trim0
+ clk_c rst_n_c test_c test_ch_c por3_c por2_c por1_c por0_c bor1_c bor0_c
+ deb4_c deb3_c deb2_c deb1_c deb0_c trim4_c trim3_c trim2_c trim1_c trim0_c
+ sample sample_top cmp_en strobe d7 d6 d5 d4 d3 d2 d1 d0 mux_sel
+ trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 cmp
+ vdd vss afe

Xcontroller clk_c rst_n_c test_c test_ch_c por3_c por2_c por1_c por0_c bor1_c bor0_c
+ deb4_c deb3_c deb2_c deb1_c deb0_c trim4_c trim3_c trim2_c trim1_c trim0_c cmp
+ sample sample_top cmp_en strobe d7 d6 d5 d4 d3 d2 d1 d0 mux_sel
+ soft_rst_n cnt_en eoc vc_bat_mux o7 o6 o5 o4 o3 o2 o1 o0 data_en
+ trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 vdd vss controller
.ends ilitrip
