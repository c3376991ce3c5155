* ---------------------------------------------------------------------------
* input_mux.spice    two transmission gates, cell tap or potentiometer
* ---------------------------------------------------------------------------
.subckt input_mux in0 in1 sel vin vdd vss

* ---------------------------------------------------------------- select inverter
* smallest kit inverter, sel_b drives only two 1/0.15 um gates
Xsel_inv sel vss vss vdd vdd sel_b sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- cell channel, sel = 0
* 1/0.15 um pair is 0.39 MOhm at 0.9 V, ss_cold (switch table), under the 2 MOhm budget,
* so the 1.1 pF array settles to 0.01 LSB in 12 us of the 200 us sampling phase
XN0 in0 sel_b vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP0 in0 sel   vin vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- potentiometer channel, sel = 1
* same pair as the cell channel, so both inputs see one load on vin
XN1 in1 sel   vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 in1 sel_b vin vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends input_mux
