* ---------------------------------------------------------------------------
* cap_dac.spice    bridge-split capacitor array and its switches
* ---------------------------------------------------------------------------
.subckt cap_dac vin vref vcm top lsb sample_top sample_top_b
+ input7 input7_b reference7_b ground7 input6 input6_b reference6_b ground6
+ input5 input5_b reference5_b ground5 input4 input4_b reference4_b ground4
+ input3 input3_b reference3_b ground3 input_dummy input_dummy_b ground_dummy
+ reference2_b ground2 reference1_b ground1 reference0_b ground0 vdd vss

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
* Top-plate reset
* ---------------------------------------------------------------------------
* Smallest devices, for least charge injection and leakage on floating nodes.
* The lsb node is reset by its nfet alone. With the LSB-side plates at vref it
* rests up to 1.68 V, above a 1.62 V supply, and a reset pfet there conducts
* from lsb into its well (1.77 LSB of hold droop at ff, 85 C, 1.62 V).

* 685 kOhm at 0.9 V ss_cold from the switch on-resistance table, 0.8 us on 1.2 pF
XMtop_n           top      sample_top     vcm     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtop_p           top      sample_top_b   vcm     vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.72 V of gate drive at 1.62 V, lsb within 0.1 mV of vcm 133 us into the
* 167 us top-plate reset at ss_cold, junctions 0.01 unit on lsb
XMlsb_n           lsb      sample_top     vcm     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
