function: normal mode, whole circuit, POR 800 mV, BOR 910 mV, N = 2
* ---------------------------------------------------------------------------
* function.sp    normal-mode whole-circuit run
* ---------------------------------------------------------------------------
.include $ROOT/benches/board.inc
.include $ROOT/benches/ilitrip.inc

* ---------------------------------------------------------------- cell steps
* Levels sit at least 5 LSB from every threshold. Conversion k starts at
* 0.3 ms + 0.8 ms x k and even k are cell conversions, so each step falls
* in the middle of a potentiometer conversion and no cell sample sees an edge.
*   0.700 V  code 119  held in reset
*   0.850 V  code 145  above POR 137, released, not armed
*   0.980 V  code 167  above BOR 155, armed
*   0.880 V  code 150  below BOR, asserted
Vcell_src vcell_s 0 pwl(0 0.70 4.7m 0.70 4.71m 0.85 7.9m 0.85 7.91m 0.98 12.7m 0.98 12.71m 0.88)

* ---------------------------------------------------------------- potentiometer, 200 kOhm on vref
Vpot_sense vref vpot_top 0
Rpot_top   vpot_top vpot 80k
Rpot_bot   vpot     0    120k

Xstraps test test_ch por3 por2 por1 por0 bor1 bor0 deb4 deb3 deb2 deb1 deb0
+ trim4 trim3 trim2 trim1 trim0
+ strap_pins test_mode=0 channel=0 por=5 bor=1 debounce=1

Xip vcell vpot vref vcm clk rst_n test test_ch por3 por2 por1 por0 bor1 bor0
+ deb4 deb3 deb2 deb1 deb0 trim4 trim3 trim2 trim1 trim0
+ soft_rst_n cnt_en eoc vc_bat_mux o7 o6 o5 o4 o3 o2 o1 o0 data_en
+ vdd 0 ilitrip

.save v(vcell) v(vpot) v(soft_rst_n) v(cnt_en) v(eoc) v(vc_bat_mux)
+ v(o7) v(o6) v(o5) v(o4) v(o3) v(o2) v(o1) v(o0) v(data_en)

.control
tran 0.5u 20m 0 2u
set wr_vecnames
set wr_singlescale
wrdata function.txt v(vcell) v(vpot) v(soft_rst_n) v(cnt_en) v(eoc) v(vc_bat_mux) v(o7) v(o6) v(o5) v(o4) v(o3) v(o2) v(o1) v(o0) v(data_en)
.endc
.end
