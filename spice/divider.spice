* ---------------------------------------------------------------------------
* divider.spice    cell divider of 2:3 with tap decoupling
* ---------------------------------------------------------------------------
.subckt divider vcell tap vss

* ---------------------------------------------------------------- resistor segments
* Five equal units, two above the tap and three below, give 0.6 by ratio alone.
* w 0.69 um     unit mismatch 2.06 %/sqrt(0.69 x 1273) = 0.07 %, gain sigma 0.026 %
* l 1273 um     1845 squares at 325 Ohm/sq, 600 kOhm a unit, 3 MOhm in all,
*               0.47 uA from a 1.4 V cell, tap source resistance 0.72 MOhm
* l 318.25 um   a quarter unit, so that the row stands near the comparator's height
* A unit drawn in four segments carries three more heads, about 1.2 kOhm on its
* 600 kOhm. Every unit carries the same, so the ratio holds.
* Each instance is named after its column in the drawn row (0 at the left), in
* chain order. One segment too many is 12.5 % of the run above the tap and 8.3 %
* of the run below, far outside the 1 % to which netgen compares a merged run.

* vcell to tap
Xcolumn09  vcell   above1  vss  sky130_fd_pr__res_high_po_0p69 l=318.25
Xcolumn07  above1  above2  vss  sky130_fd_pr__res_high_po_0p69 l=318.25
Xcolumn04  above2  above3  vss  sky130_fd_pr__res_high_po_0p69 l=318.25
Xcolumn02  above3  above4  vss  sky130_fd_pr__res_high_po_0p69 l=318.25
Xcolumn19  above4  above5  vss  sky130_fd_pr__res_high_po_0p69 l=318.25
Xcolumn17  above5  above6  vss  sky130_fd_pr__res_high_po_0p69 l=318.25
Xcolumn14  above6  above7  vss  sky130_fd_pr__res_high_po_0p69 l=318.25
Xcolumn12  above7  tap     vss  sky130_fd_pr__res_high_po_0p69 l=318.25
* tap to vss
Xcolumn11  tap     below1  vss  sky130_fd_pr__res_high_po_0p69 l=318.25
Xcolumn13  below1  below2  vss  sky130_fd_pr__res_high_po_0p69 l=318.25
Xcolumn15  below2  below3  vss  sky130_fd_pr__res_high_po_0p69 l=318.25
Xcolumn16  below3  below4  vss  sky130_fd_pr__res_high_po_0p69 l=318.25
Xcolumn18  below4  below5  vss  sky130_fd_pr__res_high_po_0p69 l=318.25
Xcolumn20  below5  below6  vss  sky130_fd_pr__res_high_po_0p69 l=318.25
Xcolumn01  below6  below7  vss  sky130_fd_pr__res_high_po_0p69 l=318.25
Xcolumn03  below7  below8  vss  sky130_fd_pr__res_high_po_0p69 l=318.25
Xcolumn05  below8  below9  vss  sky130_fd_pr__res_high_po_0p69 l=318.25
Xcolumn06  below9  below10 vss  sky130_fd_pr__res_high_po_0p69 l=318.25
Xcolumn08  below10 below11 vss  sky130_fd_pr__res_high_po_0p69 l=318.25
Xcolumn10  below11 vss     vss  sky130_fd_pr__res_high_po_0p69 l=318.25
* end dummies, segments of the row with both ends on vss
Xcolumn00  vss     vss     vss  sky130_fd_pr__res_high_po_0p69 l=318.25
Xcolumn21  vss     vss     vss  sky130_fd_pr__res_high_po_0p69 l=318.25

* ---------------------------------------------------------------- tap decoupling
* 600 um2 of gate at 8.3 fF/um2 is 5 pF in inversion, about 1.3 pF in depletion
* at a 0.42 V tap, still four times the 1.1 pF sampling array
XMD1 vss tap vss vss sky130_fd_pr__nfet_01v8 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMD2 vss tap vss vss sky130_fd_pr__nfet_01v8 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMD3 vss tap vss vss sky130_fd_pr__nfet_01v8 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMD4 vss tap vss vss sky130_fd_pr__nfet_01v8 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ends divider
