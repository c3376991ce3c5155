Comparator strobe kick on the pre nodes, trim switches and top node
* ---------------------------------------------------------------------------
* strobe_kick.sp    strobe kick on the pre nodes and a floating top node
* ---------------------------------------------------------------------------

* Gear integration with tight tolerances, as in cmp_offset
.option method=gear reltol=1e-4 trtol=1

.param vdiff     = 0
.param pin_sign  = 0
.param pin_level = 0

* ---------------------------------------------------------------- supplies and inputs
Vdd   vdd   0    {vdd}
Vcm   cm    0    {vcm}
Rcm   cm    inp  100
* inn sits on a 1.1 pF node, as the DAC top node, fed through 10 MOhm until
* 4.5 us and floating from then on, as the top node is during a conversion
Vinn  dac   0    {vcm + vdiff}
Vfeed feed  0    pwl(0 1 4.5u 1 4.51u 0)
Sfeed dac   inn  feed 0 feed_switch
.model feed_switch sw vt=0.5 vh=0 ron=10meg roff=1e18
Cinn  inn   0    1.1p

* ---------------------------------------------------------------- trim pins
* codes 0, +15 and -15 only, so the four magnitude pins share one source
Vsign    sign_src   0      {pin_sign*vdd}
Rsign    sign_src   trim4  1k
Vlevel   level_src  0      {pin_level*vdd}
Rtrim3   level_src  trim3  1k
Rtrim2   level_src  trim2  1k
Rtrim1   level_src  trim1  1k
Rtrim0   level_src  trim0  1k

* ---------------------------------------------------------------- logic drive
Ven      en_src  0       {vdd}
Ren      en_src  en_in   1k
Xbuf_en  en_in   0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
Vstrobe  st_src  0       pulse(0 {vdd} 1u 20n 20n 1.98u 4u)
Rstrobe  st_src  st_in   1k
Xbuf_st  st_in   0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- device under test
Xbias    cmp_en nbias vdd 0 bias
Xdecode  trim4 trim3 trim2 trim1 trim0
+        trim_p3 trim_p2 trim_p1 trim_p0 trim_n3 trim_n2 trim_n1 trim_n0 vdd 0 trim_decode
Xcmp     inp inn nbias strobe trim_p3 trim_p2 trim_p1 trim_p0
+        trim_n3 trim_n2 trim_n1 trim_n0 out vdd 0 comparator
Xload    out 0 0 vdd vdd out_buf sky130_fd_sc_hd__buf_2

.control
set noaskquit

* ---------------------------------------------------------------- saved signals
save v(vdd) v(inn) v(xcmp.pre_p) v(xcmp.pre_n) v(xcmp.tail) v(xcmp.sa_tail) v(xcmp.drain_a) v(xcmp.drain_b)
save v(xcmp.group3_p) v(xcmp.group2_p) v(xcmp.group1_p) v(xcmp.group0_p)
save v(xcmp.group3_n) v(xcmp.group2_n) v(xcmp.group1_n) v(xcmp.group0_n)
save @m.xcmp.xmtrim_p3.msky130_fd_pr__pfet_01v8[ibd] @m.xcmp.xmtrim_p3.msky130_fd_pr__pfet_01v8[ibs]
save @m.xcmp.xmtrim_p2.msky130_fd_pr__pfet_01v8[ibd] @m.xcmp.xmtrim_p2.msky130_fd_pr__pfet_01v8[ibs]
save @m.xcmp.xmtrim_p1.msky130_fd_pr__pfet_01v8[ibd] @m.xcmp.xmtrim_p1.msky130_fd_pr__pfet_01v8[ibs]
save @m.xcmp.xmtrim_p0.msky130_fd_pr__pfet_01v8[ibd] @m.xcmp.xmtrim_p0.msky130_fd_pr__pfet_01v8[ibs]
save @m.xcmp.xmtrim_n3.msky130_fd_pr__pfet_01v8[ibd] @m.xcmp.xmtrim_n3.msky130_fd_pr__pfet_01v8[ibs]
save @m.xcmp.xmtrim_n2.msky130_fd_pr__pfet_01v8[ibd] @m.xcmp.xmtrim_n2.msky130_fd_pr__pfet_01v8[ibs]
save @m.xcmp.xmtrim_n1.msky130_fd_pr__pfet_01v8[ibd] @m.xcmp.xmtrim_n1.msky130_fd_pr__pfet_01v8[ibs]
save @m.xcmp.xmtrim_n0.msky130_fd_pr__pfet_01v8[ibd] @m.xcmp.xmtrim_n0.msky130_fd_pr__pfet_01v8[ibs]

* ---------------------------------------------------------------- worst cases
let pre_p_peak   = -1
let pre_n_peak   = -1
let switch_peak  = -1
let current_peak = -1
let charge_peak  = -1
let top_peak     = 0
let pair_peak    = 0
let oxide_peak   = 0
let top_residual = 0
let lsb_top      = 0.9/256

* ---------------------------------------------------------------- runs
* The second strobe is read, rising at 5 us and falling at 7 us. The residual on
* the floating inn is taken at 8.9 us, just before the next strobe rises, so it
* is the charge that one whole strobe cycle leaves on the top node.
foreach code 0 15 -15
  let sign  = 0
  let level = 0
  if $code > 0
    let level = 1
  end
  if $code < 0
    let sign  = 1
    let level = 1
  end
  alterparam pin_sign  = $&sign
  alterparam pin_level = $&level

  * 10 mV keeps the preamplifier near balance; 300 mV drives all of its current
  * into one load, as the first bits of a conversion do, and leaves the other
  * pre node held by its load alone
  foreach input -300m -10m 0 10m 300m
    alterparam vdiff = $input
    reset
    tran 1n 9u

    let supply = v(vdd)
    let pre_p  = vecmax(v(xcmp.pre_p) - supply)
    let pre_n  = vecmax(v(xcmp.pre_n) - supply)
    let switch = vecmax(v(xcmp.group3_p) - supply)
    let switch = max(switch, vecmax(v(xcmp.group2_p) - supply))
    let switch = max(switch, vecmax(v(xcmp.group1_p) - supply))
    let switch = max(switch, vecmax(v(xcmp.group0_p) - supply))
    let switch = max(switch, vecmax(v(xcmp.group3_n) - supply))
    let switch = max(switch, vecmax(v(xcmp.group2_n) - supply))
    let switch = max(switch, vecmax(v(xcmp.group1_n) - supply))
    let switch = max(switch, vecmax(v(xcmp.group0_n) - supply))

    * input pair drain to source, and the latch input gates to their channel ends
    let pair  = max(vecmax(v(xcmp.pre_p) - v(xcmp.tail)), vecmax(v(xcmp.pre_n) - v(xcmp.tail)))
    let oxide = max(vecmax(abs(v(xcmp.pre_p) - v(xcmp.drain_a))), vecmax(abs(v(xcmp.pre_n) - v(xcmp.drain_b))))
    let oxide = max(oxide, vecmax(abs(v(xcmp.pre_p) - v(xcmp.sa_tail))))
    let oxide = max(oxide, vecmax(abs(v(xcmp.pre_n) - v(xcmp.sa_tail))))

    * largest forward junction current of the trim pfets, and the charge that
    * junction passes over one strobe period
    let cycle   = (time ge 5u)*(time lt 9u)
    let current = -1
    let charge  = -1
    foreach device p3 p2 p1 p0 n3 n2 n1 n0
      foreach side ibd ibs
        let junction = @m.xcmp.xmtrim_{$device}.msky130_fd_pr__pfet_01v8[{$side}]
        let current  = max(current, vecmax(junction))
        let through  = integ(junction*cycle)
        let charge   = max(charge, through[length(through) - 1])
      end
    end

    * top node, from just before the second strobe
    let points     = length(time)
    let base_index = points - floor(0.5 + points*mean(time ge 4.99u))
    let late_index = points - floor(0.5 + points*mean(time ge 8.9u))
    let top_base   = v(inn)[base_index]
    let window     = (time ge 5u)*(time lt 8.9u)
    let top_move   = vecmax(abs(v(inn) - top_base)*window)
    let top_left   = v(inn)[late_index] - top_base

    echo "code $code, input $input: pre_p $&pre_p V pre_n $&pre_n V pair vds $&pair V latch gate $&oxide V switch node $&switch V junction $&current A $&charge C top peak $&top_move V residual $&top_left V"

    let pre_p_peak   = max(pre_p_peak, pre_p)
    let pre_n_peak   = max(pre_n_peak, pre_n)
    let switch_peak  = max(switch_peak, switch)
    let current_peak = max(current_peak, current)
    let charge_peak  = max(charge_peak, charge)
    let top_peak     = max(top_peak, top_move)
    let pair_peak    = max(pair_peak, pair)
    let oxide_peak   = max(oxide_peak, oxide)
    if abs(top_left) > abs(top_residual)
      let top_residual = top_left
    end
    destroy all
  end
end

* ---------------------------------------------------------------- figures
let pre_p_mv         = 1000*pre_p_peak
let pre_n_mv         = 1000*pre_n_peak
let switch_mv        = 1000*switch_peak
let junction_pa      = 1e12*current_peak
let junction_fc      = 1e15*charge_peak
let top_peak_mv      = 1000*top_peak
let top_peak_lsb     = top_peak/lsb_top
let top_residual_mv  = 1000*top_residual
let top_residual_lsb = top_residual/lsb_top
echo "pre_p_above_vdd_mv = $&pre_p_mv"
echo "pre_n_above_vdd_mv = $&pre_n_mv"
echo "pair_vds_peak_v = $&pair_peak"
echo "latch_gate_peak_v = $&oxide_peak"
echo "switch_node_above_vdd_mv = $&switch_mv"
echo "junction_forward_pa = $&junction_pa"
echo "junction_charge_fc = $&junction_fc"
echo "top_kick_peak_mv = $&top_peak_mv"
echo "top_kick_peak_lsb = $&top_peak_lsb"
echo "top_kick_residual_mv = $&top_residual_mv"
echo "top_kick_residual_lsb = $&top_residual_lsb"
quit 0
.endc
.end
