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
* 6.1 MOhm in three units for 0.2 uA at tt, (1.8 V - 0.58 V)/6.1 MOhm
Xref1    ref_top   ref_mid1  vss  sky130_fd_pr__res_high_po_0p35 l=2040
Xref2    ref_mid1  ref_mid2  vss  sky130_fd_pr__res_high_po_0p35 l=2040
Xref3    ref_mid2  nbias     vss  sky130_fd_pr__res_high_po_0p35 l=2040
* mirror unit, W/L 0.5 for moderate inversion at 0.2 uA, L 4 for output resistance,
* gm/ID 20 and VGS 0.58 V at 0.1 uA/um (nfet gm/ID table, L 4)
XMdiode  nbias     nbias     vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* off clamp
* small device, its leakage is negligible beside 0.2 uA
XMclamp  nbias     enable_b  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bias
