controller smoke run through d_cosim with a stand-in comparator
* ---------------------------------------------------------------------------
* cosim_smoke.sp    controller alone, three conversions, stand-in comparator
* ---------------------------------------------------------------------------
.param vdd  = 1.8
.param vref = 0.9
.include controller.inc

* ---------------------------------------------------------------------------
* Supply, clock and reset
* ---------------------------------------------------------------------------
Vsupply    vdd        0  {vdd}
Vclock     clk_source 0  pulse(0 {vdd} 33.333u 20n 20n 33.313u 66.667u)
Rclock     clk_source clk    1k
Vreset     rst_source 0  pwl(0 0 110u 0 110.02u {vdd})
Rreset     rst_source rst_n  1k

* ---------------------------------------------------------------------------
* Straps
* ---------------------------------------------------------------------------
* Normal mode, POR 800 mV, BOR 910 mV, N = 1
Vhigh      strap_high 0  {vdd}
Rtest      0          test     1k
Rtest_ch   0          test_ch  1k
Rpor3      0          por3     1k
Rpor2      strap_high por2     1k
Rpor1      0          por1     1k
Rpor0      strap_high por0     1k
Rbor1      0          bor1     1k
Rbor0      strap_high bor0     1k
Rdeb4      0          deb4     1k
Rdeb3      0          deb3     1k
Rdeb2      0          deb2     1k
Rdeb1      0          deb1     1k
Rdeb0      0          deb0     1k

* Trim word 22 (minus 6), which the stand-in comparator ignores
Rtrim4     strap_high trim4    1k
Rtrim3     0          trim3    1k
Rtrim2     strap_high trim2    1k
Rtrim1     strap_high trim1    1k
Rtrim0     0          trim0    1k

* ---------------------------------------------------------------------------
* Stand-in comparator
* ---------------------------------------------------------------------------
* Fixed inputs at the DAC scale give cell code 142 and potentiometer code 85.
* The behavioural source compares the channel on mux_sel with the DAC code
* and is used only in this deck.
Vcell_tap  cell_tap   0  0.5
Vpot       pot        0  0.3
Bcompare   cmp_source 0  v = {vdd} * 0.5 * (1 + tanh(2e4 * (
+    (v(mux_sel) > {vdd/2} ? v(pot) : v(cell_tap))
+  - {vref} / 256 / {vdd} * (128 * v(d7) + 64 * v(d6) + 32 * v(d5) + 16 * v(d4)
+                           + 8 * v(d3) + 4 * v(d2) + 2 * v(d1) + v(d0)) + 1u)))
Rcompare   cmp_source cmp    1k

* ---------------------------------------------------------------------------
* Controller
* ---------------------------------------------------------------------------
Xcontroller clk rst_n test test_ch por3 por2 por1 por0 bor1 bor0 deb4 deb3 deb2 deb1 deb0
+  trim4 trim3 trim2 trim1 trim0 cmp
+  sample sample_top cmp_en strobe d7 d6 d5 d4 d3 d2 d1 d0 mux_sel soft_rst_n cnt_en eoc vc_bat_mux
+  o7 o6 o5 o4 o3 o2 o1 o0 data_en trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 vdd 0  controller

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------
.control
save clk rst_n sample sample_top cmp_en strobe cmp d7 d6 d5 d4 d3 d2 d1 d0
+    mux_sel soft_rst_n cnt_en eoc vc_bat_mux o7 o6 o5 o4 o3 o2 o1 o0 data_en
+    trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
tran 0.5u 3m

* Codes read as numbers. The word operators stand in for < and >, which the
* control language takes as redirection.
let half = 0.9
let dac_code = 128 * (v(d7) gt half) + 64 * (v(d6) gt half) + 32 * (v(d5) gt half)
+            + 16 * (v(d4) gt half) + 8 * (v(d3) gt half) + 4 * (v(d2) gt half)
+            + 2 * (v(d1) gt half) + (v(d0) gt half)
let out_code = 128 * (v(o7) gt half) + 64 * (v(o6) gt half) + 32 * (v(o5) gt half)
+            + 16 * (v(o4) gt half) + 8 * (v(o3) gt half) + 4 * (v(o2) gt half)
+            + 2 * (v(o1) gt half) + (v(o0) gt half)
let trim_code = 16 * (v(trim_q4) gt half) + 8 * (v(trim_q3) gt half) + 4 * (v(trim_q2) gt half)
+             + 2 * (v(trim_q1) gt half) + (v(trim_q0) gt half)

* End of each conversion
meas tran eoc1_rise when v(eoc)=0.9 rise=1
meas tran eoc2_rise when v(eoc)=0.9 rise=2
meas tran eoc3_rise when v(eoc)=0.9 rise=3
meas tran eoc1_fall when v(eoc)=0.9 fall=1
meas tran strobe8_rise when v(strobe)=0.9 rise=8
meas tran strobe9_rise when v(strobe)=0.9 rise=9
meas tran data_en_rise when v(data_en)=0.9 rise=1
let period_cycles = (eoc2_rise - eoc1_rise) / 66.667u
let eoc_cycles = (eoc1_fall - eoc1_rise) / 66.667u
let strobes_first = 8 * (strobe8_rise lt eoc1_rise) * (strobe9_rise gt eoc1_rise)
let data_en_cycles = (data_en_rise - eoc2_rise) / 66.667u

* Codes, channels and out in the middle of each end-of-conversion cycle
let t1 = eoc1_rise + 30u
let t2 = eoc2_rise + 30u
let t3 = eoc3_rise + 30u
meas tran cell_code_first find dac_code at=$&t1
meas tran pot_code find dac_code at=$&t2
meas tran cell_code_second find dac_code at=$&t3
meas tran channel_volts_first find v(vc_bat_mux) at=$&t1
meas tran channel_volts_second find v(vc_bat_mux) at=$&t2
meas tran mux_volts_first find v(mux_sel) at=$&t1
meas tran mux_volts_second find v(mux_sel) at=$&t2
meas tran out_after_first find out_code at=$&t1
meas tran out_after_second find out_code at=$&t2
meas tran out_after_third find out_code at=$&t3
let t0 = eoc1_rise - 100u
meas tran trim_before_first find trim_code at=$&t0
meas tran trim_after_first find trim_code at=$&t1

* Figures
let channel_first = channel_volts_first gt half
let channel_second = channel_volts_second gt half
let mux_after_first = mux_volts_first gt half
let mux_after_second = mux_volts_second gt half
echo "cell_code_first = $&cell_code_first"
echo "pot_code = $&pot_code"
echo "cell_code_second = $&cell_code_second"
echo "period_cycles = $&period_cycles"
echo "eoc_cycles = $&eoc_cycles"
echo "strobes_first = $&strobes_first"
echo "channel_first = $&channel_first"
echo "channel_second = $&channel_second"
echo "mux_after_first = $&mux_after_first"
echo "mux_after_second = $&mux_after_second"
echo "out_after_first = $&out_after_first"
echo "out_after_second = $&out_after_second"
echo "out_after_third = $&out_after_third"
echo "data_en_cycles = $&data_en_cycles"
echo "trim_before_first = $&trim_before_first"
echo "trim_after_first = $&trim_after_first"

* Expected values, in one expression, so a missing figure leaves the count
* unset and the make target fails
let failures = (cell_code_first ne 142) + (pot_code ne 85) + (cell_code_second ne 142)
+   + (abs(period_cycles - 12) gt 0.01) + (abs(eoc_cycles - 1) gt 0.01) + (strobes_first ne 8)
+   + (channel_first ne 0) + (channel_second ne 1) + (mux_after_first ne 1) + (mux_after_second ne 0)
+   + (out_after_first ne 0) + (out_after_second ne 85) + (out_after_third ne 85)
+   + (abs(data_en_cycles - 7) gt 0.01) + (trim_before_first ne 0) + (trim_after_first ne 22)
echo "smoke_failures = $&failures"
.endc
.end
