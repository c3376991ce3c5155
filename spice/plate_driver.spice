* ---------------------------------------------------------------------------
* plate_driver.spice    break-before-make gates of one bottom plate
* ---------------------------------------------------------------------------

* Each switch gate waits on the complements of the other gates of its plate,
* taken after the last inverter, so a switch closes only once the others are
* open. The conditions are exclusive, so the loop has one DC state.

* ---------------------------------------------------------------------------
* Late fall, shared by the bit drivers
* ---------------------------------------------------------------------------
* Every bit is held high for 60 to 80 ns after it falls, so the plates that
* drop to vss move after those that rise to vref. Otherwise the strong ground
* switch pulls the top node down before the weak reference pfet has lifted the
* rising plate, which then dips up to 0.45 V below vss and opens its input gate.
.subckt late_fall d hold hold_b vdd vss
Xd_inv      d                                       vss vss vdd vdd  d_b     sky130_fd_sc_hd__inv_1
* smallest device, the rising edge needs no delay
XMlate_p    late   d_b   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak pull-down, 3 uA into 210 fF for a 60 to 80 ns fall
XMlate_n    late   d_b   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate cap, 25 um2 for about 210 fF
XMlate_c    vss    late  vss  vss  sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xhold_nor   d late                                  vss vss vdd vdd  hold_b  sky130_fd_sc_hd__nor2_1
Xhold       hold_b                                  vss vss vdd vdd  hold    sky130_fd_sc_hd__inv_1
.ends late_fall

* ---------------------------------------------------------------------------
* MSB side, bits 7 to 3: input, reference and ground switches
* ---------------------------------------------------------------------------
.subckt plate_driver d sample sample_b input input_b reference_b ground vdd vss

* late fall
Xlate       d hold hold_b vdd vss                                    late_fall

* break-before-make gates, smallest cells, one switch gate each
Xground     sample_b hold_b reference_b input_b     vss vss vdd vdd  ground      sky130_fd_sc_hd__and4_1
Xground_inv ground                                  vss vss vdd vdd  ground_b    sky130_fd_sc_hd__inv_1
Xreference  sample_b hold ground_b input_b          vss vss vdd vdd  reference_b sky130_fd_sc_hd__nand4_1
Xinput      sample reference_b ground_b             vss vss vdd vdd  input       sky130_fd_sc_hd__and3_1
Xinput_inv  input                                   vss vss vdd vdd  input_b     sky130_fd_sc_hd__inv_1
.ends plate_driver

* ---------------------------------------------------------------------------
* LSB side, bits 2 to 0: reference and ground switches, grounded while sampling
* ---------------------------------------------------------------------------
.subckt plate_driver_lsb d sample sample_b reference_b ground vdd vss

* late fall
Xlate       d hold hold_b vdd vss                                    late_fall

* break-before-make gates, smallest cells, one switch gate each
Xground     sample hold_b reference_b               vss vss vdd vdd  ground      sky130_fd_sc_hd__o21a_1
Xground_inv ground                                  vss vss vdd vdd  ground_b    sky130_fd_sc_hd__inv_1
Xreference  sample_b hold ground_b                  vss vss vdd vdd  reference_b sky130_fd_sc_hd__nand3_1
.ends plate_driver_lsb

* ---------------------------------------------------------------------------
* Dummy: input and ground switches, never at vref
* ---------------------------------------------------------------------------
.subckt plate_driver_dummy sample sample_b input input_b ground vdd vss
Xground     sample_b input_b                        vss vss vdd vdd  ground      sky130_fd_sc_hd__and2_1
Xground_inv ground                                  vss vss vdd vdd  ground_b    sky130_fd_sc_hd__inv_1
Xinput      sample ground_b                         vss vss vdd vdd  input       sky130_fd_sc_hd__and2_1
Xinput_inv  input                                   vss vss vdd vdd  input_b     sky130_fd_sc_hd__inv_1
.ends plate_driver_dummy
