* ---------------------------------------------------------------------------
* trim_decode.spice    sign and magnitude of the trim to switch gates
* ---------------------------------------------------------------------------
* trim4 is the sign. A high gate inserts its segment, so each magnitude bit
* goes to the pre_p load for a positive code and to the pre_n load for a
* negative one. Minus zero inserts nothing. Each gate is the smallest of its
* kind: it drives one 6 um trim pfet gate and about 5 fF of wire, and switches
* only when a new trim is loaded at an EOC.
.subckt trim_decode trim4 trim3 trim2 trim1 trim0
+ trim_p3 trim_p2 trim_p1 trim_p0 trim_n3 trim_n2 trim_n1 trim_n0 vdd vss

* ---------------------------------------------------------------- positive side
Xpositive3 trim4 trim3 vss vss vdd vdd trim_p3 sky130_fd_sc_hd__and2b_1
Xpositive2 trim4 trim2 vss vss vdd vdd trim_p2 sky130_fd_sc_hd__and2b_1
Xpositive1 trim4 trim1 vss vss vdd vdd trim_p1 sky130_fd_sc_hd__and2b_1
Xpositive0 trim4 trim0 vss vss vdd vdd trim_p0 sky130_fd_sc_hd__and2b_1

* ---------------------------------------------------------------- negative side
Xnegative3 trim4 trim3 vss vss vdd vdd trim_n3 sky130_fd_sc_hd__and2_1
Xnegative2 trim4 trim2 vss vss vdd vdd trim_n2 sky130_fd_sc_hd__and2_1
Xnegative1 trim4 trim1 vss vss vdd vdd trim_n1 sky130_fd_sc_hd__and2_1
Xnegative0 trim4 trim0 vss vss vdd vdd trim_n0 sky130_fd_sc_hd__and2_1
.ends trim_decode
