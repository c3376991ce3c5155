power: whole circuit at 1.8 V, cell at 1.4 V, two conversions after settling
* ---------------------------------------------------------------------------
* power.sp    supply, cell, reference and common-mode power
* ---------------------------------------------------------------------------
.include $ROOT/benches/board.inc
.include $ROOT/benches/ilitrip.inc

* controller's gate-level power, written by make flow
.include $ROOT/build/flow/controller_power.inc

Vcell_src vcell_s 0 1.4

* ---------------------------------------------------------------- potentiometer, 200 kOhm on vref
* its current is the board's and is taken out of the reference's share
Vpot_sense vref vpot_top 0
Rpot_top   vpot_top vpot 80k
Rpot_bot   vpot     0    120k

Xstraps test test_ch por3 por2 por1 por0 bor1 bor0 deb4 deb3 deb2 deb1 deb0
+ trim4 trim3 trim2 trim1 trim0
+ strap_pins test_mode=0 channel=0 por=5 bor=1 debounce=1

Xip vcell vpot vref vcm clk rst_n test test_ch por3 por2 por1 por0 bor1 bor0
+ deb4 deb3 deb2 deb1 deb0 trim4 trim3 trim2 trim1 trim0
+ soft_rst_n cnt_en eoc vc_bat_mux o7 o6 o5 o4 o3 o2 o1 o0 data_en
+ vdd 0 ilitrip

.save i(Vdd) i(Vcell_src) i(Vref_src) i(Vcm_src) i(Vpot_sense) v(vdd) v(vcell_s) v(vref_s) v(vcm_s)

.control
tran 0.5u 4m 0 2u

* ---------------------------------------------------------------- two conversions, 2.4 to 4.0 ms
* each source's delivered power, less the potentiometer's from the reference
let p_vdd  = -v(vdd) * i(Vdd)
let p_cell = -v(vcell_s) * i(Vcell_src)
let p_ref  = -v(vref_s) * (i(Vref_src) + i(Vpot_sense))
let p_cm   = -v(vcm_s) * i(Vcm_src)
meas tran a_vdd  avg p_vdd         from=2.4m to=4.0m
meas tran a_cell avg p_cell        from=2.4m to=4.0m
meas tran a_ref  avg p_ref         from=2.4m to=4.0m
meas tran a_cm   avg p_cm          from=2.4m to=4.0m
meas tran a_pot  avg i(Vpot_sense) from=2.4m to=4.0m

let vdd_uw  = 1e6 * a_vdd
let cell_uw = 1e6 * a_cell
let ref_uw  = 1e6 * a_ref
let cm_uw   = 1e6 * a_cm
let pot_ua  = 1e6 * a_pot
let analog  = vdd_uw + cell_uw + ref_uw + cm_uw
let total   = analog + controller_uw
echo "vdd_uw = $&vdd_uw"
echo "cell_uw = $&cell_uw"
echo "vref_uw = $&ref_uw"
echo "vcm_uw = $&cm_uw"
echo "potentiometer_ua = $&pot_ua"
echo "analog_uw = $&analog"
echo "controller_uw = $&controller_uw"
echo "total_uw = $&total"
echo "note: analog_uw counts the transistors of this run, in which the co-simulated controller draws no supply current"
echo "note: controller_uw is the routed controller's power from OpenSTA at tt_025C_1v80 with extracted parasitics and the switching activity of an Icarus gate-level run of the same two conversions around the real-number model, made by make flow"
.endc
.end
