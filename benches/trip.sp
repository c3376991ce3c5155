trip: test mode, whole circuit, cell 3 LSB either side of POR 800 mV and BOR 910 mV
* ---------------------------------------------------------------------------
* trip.sp    test-mode trip levels around POR and BOR
* ---------------------------------------------------------------------------
.include $ROOT/benches/board.inc
.include $ROOT/benches/ilitrip.inc

* ---------------------------------------------------------------- cell levels
* Every conversion is a cell conversion in test mode, starting at
* 0.3 ms + 0.8 ms x k. Each step falls after the sampling of conversion
* 4j + 3, so a level gets four codes (three for the last).
*   782.4 mV  code 133  POR - 3 LSB  held in reset
*   817.6 mV  code 139  POR + 3 LSB  released
*   927.6 mV  code 158  BOR + 3 LSB  stays released, armed
*   892.4 mV  code 152  BOR - 3 LSB  asserted
*   927.6 mV  code 158  BOR + 3 LSB  released again
Vcell_src vcell_s 0 pwl(0 0.7824 3.1m 0.7824 3.11m 0.8176 6.3m 0.8176 6.31m 0.9276
+ 9.5m 0.9276 9.51m 0.8924 12.7m 0.8924 12.71m 0.9276)

* ---------------------------------------------------------------- potentiometer, 200 kOhm on vref
Vpot_sense vref vpot_top 0
Rpot_top   vpot_top vpot 80k
Rpot_bot   vpot     0    120k

* debounce 3 is overridden by test mode, which counts two codes
Xstraps test test_ch por3 por2 por1 por0 bor1 bor0 deb4 deb3 deb2 deb1 deb0
+ trim4 trim3 trim2 trim1 trim0
+ strap_pins test_mode=1 channel=0 por=5 bor=1 debounce=3

Xip vcell vpot vref vcm clk rst_n test test_ch por3 por2 por1 por0 bor1 bor0
+ deb4 deb3 deb2 deb1 deb0 trim4 trim3 trim2 trim1 trim0
+ soft_rst_n cnt_en eoc vc_bat_mux o7 o6 o5 o4 o3 o2 o1 o0 data_en
+ vdd 0 ilitrip

.save v(vcell) v(vpot) v(soft_rst_n) v(cnt_en) v(eoc) v(vc_bat_mux)
+ v(o7) v(o6) v(o5) v(o4) v(o3) v(o2) v(o1) v(o0)

.control
tran 0.5u 16m 0 2u
set wr_vecnames
set wr_singlescale
wrdata trip.txt v(vcell) v(vpot) v(soft_rst_n) v(cnt_en) v(eoc) v(vc_bat_mux) v(o7) v(o6) v(o5) v(o4) v(o3) v(o2) v(o1) v(o0)
.endc
.end
