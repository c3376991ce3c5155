* ---------------------------------------------------------------------------
* board.inc    bench sources with their source impedances
* ---------------------------------------------------------------------------
.param tclk = {1/15k}
.param clock_duty = 0.5

* KLU takes a fifth off the whole-circuit run time; no bench that includes
* this file runs .noise, which KLU breaks
.option klu

* ---------------------------------------------------------------- supply and references
Vdd      vdd    0      {vdd}
Vref_src vref_s 0      {vref}
Rref     vref_s vref   100
Vcm_src  vcm_s  0      {vcm}
Rcm      vcm_s  vcm    100

* ---------------------------------------------------------------- clock, 1 kOhm with 20 ns edges
* clock_duty is the high phase, measured at mid-swing
Vclk_src clk_s  0      pulse(0 {vdd} {tclk/2} 20n 20n {clock_duty*tclk-20n} {tclk})
Rclk     clk_s  clk    1k

* ---------------------------------------------------------------- reset pin, released at 110 us
* The release sits between clock edges, so cycle 0 of the first conversion
* starts on the third rising edge after it, at 300 us.
Vrst_src rst_s  0      pwl(0 0 110u 0 {110u+20n} {vdd})
Rrst     rst_s  rst_n  1k

* ---------------------------------------------------------------- cell, 10 Ohm
Rcell    vcell_s vcell 10

* ---------------------------------------------------------------- strap and trim pins, 1 kOhm each
* trim is the signed code, put on the pins as sign and magnitude
.subckt strap_pins test test_ch por3 por2 por1 por0 bor1 bor0 deb4 deb3 deb2 deb1 deb0
+ trim4 trim3 trim2 trim1 trim0
+ params: test_mode=0 channel=0 por=5 bor=1 debounce=1 trim=0
Vtest    s_test    0 {vdd*test_mode}
Vtest_ch s_test_ch 0 {vdd*channel}
Vpor3    s_por3    0 {vdd*(floor(por/8)-2*floor(por/16))}
Vpor2    s_por2    0 {vdd*(floor(por/4)-2*floor(por/8))}
Vpor1    s_por1    0 {vdd*(floor(por/2)-2*floor(por/4))}
Vpor0    s_por0    0 {vdd*(por-2*floor(por/2))}
Vbor1    s_bor1    0 {vdd*(floor(bor/2)-2*floor(bor/4))}
Vbor0    s_bor0    0 {vdd*(bor-2*floor(bor/2))}
Vdeb4    s_deb4    0 {vdd*(floor(debounce/16)-2*floor(debounce/32))}
Vdeb3    s_deb3    0 {vdd*(floor(debounce/8)-2*floor(debounce/16))}
Vdeb2    s_deb2    0 {vdd*(floor(debounce/4)-2*floor(debounce/8))}
Vdeb1    s_deb1    0 {vdd*(floor(debounce/2)-2*floor(debounce/4))}
Vdeb0    s_deb0    0 {vdd*(debounce-2*floor(debounce/2))}
Vtrim4   s_trim4   0 {vdd*(trim < 0 ? 1 : 0)}
Vtrim3   s_trim3   0 {vdd*(floor(abs(trim)/8)-2*floor(abs(trim)/16))}
Vtrim2   s_trim2   0 {vdd*(floor(abs(trim)/4)-2*floor(abs(trim)/8))}
Vtrim1   s_trim1   0 {vdd*(floor(abs(trim)/2)-2*floor(abs(trim)/4))}
Vtrim0   s_trim0   0 {vdd*(abs(trim)-2*floor(abs(trim)/2))}
Rtest    s_test    test    1k
Rtest_ch s_test_ch test_ch 1k
Rpor3    s_por3    por3    1k
Rpor2    s_por2    por2    1k
Rpor1    s_por1    por1    1k
Rpor0    s_por0    por0    1k
Rbor1    s_bor1    bor1    1k
Rbor0    s_bor0    bor0    1k
Rdeb4    s_deb4    deb4    1k
Rdeb3    s_deb3    deb3    1k
Rdeb2    s_deb2    deb2    1k
Rdeb1    s_deb1    deb1    1k
Rdeb0    s_deb0    deb0    1k
Rtrim4   s_trim4   trim4   1k
Rtrim3   s_trim3   trim3   1k
Rtrim2   s_trim2   trim2   1k
Rtrim1   s_trim1   trim1   1k
Rtrim0   s_trim0   trim0   1k
.ends strap_pins
