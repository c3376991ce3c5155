trip_levels: test mode, one cell level for the POR code and one for the BOR code
* ---------------------------------------------------------------------------
* trip_levels.sp    held cell levels for the POR and BOR trip search
* ---------------------------------------------------------------------------
.include $ROOT/benches/board.inc
.include $ROOT/benches/ilitrip.inc

* ---------------------------------------------------------------- cell levels
* Conversion k starts at 0.3 ms + 0.8 ms x k, and conversion 0 only loads the
* straps. por_level is held through conversions 0 and 1, and conversion 1 is
* read. The step to bor_level falls 200 us after the sampling of conversion 1,
* conversion 3 is read, and conversion 2 must agree with it.
.param por_level = 0.8027
.param bor_level = 0.9082
.param trim_code = 0
Vcell_src vcell_s 0 pwl(0 {por_level} 1.5m {por_level} 1.51m {bor_level})

* ---------------------------------------------------------------- potentiometer, 200 kOhm on vref
Vpot_sense vref vpot_top 0
Rpot_top   vpot_top vpot 80k
Rpot_bot   vpot     0    120k

* debounce 3 is overridden by test mode, which counts two codes
Xstraps test test_ch por3 por2 por1 por0 bor1 bor0 deb4 deb3 deb2 deb1 deb0
+ trim4 trim3 trim2 trim1 trim0
+ strap_pins test_mode=1 channel=0 por=5 bor=1 debounce=3 trim={trim_code}

Xip vcell vpot vref vcm clk rst_n test test_ch por3 por2 por1 por0 bor1 bor0
+ deb4 deb3 deb2 deb1 deb0 trim4 trim3 trim2 trim1 trim0
+ soft_rst_n cnt_en eoc vc_bat_mux o7 o6 o5 o4 o3 o2 o1 o0 data_en
+ vdd 0 ilitrip

.save v(vcell) v(soft_rst_n) v(cnt_en) v(eoc) v(vc_bat_mux)
+ v(o7) v(o6) v(o5) v(o4) v(o3) v(o2) v(o1) v(o0)

.control
tran 0.5u 3.52m 0 2u
set wr_vecnames
set wr_singlescale
wrdata trip_levels.txt v(vcell) v(soft_rst_n) v(cnt_en) v(eoc) v(vc_bat_mux) v(o7) v(o6) v(o5) v(o4) v(o3) v(o2) v(o1) v(o0)
.endc
.end
