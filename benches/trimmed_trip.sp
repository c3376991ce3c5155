trimmed_trip: test mode, whole circuit, held cell levels at one trim code
* ---------------------------------------------------------------------------
* trimmed_trip.sp    held cell levels with a trim code, one run
* ---------------------------------------------------------------------------
.include $ROOT/benches/board.inc
.include $ROOT/benches/ilitrip.inc

* ---------------------------------------------------------------- run settings
* python/trimmed_trip.py sets these for each run. Every run of one sample
* uses this same netlist, so its mismatch draw is the same in each.
.param trim_code   = 0
.param level1      = 0.9082
.param level2      = 0.9082
.param level3      = 0.9082
.param level4      = 0.9082
.param conversions = 2
.csparam stop_time = {0.32m + 0.8m*(conversions + 1)}

* ---------------------------------------------------------------- cell levels
* Conversion k starts at 0.3 ms + 0.8 ms x k and samples level k, so
* conversion 0, which only loads the straps and the trim, samples level1
* too. Each step falls 200 us after the sampling of the conversion before.
Vcell_src vcell_s 0 pwl(0 {level1} 1.5m {level1} 1.51m {level2}
+ 2.3m {level2} 2.31m {level3} 3.1m {level3} 3.11m {level4})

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
tran 0.5u $&stop_time 0 2u
set wr_vecnames
set wr_singlescale
wrdata trimmed_trip.txt v(vcell) v(soft_rst_n) v(cnt_en) v(eoc) v(vc_bat_mux) v(o7) v(o6) v(o5) v(o4) v(o3) v(o2) v(o1) v(o0)
.endc
.end
