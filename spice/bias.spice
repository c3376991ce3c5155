* ---------------------------------------------------------------------------
* bias.spice    gated reference current for the comparator preamplifier
* ---------------------------------------------------------------------------
.subckt bias cmp_en nbias vdd vss

* enable inverter
Xinv     cmp_en  vss       vss  vdd  vdd  enable_b  sky130_fd_sc_hd__inv_1

* reference branch
* The reference is set by the same high-resistance poly as the preamplifier loads,
* so the load drop and the gain follow the corners together.
* 2 mV drop at 0.2 uA with full gate drive
XMswitch ref_top   enable_b  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5.7 MOhm for 0.2 uA at tt, (1.8 V - 0.58 V)/5.7 MOhm, in 21 units of 290.6 um
* that stand beside the comparator loads, in their orientation
Xref1    ref_top   ref_1     vss  sky130_fd_pr__res_high_po_0p35 l=290.6
Xref2    ref_1     ref_2     vss  sky130_fd_pr__res_high_po_0p35 l=290.6
Xref3    ref_2     ref_3     vss  sky130_fd_pr__res_high_po_0p35 l=290.6
Xref4    ref_3     ref_4     vss  sky130_fd_pr__res_high_po_0p35 l=290.6
Xref5    ref_4     ref_5     vss  sky130_fd_pr__res_high_po_0p35 l=290.6
Xref6    ref_5     ref_6     vss  sky130_fd_pr__res_high_po_0p35 l=290.6
Xref7    ref_6     ref_7     vss  sky130_fd_pr__res_high_po_0p35 l=290.6
Xref8    ref_7     ref_8     vss  sky130_fd_pr__res_high_po_0p35 l=290.6
Xref9    ref_8     ref_9     vss  sky130_fd_pr__res_high_po_0p35 l=290.6
Xref10   ref_9     ref_10    vss  sky130_fd_pr__res_high_po_0p35 l=290.6
Xref11   ref_10    ref_11    vss  sky130_fd_pr__res_high_po_0p35 l=290.6
Xref12   ref_11    ref_12    vss  sky130_fd_pr__res_high_po_0p35 l=290.6
Xref13   ref_12    ref_13    vss  sky130_fd_pr__res_high_po_0p35 l=290.6
Xref14   ref_13    ref_14    vss  sky130_fd_pr__res_high_po_0p35 l=290.6
Xref15   ref_14    ref_15    vss  sky130_fd_pr__res_high_po_0p35 l=290.6
Xref16   ref_15    ref_16    vss  sky130_fd_pr__res_high_po_0p35 l=290.6
Xref17   ref_16    ref_17    vss  sky130_fd_pr__res_high_po_0p35 l=290.6
Xref18   ref_17    ref_18    vss  sky130_fd_pr__res_high_po_0p35 l=290.6
Xref19   ref_18    ref_19    vss  sky130_fd_pr__res_high_po_0p35 l=290.6
Xref20   ref_19    ref_20    vss  sky130_fd_pr__res_high_po_0p35 l=290.6
Xref21   ref_20    nbias     vss  sky130_fd_pr__res_high_po_0p35 l=290.6
* mirror unit, W/L 0.5 for moderate inversion at 0.2 uA, L 4 for output resistance,
* gm/ID 20 and VGS 0.58 V at 0.1 uA/um (nfet gm/ID table, L 4)
XMdiode  nbias     nbias     vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* off clamp
* small device, its leakage is negligible beside 0.2 uA
XMclamp  nbias     enable_b  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bias
