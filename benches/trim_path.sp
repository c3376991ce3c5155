trim_path: trim pins through the co-simulated controller and the decode, all 32 words in test mode
* ---------------------------------------------------------------------------
* trim_path.sp    trim pins through the co-simulation and the decode
* ---------------------------------------------------------------------------
.include $ROOT/benches/controller.inc

.param tclk   = {1/15k}
.param tstart = {4.5*tclk}
.param tconv  = {12*tclk}
.param tmove  = {tstart + 6*tclk}
.csparam vdd_level = {vdd}
.csparam tclk      = {tclk}
.csparam tstart    = {tstart}
.csparam tconv     = {tconv}

* ---------------------------------------------------------------- supply, clock and reset
Vdd      vdd    0      {vdd}
Vclk_src clk_s  0      pulse(0 {vdd} {tclk/2} 20n 20n {tclk/2-20n} {tclk})
Rclk     clk_s  clk    1k

* Released between clock edges, so cycle 0 of the first conversion starts on
* the third rising edge after it, at tstart (300 us).
Vrst_src rst_s  0      pwl(0 0 110u 0 {110u+20n} {vdd})
Rrst     rst_s  rst_n  1k

* ---------------------------------------------------------------- straps
* Test mode on the cell, so every code reaches out and data_en pulses in
* every conversion. POR 800 mV, BOR 910 mV, N = 2.
Vhigh    high   0      {vdd}
Rtest    high   test     1k
Rtest_ch 0      test_ch  1k
Rpor3    0      por3     1k
Rpor2    high   por2     1k
Rpor1    0      por1     1k
Rpor0    high   por0     1k
Rbor1    0      bor1     1k
Rbor0    high   bor0     1k
Rdeb4    0      deb4     1k
Rdeb3    0      deb3     1k
Rdeb2    0      deb2     1k
Rdeb1    0      deb1     1k
Rdeb0    high   deb0     1k

* ---------------------------------------------------------------- trim pins, a binary count
* The count steps at cycle 6 of each conversion, so the EOC of conversion k
* loads the word k + 1 (modulo 32) and the last EOC loads 0 again.
Vtrim0_src trim0_s 0 pulse(0 {vdd} {tmove}           20n 20n {tconv-20n}    {2*tconv})
Vtrim1_src trim1_s 0 pulse(0 {vdd} {tmove+tconv}     20n 20n {2*tconv-20n}  {4*tconv})
Vtrim2_src trim2_s 0 pulse(0 {vdd} {tmove+3*tconv}   20n 20n {4*tconv-20n}  {8*tconv})
Vtrim3_src trim3_s 0 pulse(0 {vdd} {tmove+7*tconv}   20n 20n {8*tconv-20n}  {16*tconv})
Vtrim4_src trim4_s 0 pulse(0 {vdd} {tmove+15*tconv}  20n 20n {16*tconv-20n} {32*tconv})
Rtrim0     trim0_s trim0 1k
Rtrim1     trim1_s trim1 1k
Rtrim2     trim2_s trim2 1k
Rtrim3     trim3_s trim3 1k
Rtrim4     trim4_s trim4 1k

* ---------------------------------------------------------------- comparator output
* High for one cycle in two, changing on falling edges, so each bit is
* decided on a settled level and every conversion gives code 170 (1010 1010).
Vcmp_src cmp_s  0      pulse(0 {vdd} {2*tclk} 20n 20n {tclk-20n} {2*tclk})
Rcmp     cmp_s  cmp    1k

* ---------------------------------------------------------------- controller and decode
Xcontroller clk rst_n test test_ch por3 por2 por1 por0 bor1 bor0 deb4 deb3 deb2 deb1 deb0
+  trim4 trim3 trim2 trim1 trim0 cmp
+  sample sample_top cmp_en strobe d7 d6 d5 d4 d3 d2 d1 d0 mux_sel soft_rst_n cnt_en eoc vc_bat_mux
+  o7 o6 o5 o4 o3 o2 o1 o0 data_en trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 vdd 0  controller

Xdecode trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+  trim_p3 trim_p2 trim_p1 trim_p0 trim_n3 trim_n2 trim_n1 trim_n0 vdd 0  trim_decode

* ---------------------------------------------------------------- checks
.control
save sample sample_top cmp_en strobe eoc data_en o7 o6 o5 o4 o3 o2 o1 o0
+    trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+    trim_p3 trim_p2 trim_p1 trim_p0 trim_n3 trim_n2 trim_n1 trim_n0
tran 0.5u 25.9m
linearize

let half = vdd_level / 2
let step = time[1] - time[0]
let last = length(time) - 1

* Rising edges on the grid. Entry j is 1 where the signal crosses between
* points j and j + 1.
let sample_up     = (v(sample)[1,last] gt half) * (v(sample)[0,last-1] le half)
let sample_top_up = (v(sample_top)[1,last] gt half) * (v(sample_top)[0,last-1] le half)
let cmp_en_up     = (v(cmp_en)[1,last] gt half) * (v(cmp_en)[0,last-1] le half)
let strobe_up     = (v(strobe)[1,last] gt half) * (v(strobe)[0,last-1] le half)
let eoc_up        = (v(eoc)[1,last] gt half) * (v(eoc)[0,last-1] le half)
let data_en_up    = (v(data_en)[1,last] gt half) * (v(data_en)[0,last-1] le half)

* Words read as numbers. The word operators stand in for < and >, which the
* control language takes as redirection.
let trim_q_word = 16 * (v(trim_q4) gt half) + 8 * (v(trim_q3) gt half) + 4 * (v(trim_q2) gt half)
+               + 2 * (v(trim_q1) gt half) + (v(trim_q0) gt half)
let out_code = 128 * (v(o7) gt half) + 64 * (v(o6) gt half) + 32 * (v(o5) gt half)
+            + 16 * (v(o4) gt half) + 8 * (v(o3) gt half) + 4 * (v(o2) gt half)
+            + 2 * (v(o1) gt half) + (v(o0) gt half)

* Conversion k runs from tstart + k tconv, and its window starts half a
* cycle early. Readings start at -1 and the tallies of wrong gates and
* pulses at their worst, so a line that fails to evaluate counts as errors
* instead of keeping the values of the conversion before.
let errors = 0
let checked = 0
let k = 0
while k lt 32
  let word = k + 1 - 32 * floor((k + 1) / 32)
  let sign = floor(word / 16)
  let magnitude = word - 16 * sign
  let q_before = -1
  let q_after = -1
  let code = -1
  let gates_wrong = 8
  let pulses_wrong = 6

  * Register on each side of the EOC, 20 us away from its edge
  let eoc_time = tstart + 11 * tclk + k * tconv
  let before = floor((eoc_time - 20u) / step + 0.5)
  let after = floor((eoc_time + 20u) / step + 0.5)
  let q_before = trim_q_word[before]
  let q_after = trim_q_word[after]
  let code = out_code[after]

  * Decoded gates, p for a positive word and n for a negative one
  let m3 = floor(magnitude / 8)
  let m2 = floor(magnitude / 4) - 2 * floor(magnitude / 8)
  let m1 = floor(magnitude / 2) - 2 * floor(magnitude / 4)
  let m0 = magnitude - 2 * floor(magnitude / 2)
  let gates_wrong = ((v(trim_p3)[after] gt half) ne (1 - sign) * m3) + ((v(trim_p2)[after] gt half) ne (1 - sign) * m2)
  +               + ((v(trim_p1)[after] gt half) ne (1 - sign) * m1) + ((v(trim_p0)[after] gt half) ne (1 - sign) * m0)
  +               + ((v(trim_n3)[after] gt half) ne sign * m3) + ((v(trim_n2)[after] gt half) ne sign * m2)
  +               + ((v(trim_n1)[after] gt half) ne sign * m1) + ((v(trim_n0)[after] gt half) ne sign * m0)

  * Pulses in the window. data_en follows the code of the EOC before, and
  * the first EOC only loads the straps, so it starts in conversion 2.
  let low = floor((tstart + k * tconv - tclk / 2) / step + 0.5)
  let high = floor((tstart + (k + 1) * tconv - tclk / 2) / step + 0.5) - 1
  let span = high - low + 1
  let samples = floor(mean(sample_up[low,high]) * span + 0.5)
  let top_samples = floor(mean(sample_top_up[low,high]) * span + 0.5)
  let enables = floor(mean(cmp_en_up[low,high]) * span + 0.5)
  let strobes = floor(mean(strobe_up[low,high]) * span + 0.5)
  let eocs = floor(mean(eoc_up[low,high]) * span + 0.5)
  let data_enables = floor(mean(data_en_up[low,high]) * span + 0.5)
  let pulses_wrong = (samples ne 1) + (top_samples ne 1) + (enables ne 1) + (strobes ne 8) + (eocs ne 1)
  +                + (data_enables ne (k gt 1))

  let errors = errors + (q_before ne k) + (q_after ne word) + gates_wrong + pulses_wrong
  +          + (code ne 170 * (k gt 0))
  let checked = checked + 1

  if q_before ne k
    echo "conversion $&k: trim_q $&q_before before its EOC, expected $&k"
  end
  if q_after ne word
    echo "conversion $&k: trim_q $&q_after after its EOC, expected $&word"
  end
  if gates_wrong gt 0
    echo "conversion $&k: $&gates_wrong decoded gates wrong for word $&word"
  end
  if pulses_wrong gt 0
    echo "conversion $&k: pulses sample $&samples, sample_top $&top_samples, cmp_en $&enables, strobe $&strobes, eoc $&eocs, data_en $&data_enables"
  end
  if code ne 170 * (k gt 0)
    echo "conversion $&k: out $&code"
  end
  let k = k + 1
end

* A loop cut short leaves the figure out, so the row fails.
echo "conversions = $&checked"
if checked eq 32
  echo "errors = $&errors"
else
  echo "trim_path: only $&checked of 32 conversions were checked"
end
.endc
.end
