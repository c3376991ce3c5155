* ---------------------------------------------------------------------------
* divider.spice    cell divider of 2:3 with tap decoupling
* ---------------------------------------------------------------------------
.subckt divider vcell tap vss

* ---------------------------------------------------------------- resistor units
* Five equal units, two above the tap and three below, give 0.6 by ratio alone.
* w 0.69 um  unit mismatch 2.06 %/sqrt(0.69 x 1273) = 0.07 %, gain sigma 0.026 %
* l 1273 um  1845 squares at 325 Ohm/sq, 600 kOhm a unit, 3 MOhm in all
* 0.47 uA from a 1.4 V cell, tap source resistance 0.72 MOhm
XRT1 vcell top1  vss sky130_fd_pr__res_high_po_0p69 l=1273
XRT2 top1  tap   vss sky130_fd_pr__res_high_po_0p69 l=1273
XRB1 tap   bot1  vss sky130_fd_pr__res_high_po_0p69 l=1273
XRB2 bot1  bot2  vss sky130_fd_pr__res_high_po_0p69 l=1273
XRB3 bot2  vss   vss sky130_fd_pr__res_high_po_0p69 l=1273

* ---------------------------------------------------------------- tap decoupling
* 600 um2 of gate at 8.3 fF/um2 is 5 pF in inversion, about 1.3 pF in depletion
* at a 0.42 V tap, still four times the 1.1 pF sampling array
XMD1 vss tap vss vss sky130_fd_pr__nfet_01v8 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMD2 vss tap vss vss sky130_fd_pr__nfet_01v8 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMD3 vss tap vss vss sky130_fd_pr__nfet_01v8 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMD4 vss tap vss vss sky130_fd_pr__nfet_01v8 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* ---------------------------------------------------------------- wire loads
* tap wire to the mux, about 200 um of metal 2
Cw_tap tap vss 20f
.ends divider
