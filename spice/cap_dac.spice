* ---------------------------------------------------------------------------
* cap_dac.spice    bridge-split capacitor DAC, switches and drivers
* ---------------------------------------------------------------------------
.subckt cap_dac vin vref vcm top sample sample_top d7 d6 d5 d4 d3 d2 d1 d0 vdd vss

* ---------------------------------------------------------------------------
* Capacitor array
* ---------------------------------------------------------------------------
* Every unit is 4 x 4 um, 34.4 fF on 4.15 x 4.15 um, 0.11 % mismatch sigma.
* Top plates face top and lsb. The bridge has its bottom plate on top, where
* a parasitic scales input and reference alike.

* bit 7, 16 units
XC7_01  top  plate7  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC7_02  top  plate7  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC7_03  top  plate7  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC7_04  top  plate7  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC7_05  top  plate7  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC7_06  top  plate7  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC7_07  top  plate7  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC7_08  top  plate7  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC7_09  top  plate7  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC7_10  top  plate7  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC7_11  top  plate7  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC7_12  top  plate7  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC7_13  top  plate7  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC7_14  top  plate7  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC7_15  top  plate7  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC7_16  top  plate7  sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* bit 6, 8 units
XC6_1   top  plate6  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC6_2   top  plate6  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC6_3   top  plate6  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC6_4   top  plate6  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC6_5   top  plate6  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC6_6   top  plate6  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC6_7   top  plate6  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC6_8   top  plate6  sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* bit 5, 4 units
XC5_1   top  plate5  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC5_2   top  plate5  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC5_3   top  plate5  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC5_4   top  plate5  sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* bit 4, 2 units
XC4_1   top  plate4  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC4_2   top  plate4  sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* bit 3 and dummy, 1 unit each
XC3     top  plate3  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCD     top  dummy   sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* bridge
XCB     lsb  top     sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* bit 2, 4 units
XC2_1   lsb  plate2  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC2_2   lsb  plate2  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC2_3   lsb  plate2  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC2_4   lsb  plate2  sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* bit 1, 2 units
XC1_1   lsb  plate1  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1_2   lsb  plate1  sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* bit 0, 1 unit
XC0     lsb  plate0  sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
* wire load, top-plate route over the 32-unit grid and the bridge bottom plate
Cwtop     top     vss  30f
* wire load, 50 um of metal 4 with vias, 0.15 unit of LSB-node parasitic
Cwlsb     lsb     vss  5f
* wire load, bottom plates at 1 fF a unit plus 4 fF of route each
Cwplate7  plate7  vss  20f
Cwplate6  plate6  vss  12f
Cwplate5  plate5  vss  8f
Cwplate4  plate4  vss  6f
Cwplate3  plate3  vss  5f
Cwdummy   dummy   vss  5f
Cwplate2  plate2  vss  8f
Cwplate1  plate1  vss  6f
Cwplate0  plate0  vss  5f

* ---------------------------------------------------------------------------
* Top-plate reset
* ---------------------------------------------------------------------------
* Smallest devices, for least charge injection and leakage on floating nodes.
* The lsb pfet drain sits up to 0.1 V forward of its well when lsb reaches
* 1.72 V at code 255 with vdd at 1.62 V (ss_cold). That is accepted, because a
* junction this small conducts nothing measurable at 0.1 V and -20 C.

Xreset_inv        sample_top                               vss vss vdd vdd  reset_b         sky130_fd_sc_hd__inv_1

* 685 kOhm at 0.9 V ss_cold from the switch on-resistance table, 0.8 us on 1.2 pF
XMtop_n           top      sample_top     vcm     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtop_p           top      reset_b        vcm     vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 685 kOhm at 0.9 V ss_cold, 0.2 us on 0.28 pF, junctions 0.01 unit on lsb
XMlsb_n           lsb      sample_top     vcm     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlsb_p           lsb      reset_b        vcm     vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Break-before-make drivers
* ---------------------------------------------------------------------------
* Each switch gate waits on the complements of the other gates of its plate,
* taken after the last inverter, so a switch closes only once the others are
* open. The conditions are exclusive, so the loop has one DC state.

* Every bit is held high for 60 to 80 ns after it falls, so the plates that
* drop to vss move after those that rise to vref. Otherwise the strong ground
* switch pulls the top node down before the weak reference pfet has lifted the
* rising plate, which then dips up to 0.45 V below vss and opens its input gate.

Xsample_inv       sample                                   vss vss vdd vdd  sample_b        sky130_fd_sc_hd__inv_2

* bit 7
Xd7_inv           d7                                       vss vss vdd vdd  d7_b            sky130_fd_sc_hd__inv_1
* smallest device, the rising edge needs no delay
XMlate7_p         late7    d7_b           vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak pull-down, 3 uA into 210 fF for a 60 to 80 ns fall
XMlate7_n         late7    d7_b           vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate cap, 25 um2 for about 210 fF
XMlate7_c         vss      late7          vss     vss   sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xhold7_nor        d7 late7                                 vss vss vdd vdd  hold7_b         sky130_fd_sc_hd__nor2_1
Xhold7            hold7_b                                  vss vss vdd vdd  hold7           sky130_fd_sc_hd__inv_1
Xground7          sample_b hold7_b reference7_b input7_b   vss vss vdd vdd  ground7         sky130_fd_sc_hd__and4_1
Xground7_inv      ground7                                  vss vss vdd vdd  ground7_b       sky130_fd_sc_hd__inv_1
Xreference7       sample_b hold7 ground7_b input7_b        vss vss vdd vdd  reference7_b    sky130_fd_sc_hd__nand4_1
Xinput7           sample reference7_b ground7_b            vss vss vdd vdd  input7          sky130_fd_sc_hd__and3_1
Xinput7_inv       input7                                   vss vss vdd vdd  input7_b        sky130_fd_sc_hd__inv_1

* bit 6
Xd6_inv           d6                                       vss vss vdd vdd  d6_b            sky130_fd_sc_hd__inv_1
* smallest device, the rising edge needs no delay
XMlate6_p         late6    d6_b           vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak pull-down, 3 uA into 210 fF for a 60 to 80 ns fall
XMlate6_n         late6    d6_b           vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate cap, 25 um2 for about 210 fF
XMlate6_c         vss      late6          vss     vss   sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xhold6_nor        d6 late6                                 vss vss vdd vdd  hold6_b         sky130_fd_sc_hd__nor2_1
Xhold6            hold6_b                                  vss vss vdd vdd  hold6           sky130_fd_sc_hd__inv_1
Xground6          sample_b hold6_b reference6_b input6_b   vss vss vdd vdd  ground6         sky130_fd_sc_hd__and4_1
Xground6_inv      ground6                                  vss vss vdd vdd  ground6_b       sky130_fd_sc_hd__inv_1
Xreference6       sample_b hold6 ground6_b input6_b        vss vss vdd vdd  reference6_b    sky130_fd_sc_hd__nand4_1
Xinput6           sample reference6_b ground6_b            vss vss vdd vdd  input6          sky130_fd_sc_hd__and3_1
Xinput6_inv       input6                                   vss vss vdd vdd  input6_b        sky130_fd_sc_hd__inv_1

* bit 5
Xd5_inv           d5                                       vss vss vdd vdd  d5_b            sky130_fd_sc_hd__inv_1
* smallest device, the rising edge needs no delay
XMlate5_p         late5    d5_b           vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak pull-down, 3 uA into 210 fF for a 60 to 80 ns fall
XMlate5_n         late5    d5_b           vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate cap, 25 um2 for about 210 fF
XMlate5_c         vss      late5          vss     vss   sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xhold5_nor        d5 late5                                 vss vss vdd vdd  hold5_b         sky130_fd_sc_hd__nor2_1
Xhold5            hold5_b                                  vss vss vdd vdd  hold5           sky130_fd_sc_hd__inv_1
Xground5          sample_b hold5_b reference5_b input5_b   vss vss vdd vdd  ground5         sky130_fd_sc_hd__and4_1
Xground5_inv      ground5                                  vss vss vdd vdd  ground5_b       sky130_fd_sc_hd__inv_1
Xreference5       sample_b hold5 ground5_b input5_b        vss vss vdd vdd  reference5_b    sky130_fd_sc_hd__nand4_1
Xinput5           sample reference5_b ground5_b            vss vss vdd vdd  input5          sky130_fd_sc_hd__and3_1
Xinput5_inv       input5                                   vss vss vdd vdd  input5_b        sky130_fd_sc_hd__inv_1

* bit 4
Xd4_inv           d4                                       vss vss vdd vdd  d4_b            sky130_fd_sc_hd__inv_1
* smallest device, the rising edge needs no delay
XMlate4_p         late4    d4_b           vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak pull-down, 3 uA into 210 fF for a 60 to 80 ns fall
XMlate4_n         late4    d4_b           vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate cap, 25 um2 for about 210 fF
XMlate4_c         vss      late4          vss     vss   sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xhold4_nor        d4 late4                                 vss vss vdd vdd  hold4_b         sky130_fd_sc_hd__nor2_1
Xhold4            hold4_b                                  vss vss vdd vdd  hold4           sky130_fd_sc_hd__inv_1
Xground4          sample_b hold4_b reference4_b input4_b   vss vss vdd vdd  ground4         sky130_fd_sc_hd__and4_1
Xground4_inv      ground4                                  vss vss vdd vdd  ground4_b       sky130_fd_sc_hd__inv_1
Xreference4       sample_b hold4 ground4_b input4_b        vss vss vdd vdd  reference4_b    sky130_fd_sc_hd__nand4_1
Xinput4           sample reference4_b ground4_b            vss vss vdd vdd  input4          sky130_fd_sc_hd__and3_1
Xinput4_inv       input4                                   vss vss vdd vdd  input4_b        sky130_fd_sc_hd__inv_1

* bit 3
Xd3_inv           d3                                       vss vss vdd vdd  d3_b            sky130_fd_sc_hd__inv_1
* smallest device, the rising edge needs no delay
XMlate3_p         late3    d3_b           vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak pull-down, 3 uA into 210 fF for a 60 to 80 ns fall
XMlate3_n         late3    d3_b           vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate cap, 25 um2 for about 210 fF
XMlate3_c         vss      late3          vss     vss   sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xhold3_nor        d3 late3                                 vss vss vdd vdd  hold3_b         sky130_fd_sc_hd__nor2_1
Xhold3            hold3_b                                  vss vss vdd vdd  hold3           sky130_fd_sc_hd__inv_1
Xground3          sample_b hold3_b reference3_b input3_b   vss vss vdd vdd  ground3         sky130_fd_sc_hd__and4_1
Xground3_inv      ground3                                  vss vss vdd vdd  ground3_b       sky130_fd_sc_hd__inv_1
Xreference3       sample_b hold3 ground3_b input3_b        vss vss vdd vdd  reference3_b    sky130_fd_sc_hd__nand4_1
Xinput3           sample reference3_b ground3_b            vss vss vdd vdd  input3          sky130_fd_sc_hd__and3_1
Xinput3_inv       input3                                   vss vss vdd vdd  input3_b        sky130_fd_sc_hd__inv_1

* dummy
Xground_dummy     sample_b input_dummy_b                   vss vss vdd vdd  ground_dummy    sky130_fd_sc_hd__and2_1
Xground_dummy_inv ground_dummy                             vss vss vdd vdd  ground_dummy_b  sky130_fd_sc_hd__inv_1
Xinput_dummy      sample ground_dummy_b                    vss vss vdd vdd  input_dummy     sky130_fd_sc_hd__and2_1
Xinput_dummy_inv  input_dummy                              vss vss vdd vdd  input_dummy_b   sky130_fd_sc_hd__inv_1

* bit 2
Xd2_inv           d2                                       vss vss vdd vdd  d2_b            sky130_fd_sc_hd__inv_1
* smallest device, the rising edge needs no delay
XMlate2_p         late2    d2_b           vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak pull-down, 3 uA into 210 fF for a 60 to 80 ns fall
XMlate2_n         late2    d2_b           vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate cap, 25 um2 for about 210 fF
XMlate2_c         vss      late2          vss     vss   sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xhold2_nor        d2 late2                                 vss vss vdd vdd  hold2_b         sky130_fd_sc_hd__nor2_1
Xhold2            hold2_b                                  vss vss vdd vdd  hold2           sky130_fd_sc_hd__inv_1
Xground2          sample hold2_b reference2_b              vss vss vdd vdd  ground2         sky130_fd_sc_hd__o21a_1
Xground2_inv      ground2                                  vss vss vdd vdd  ground2_b       sky130_fd_sc_hd__inv_1
Xreference2       sample_b hold2 ground2_b                 vss vss vdd vdd  reference2_b    sky130_fd_sc_hd__nand3_1

* bit 1
Xd1_inv           d1                                       vss vss vdd vdd  d1_b            sky130_fd_sc_hd__inv_1
* smallest device, the rising edge needs no delay
XMlate1_p         late1    d1_b           vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak pull-down, 3 uA into 210 fF for a 60 to 80 ns fall
XMlate1_n         late1    d1_b           vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate cap, 25 um2 for about 210 fF
XMlate1_c         vss      late1          vss     vss   sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xhold1_nor        d1 late1                                 vss vss vdd vdd  hold1_b         sky130_fd_sc_hd__nor2_1
Xhold1            hold1_b                                  vss vss vdd vdd  hold1           sky130_fd_sc_hd__inv_1
Xground1          sample hold1_b reference1_b              vss vss vdd vdd  ground1         sky130_fd_sc_hd__o21a_1
Xground1_inv      ground1                                  vss vss vdd vdd  ground1_b       sky130_fd_sc_hd__inv_1
Xreference1       sample_b hold1 ground1_b                 vss vss vdd vdd  reference1_b    sky130_fd_sc_hd__nand3_1

* bit 0
Xd0_inv           d0                                       vss vss vdd vdd  d0_b            sky130_fd_sc_hd__inv_1
* smallest device, the rising edge needs no delay
XMlate0_p         late0    d0_b           vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak pull-down, 3 uA into 210 fF for a 60 to 80 ns fall
XMlate0_n         late0    d0_b           vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate cap, 25 um2 for about 210 fF
XMlate0_c         vss      late0          vss     vss   sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xhold0_nor        d0 late0                                 vss vss vdd vdd  hold0_b         sky130_fd_sc_hd__nor2_1
Xhold0            hold0_b                                  vss vss vdd vdd  hold0           sky130_fd_sc_hd__inv_1
Xground0          sample hold0_b reference0_b              vss vss vdd vdd  ground0         sky130_fd_sc_hd__o21a_1
Xground0_inv      ground0                                  vss vss vdd vdd  ground0_b       sky130_fd_sc_hd__inv_1
Xreference0       sample_b hold0 ground0_b                 vss vss vdd vdd  reference0_b    sky130_fd_sc_hd__nand3_1

* ---------------------------------------------------------------------------
* Bottom-plate switches
* ---------------------------------------------------------------------------
* The reference pfets sit in an n-well tied to vref. With the well at vdd the
* body effect leaves 0.7 uA of drive at ss_cold (0.9 V of gate drive), and a
* rising plate then lags the falling ones by hundreds of nanoseconds. With the
* well at vref the w = 4 device gives 5 uA and 28 kOhm, from a body sweep.

* bit 7
* input gate, 685 kOhm at 0.9 V ss_cold from the switch on-resistance table
XMinput7_n        plate7   input7         vin     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinput7_p        plate7   input7_b       vin     vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 16 kOhm at ss_cold with the well at vref, 9 ns on 0.57 pF
XMreference7      plate7   reference7_b   vref    vref  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2.8 kOhm at ss_cold from the switch on-resistance table
XMground7         plate7   ground7        vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 6
* input gate, 685 kOhm at 0.9 V ss_cold from the switch on-resistance table
XMinput6_n        plate6   input6         vin     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinput6_p        plate6   input6_b       vin     vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 28 kOhm at ss_cold with the well at vref, 8 ns on 0.29 pF
XMreference6      plate6   reference6_b   vref    vref  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2.8 kOhm at ss_cold from the switch on-resistance table
XMground6         plate6   ground6        vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 5
* input gate, 685 kOhm at 0.9 V ss_cold from the switch on-resistance table
XMinput5_n        plate5   input5         vin     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinput5_p        plate5   input5_b       vin     vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 48 kOhm at ss_cold with the well at vref, 7 ns on 0.15 pF
XMreference5      plate5   reference5_b   vref    vref  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2.8 kOhm at ss_cold from the switch on-resistance table
XMground5         plate5   ground5        vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 4
* input gate, 685 kOhm at 0.9 V ss_cold from the switch on-resistance table
XMinput4_n        plate4   input4         vin     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinput4_p        plate4   input4_b       vin     vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 72 kOhm at ss_cold with the well at vref, 5 ns on 75 fF
XMreference4      plate4   reference4_b   vref    vref  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2.8 kOhm at ss_cold from the switch on-resistance table
XMground4         plate4   ground4        vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3
* input gate, 685 kOhm at 0.9 V ss_cold from the switch on-resistance table
XMinput3_n        plate3   input3         vin     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinput3_p        plate3   input3_b       vin     vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 72 kOhm at ss_cold with the well at vref, 3 ns on 39 fF
XMreference3      plate3   reference3_b   vref    vref  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2.8 kOhm at ss_cold from the switch on-resistance table
XMground3         plate3   ground3        vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dummy
* input gate, as on the bit plates
XMinput_dummy_n   dummy    input_dummy    vin     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinput_dummy_p   dummy    input_dummy_b  vin     vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2.8 kOhm at ss_cold from the switch on-resistance table
XMground_dummy    dummy    ground_dummy   vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
* 72 kOhm at ss_cold with the well at vref, 11 ns on 0.15 pF
XMreference2      plate2   reference2_b   vref    vref  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2.8 kOhm at ss_cold from the switch on-resistance table
XMground2         plate2   ground2        vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
* 48 kOhm at ss_cold with the well at vref, 4 ns on 75 fF
XMreference1      plate1   reference1_b   vref    vref  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2.8 kOhm at ss_cold from the switch on-resistance table
XMground1         plate1   ground1        vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 0
* 72 kOhm at ss_cold with the well at vref, 3 ns on 39 fF
XMreference0      plate0   reference0_b   vref    vref  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2.8 kOhm at ss_cold from the switch on-resistance table
XMground0         plate0   ground0        vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cap_dac
