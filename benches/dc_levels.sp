dc_levels: test mode, code error at eight code centres on both channels
* ---------------------------------------------------------------------------
* dc_levels.sp    code error at cell and potentiometer code centres
* ---------------------------------------------------------------------------
.include $ROOT/benches/board.inc
.include $ROOT/benches/ilitrip.inc

* ---------------------------------------------------------------- levels
* Conversion k starts at 0.3 ms + 0.8 ms x k, and conversion 0 only loads the
* straps. Each step falls after a sampling phase, so every level gets two
* clean codes and the second one is judged.
*   cell  706.1  911.1 1151.4 1397.5 mV  codes 120 155 196 238  k = 1 to 8
*   pot    51.0  300.6  599.4  849.0 mV  codes  14  85 170 241  k = 9 to 16
Vcell_src vcell_s 0 pwl(0 0.7061 2.3m 0.7061 2.31m 0.9111 3.9m 0.9111 3.91m 1.1514
+ 5.5m 1.1514 5.51m 1.3975)

* ---------------------------------------------------------------- potentiometer, 200 kOhm on vref
* wiper position over time, as a fraction of the track from ground
Vpot_position position 0 pwl(0 0.0567 8.7m 0.0567 8.71m 0.3340 10.3m 0.3340 10.31m 0.6660
+ 11.9m 0.6660 11.91m 0.9433)
Vpot_sense vref vpot_top 0
Rpot_top   vpot_top vpot r='200k*(1-v(position))'
Rpot_bot   vpot     0    r='200k*v(position)'

* ---------------------------------------------------------------- straps
* test_ch moves to the potentiometer after the sampling of conversion 8 and
* is loaded at its EOC
Vtest_ch_src test_ch_s 0 pwl(0 0 7.1m 0 {7.1m+20n} {vdd})
Rtest_ch     test_ch_s test_ch 1k
Xstraps test test_ch_unused por3 por2 por1 por0 bor1 bor0 deb4 deb3 deb2 deb1 deb0
+ trim4 trim3 trim2 trim1 trim0
+ strap_pins test_mode=1 channel=0 por=5 bor=1 debounce=1

Xip vcell vpot vref vcm clk rst_n test test_ch por3 por2 por1 por0 bor1 bor0
+ deb4 deb3 deb2 deb1 deb0 trim4 trim3 trim2 trim1 trim0
+ soft_rst_n cnt_en eoc vc_bat_mux o7 o6 o5 o4 o3 o2 o1 o0 data_en
+ vdd 0 ilitrip

.save v(vcell) v(vpot) v(test_ch) v(soft_rst_n) v(cnt_en) v(eoc) v(vc_bat_mux)
+ v(o7) v(o6) v(o5) v(o4) v(o3) v(o2) v(o1) v(o0)

.control
tran 0.5u 14m 0 2u
set wr_vecnames
set wr_singlescale
wrdata dc_levels.txt v(vcell) v(vpot) v(test_ch) v(soft_rst_n) v(cnt_en) v(eoc) v(vc_bat_mux) v(o7) v(o6) v(o5) v(o4) v(o3) v(o2) v(o1) v(o0)
.endc
.end
