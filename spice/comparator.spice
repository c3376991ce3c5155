* ---------------------------------------------------------------------------
* comparator.spice    preamplifier, StrongARM latch and set-reset latch
* ---------------------------------------------------------------------------
.subckt comparator inp inn nbias strobe out vdd vss

* ---------------------------------------------------------------- preamplifier
* tail, two mirror units of the bias diode for 0.4 uA
XMtail1    tail     nbias    vss      vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail2    tail     nbias    vss      vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* 50 um2 each for 0.67 mV pair sigma, gm/ID 24 at 8 nA/um, 28 at ss_cold (nfet gm/ID table, L 2)
XMinp      pre_n    inp      tail     vss  sky130_fd_pr__nfet_01v8 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMinn      pre_p    inn      tail     vss  sky130_fd_pr__nfet_01v8 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58

* loads
* 3 MOhm for a gain of 13 and a 0.6 V drop, 1050 um2 each for 0.063 % mismatch
Xload_n    vdd      pre_n    vss      sky130_fd_pr__res_high_po_0p35 l=3010
Xload_p    vdd      pre_p    vss      sky130_fd_pr__res_high_po_0p35 l=3010

* wire loads, preamplifier to latch
Cwpre_p    pre_p    vss      2f
Cwpre_n    pre_n    vss      2f

* ---------------------------------------------------------------- StrongARM latch
* clocked tail
* W 2 for a decision within 4 ns at ss_cold
XMclock    sa_tail  strobe   vss      vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* 4 um2 each for 1.7 mV sigma, 0.13 mV after the preamplifier gain
XMlatch_p  drain_a  pre_p    sa_tail  vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlatch_n  drain_b  pre_n    sa_tail  vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled inverters
* L 0.5 keeps their mismatch small beside the input pair
XMcross_na latch_a  latch_b  drain_a  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcross_nb latch_b  latch_a  drain_b  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcross_pa latch_a  latch_b  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcross_pb latch_b  latch_a  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge
* minimum devices, the precharge phase lasts microseconds
XMreset_a  latch_a  strobe   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMreset_b  latch_b  strobe   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMreset_da drain_a  strobe   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMreset_db drain_b  strobe   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads, latch to set-reset latch
Cwlatch_a  latch_a  vss      1f
Cwlatch_b  latch_b  vss      1f

* ---------------------------------------------------------------- set-reset latch
* Each latch node drives an inverter that starts low in every cycle. A gate input
* whose Miller load follows the held state gave the latch a memory of its last
* decision, so the set-reset gates are kept one stage away.
Xinv_set   latch_a  vss  vss  vdd  vdd  set    sky130_fd_sc_hd__inv_1
Xinv_reset latch_b  vss  vss  vdd  vdd  reset  sky130_fd_sc_hd__inv_1

* latch_a falls when inp is above inn, which sets out
Xnor_q     reset  out_b  vss  vss  vdd  vdd  out    sky130_fd_sc_hd__nor2_1
Xnor_qb    set    out    vss  vss  vdd  vdd  out_b  sky130_fd_sc_hd__nor2_1
.ends comparator
