* ---------------------------------------------------------------------------
* comparator.spice    preamplifier, StrongARM latch and set-reset latch
* ---------------------------------------------------------------------------
.subckt comparator inp inn nbias strobe trim_p3 trim_p2 trim_p1 trim_p0
+ trim_n3 trim_n2 trim_n1 trim_n0 out vdd vss

* ---------------------------------------------------------------- preamplifier
* tail, two mirror units of the bias diode for 0.4 uA
XMtail1    tail     nbias    vss      vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail2    tail     nbias    vss      vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* 50 um2 each for 0.67 mV pair sigma, gm/ID 24 at 8 nA/um, 28 at ss_cold (nfet gm/ID table, L 2).
* Each side is two halves of a cross-coupled quad, with a dummy gate at each end.
XMinp_a    pre_n    inp      tail     vss  sky130_fd_pr__nfet_01v8 w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMinp_b    pre_n    inp      tail     vss  sky130_fd_pr__nfet_01v8 w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMinn_a    pre_p    inn      tail     vss  sky130_fd_pr__nfet_01v8 w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMinn_b    pre_p    inn      tail     vss  sky130_fd_pr__nfet_01v8 w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMpair_dummy1 vss   vss      vss      vss  sky130_fd_pr__nfet_01v8 w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMpair_dummy2 vss   vss      vss      vss  sky130_fd_pr__nfet_01v8 w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58

* loads and trim segments
* Each load is 100 fixed segments of 29.1 um, 2.8 MOhm for a gain of 13 and a 0.55 V
* drop, 1020 um2 of poly for 0.064 % mismatch. The trim unit is one more segment, and
* groups of 8, 4, 2 and 1 segments at the vdd end are each shorted by a pfet. The
* fixed 100 segments are ten units of 299.7 um, each as long as 10 segments with
* their heads, so the run takes a tenth of the simulation nodes. netgen merges a
* series run and compares its length within 1 %, and one unit too many is 10 %.
* pre_p side, inserted by trim_p
Xtrim_p3_1  vdd          group3_p_1   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p3_2  group3_p_1   group3_p_2   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p3_3  group3_p_2   group3_p_3   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p3_4  group3_p_3   group3_p_4   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p3_5  group3_p_4   group3_p_5   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p3_6  group3_p_5   group3_p_6   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p3_7  group3_p_6   group3_p_7   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p3_8  group3_p_7   group3_p     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p2_1  group3_p     group2_p_1   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p2_2  group2_p_1   group2_p_2   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p2_3  group2_p_2   group2_p_3   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p2_4  group2_p_3   group2_p     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p1_1  group2_p     group1_p_1   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p1_2  group1_p_1   group1_p     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p0_1  group1_p     group0_p     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p1    group0_p     load_p_1     vss  sky130_fd_pr__res_high_po_0p35 l=299.7
Xload_p2    load_p_1     load_p_2     vss  sky130_fd_pr__res_high_po_0p35 l=299.7
Xload_p3    load_p_2     load_p_3     vss  sky130_fd_pr__res_high_po_0p35 l=299.7
Xload_p4    load_p_3     load_p_4     vss  sky130_fd_pr__res_high_po_0p35 l=299.7
Xload_p5    load_p_4     load_p_5     vss  sky130_fd_pr__res_high_po_0p35 l=299.7
Xload_p6    load_p_5     load_p_6     vss  sky130_fd_pr__res_high_po_0p35 l=299.7
Xload_p7    load_p_6     load_p_7     vss  sky130_fd_pr__res_high_po_0p35 l=299.7
Xload_p8    load_p_7     load_p_8     vss  sky130_fd_pr__res_high_po_0p35 l=299.7
Xload_p9    load_p_8     load_p_9     vss  sky130_fd_pr__res_high_po_0p35 l=299.7
Xload_p10   load_p_9     pre_p        vss  sky130_fd_pr__res_high_po_0p35 l=299.7

* pre_n side, inserted by trim_n
Xtrim_n3_1  vdd          group3_n_1   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n3_2  group3_n_1   group3_n_2   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n3_3  group3_n_2   group3_n_3   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n3_4  group3_n_3   group3_n_4   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n3_5  group3_n_4   group3_n_5   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n3_6  group3_n_5   group3_n_6   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n3_7  group3_n_6   group3_n_7   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n3_8  group3_n_7   group3_n     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n2_1  group3_n     group2_n_1   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n2_2  group2_n_1   group2_n_2   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n2_3  group2_n_2   group2_n_3   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n2_4  group2_n_3   group2_n     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n1_1  group2_n     group1_n_1   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n1_2  group1_n_1   group1_n     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n0_1  group1_n     group0_n     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n1    group0_n     load_n_1     vss  sky130_fd_pr__res_high_po_0p35 l=299.7
Xload_n2    load_n_1     load_n_2     vss  sky130_fd_pr__res_high_po_0p35 l=299.7
Xload_n3    load_n_2     load_n_3     vss  sky130_fd_pr__res_high_po_0p35 l=299.7
Xload_n4    load_n_3     load_n_4     vss  sky130_fd_pr__res_high_po_0p35 l=299.7
Xload_n5    load_n_4     load_n_5     vss  sky130_fd_pr__res_high_po_0p35 l=299.7
Xload_n6    load_n_5     load_n_6     vss  sky130_fd_pr__res_high_po_0p35 l=299.7
Xload_n7    load_n_6     load_n_7     vss  sky130_fd_pr__res_high_po_0p35 l=299.7
Xload_n8    load_n_7     load_n_8     vss  sky130_fd_pr__res_high_po_0p35 l=299.7
Xload_n9    load_n_8     load_n_9     vss  sky130_fd_pr__res_high_po_0p35 l=299.7
Xload_n10   load_n_9     pre_n        vss  sky130_fd_pr__res_high_po_0p35 l=299.7

* array end dummies
Xload_dummy1 vss         vss          vss  sky130_fd_pr__res_high_po_0p35 l=299.7
Xload_dummy2 vss         vss          vss  sky130_fd_pr__res_high_po_0p35 l=299.7

* pre-node capacitors
* The latch's reset edge kicks the pre nodes through its input gates. 140 fF at the
* low capacitance corner holds the kick to about 0.2 V above vdd at ff_hot. A MIM
* unit, because an nfet gate would see over 2 V across its oxide at the kick's peak.
* Top plate on the pre node, bottom plate on vss.
XCpre_p    pre_p    vss  sky130_fd_pr__cap_mim_m3_1 w=8.85 l=8.85
XCpre_n    pre_n    vss  sky130_fd_pr__cap_mim_m3_1 w=8.85 l=8.85

* ---------------------------------------------------------------- offset trim
* A high gate turns its pfet off and inserts its group. Inserting on the pre_p side
* lowers pre_p as a higher inn would, so the trip moves to a lower v(inn) - v(inp)
* and a positive code moves every code transition up.
* W 6 leaves 0.021 unit across a shorted group at ss_cold and 1.62 V, within the
* 0.03 that keeps the carry from code 7 to 8 near one step
* pre_p side
XMtrim_p3   group3_p     trim_p3      vdd          vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtrim_p2   group2_p     trim_p2      group3_p     vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtrim_p1   group1_p     trim_p1      group2_p     vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtrim_p0   group0_p     trim_p0      group1_p     vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* pre_n side
XMtrim_n3   group3_n     trim_n3      vdd          vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtrim_n2   group2_n     trim_n2      group3_n     vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtrim_n1   group1_n     trim_n1      group2_n     vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtrim_n0   group0_n     trim_n0      group1_n     vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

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
