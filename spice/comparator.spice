* ---------------------------------------------------------------------------
* comparator.spice    preamplifier, StrongARM latch and set-reset latch
* ---------------------------------------------------------------------------
.subckt comparator inp inn nbias strobe trim_p3 trim_p2 trim_p1 trim_p0
+ trim_n3 trim_n2 trim_n1 trim_n0 out vdd vss

* ---------------------------------------------------------------- preamplifier
* tail, two mirror units of the bias diode for 0.4 uA
XMtail1    tail     nbias    vss      vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail2    tail     nbias    vss      vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* 50 um2 each for 0.67 mV pair sigma, gm/ID 24 at 8 nA/um, 28 at ss_cold (nfet gm/ID table, L 2)
XMinp      pre_n    inp      tail     vss  sky130_fd_pr__nfet_01v8 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMinn      pre_p    inn      tail     vss  sky130_fd_pr__nfet_01v8 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58

* loads and trim segments
* Each load is 100 equal segments of 29.1 um, 3 MOhm for a gain of 13 and a 0.6 V
* drop, 1020 um2 for 0.064 % mismatch. A segment is the trim unit, 1 % of the load,
* and four groups of 8, 4, 2 and 1 segments at the vdd end are each shorted by a pfet.
* pre_p side, inserted by trim_p
Xtrim_p3_1  vdd          group3_p_1   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p3_2  group3_p_1   group3_p_2   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p3_3  group3_p_2   group3_p_3   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p3_4  group3_p_3   group3_p_4   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p3_5  group3_p_4   group3_p_5   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p3_6  group3_p_5   group3_p_6   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p3_7  group3_p_6   group3_p_7   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p3_8  group3_p_7   group3_p     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p2_1  group3_p     group2_p_1   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p2_2  group2_p_1   group2_p_2   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p2_3  group2_p_2   group2_p_3   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p2_4  group2_p_3   group2_p     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p1_1  group2_p     group1_p_1   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p1_2  group1_p_1   group1_p     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_p0_1  group1_p     group0_p     vss  sky130_fd_pr__res_high_po_0p35 l=29.1

Xload_p1    group0_p     load_p_1     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p2    load_p_1     load_p_2     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p3    load_p_2     load_p_3     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p4    load_p_3     load_p_4     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p5    load_p_4     load_p_5     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p6    load_p_5     load_p_6     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p7    load_p_6     load_p_7     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p8    load_p_7     load_p_8     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p9    load_p_8     load_p_9     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p10   load_p_9     load_p_10    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p11   load_p_10    load_p_11    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p12   load_p_11    load_p_12    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p13   load_p_12    load_p_13    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p14   load_p_13    load_p_14    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p15   load_p_14    load_p_15    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p16   load_p_15    load_p_16    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p17   load_p_16    load_p_17    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p18   load_p_17    load_p_18    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p19   load_p_18    load_p_19    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p20   load_p_19    load_p_20    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p21   load_p_20    load_p_21    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p22   load_p_21    load_p_22    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p23   load_p_22    load_p_23    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p24   load_p_23    load_p_24    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p25   load_p_24    load_p_25    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p26   load_p_25    load_p_26    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p27   load_p_26    load_p_27    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p28   load_p_27    load_p_28    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p29   load_p_28    load_p_29    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p30   load_p_29    load_p_30    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p31   load_p_30    load_p_31    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p32   load_p_31    load_p_32    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p33   load_p_32    load_p_33    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p34   load_p_33    load_p_34    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p35   load_p_34    load_p_35    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p36   load_p_35    load_p_36    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p37   load_p_36    load_p_37    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p38   load_p_37    load_p_38    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p39   load_p_38    load_p_39    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p40   load_p_39    load_p_40    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p41   load_p_40    load_p_41    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p42   load_p_41    load_p_42    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p43   load_p_42    load_p_43    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p44   load_p_43    load_p_44    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p45   load_p_44    load_p_45    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p46   load_p_45    load_p_46    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p47   load_p_46    load_p_47    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p48   load_p_47    load_p_48    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p49   load_p_48    load_p_49    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p50   load_p_49    load_p_50    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p51   load_p_50    load_p_51    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p52   load_p_51    load_p_52    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p53   load_p_52    load_p_53    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p54   load_p_53    load_p_54    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p55   load_p_54    load_p_55    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p56   load_p_55    load_p_56    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p57   load_p_56    load_p_57    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p58   load_p_57    load_p_58    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p59   load_p_58    load_p_59    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p60   load_p_59    load_p_60    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p61   load_p_60    load_p_61    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p62   load_p_61    load_p_62    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p63   load_p_62    load_p_63    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p64   load_p_63    load_p_64    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p65   load_p_64    load_p_65    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p66   load_p_65    load_p_66    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p67   load_p_66    load_p_67    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p68   load_p_67    load_p_68    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p69   load_p_68    load_p_69    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p70   load_p_69    load_p_70    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p71   load_p_70    load_p_71    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p72   load_p_71    load_p_72    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p73   load_p_72    load_p_73    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p74   load_p_73    load_p_74    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p75   load_p_74    load_p_75    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p76   load_p_75    load_p_76    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p77   load_p_76    load_p_77    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p78   load_p_77    load_p_78    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p79   load_p_78    load_p_79    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p80   load_p_79    load_p_80    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p81   load_p_80    load_p_81    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p82   load_p_81    load_p_82    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p83   load_p_82    load_p_83    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p84   load_p_83    load_p_84    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p85   load_p_84    load_p_85    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p86   load_p_85    load_p_86    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p87   load_p_86    load_p_87    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p88   load_p_87    load_p_88    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p89   load_p_88    load_p_89    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p90   load_p_89    load_p_90    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p91   load_p_90    load_p_91    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p92   load_p_91    load_p_92    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p93   load_p_92    load_p_93    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p94   load_p_93    load_p_94    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p95   load_p_94    load_p_95    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p96   load_p_95    load_p_96    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p97   load_p_96    load_p_97    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p98   load_p_97    load_p_98    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p99   load_p_98    load_p_99    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_p100  load_p_99    pre_p        vss  sky130_fd_pr__res_high_po_0p35 l=29.1

* pre_n side, inserted by trim_n
Xtrim_n3_1  vdd          group3_n_1   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n3_2  group3_n_1   group3_n_2   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n3_3  group3_n_2   group3_n_3   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n3_4  group3_n_3   group3_n_4   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n3_5  group3_n_4   group3_n_5   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n3_6  group3_n_5   group3_n_6   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n3_7  group3_n_6   group3_n_7   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n3_8  group3_n_7   group3_n     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n2_1  group3_n     group2_n_1   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n2_2  group2_n_1   group2_n_2   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n2_3  group2_n_2   group2_n_3   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n2_4  group2_n_3   group2_n     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n1_1  group2_n     group1_n_1   vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n1_2  group1_n_1   group1_n     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xtrim_n0_1  group1_n     group0_n     vss  sky130_fd_pr__res_high_po_0p35 l=29.1

Xload_n1    group0_n     load_n_1     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n2    load_n_1     load_n_2     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n3    load_n_2     load_n_3     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n4    load_n_3     load_n_4     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n5    load_n_4     load_n_5     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n6    load_n_5     load_n_6     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n7    load_n_6     load_n_7     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n8    load_n_7     load_n_8     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n9    load_n_8     load_n_9     vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n10   load_n_9     load_n_10    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n11   load_n_10    load_n_11    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n12   load_n_11    load_n_12    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n13   load_n_12    load_n_13    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n14   load_n_13    load_n_14    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n15   load_n_14    load_n_15    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n16   load_n_15    load_n_16    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n17   load_n_16    load_n_17    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n18   load_n_17    load_n_18    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n19   load_n_18    load_n_19    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n20   load_n_19    load_n_20    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n21   load_n_20    load_n_21    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n22   load_n_21    load_n_22    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n23   load_n_22    load_n_23    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n24   load_n_23    load_n_24    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n25   load_n_24    load_n_25    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n26   load_n_25    load_n_26    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n27   load_n_26    load_n_27    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n28   load_n_27    load_n_28    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n29   load_n_28    load_n_29    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n30   load_n_29    load_n_30    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n31   load_n_30    load_n_31    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n32   load_n_31    load_n_32    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n33   load_n_32    load_n_33    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n34   load_n_33    load_n_34    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n35   load_n_34    load_n_35    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n36   load_n_35    load_n_36    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n37   load_n_36    load_n_37    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n38   load_n_37    load_n_38    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n39   load_n_38    load_n_39    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n40   load_n_39    load_n_40    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n41   load_n_40    load_n_41    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n42   load_n_41    load_n_42    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n43   load_n_42    load_n_43    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n44   load_n_43    load_n_44    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n45   load_n_44    load_n_45    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n46   load_n_45    load_n_46    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n47   load_n_46    load_n_47    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n48   load_n_47    load_n_48    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n49   load_n_48    load_n_49    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n50   load_n_49    load_n_50    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n51   load_n_50    load_n_51    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n52   load_n_51    load_n_52    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n53   load_n_52    load_n_53    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n54   load_n_53    load_n_54    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n55   load_n_54    load_n_55    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n56   load_n_55    load_n_56    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n57   load_n_56    load_n_57    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n58   load_n_57    load_n_58    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n59   load_n_58    load_n_59    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n60   load_n_59    load_n_60    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n61   load_n_60    load_n_61    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n62   load_n_61    load_n_62    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n63   load_n_62    load_n_63    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n64   load_n_63    load_n_64    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n65   load_n_64    load_n_65    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n66   load_n_65    load_n_66    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n67   load_n_66    load_n_67    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n68   load_n_67    load_n_68    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n69   load_n_68    load_n_69    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n70   load_n_69    load_n_70    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n71   load_n_70    load_n_71    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n72   load_n_71    load_n_72    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n73   load_n_72    load_n_73    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n74   load_n_73    load_n_74    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n75   load_n_74    load_n_75    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n76   load_n_75    load_n_76    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n77   load_n_76    load_n_77    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n78   load_n_77    load_n_78    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n79   load_n_78    load_n_79    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n80   load_n_79    load_n_80    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n81   load_n_80    load_n_81    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n82   load_n_81    load_n_82    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n83   load_n_82    load_n_83    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n84   load_n_83    load_n_84    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n85   load_n_84    load_n_85    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n86   load_n_85    load_n_86    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n87   load_n_86    load_n_87    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n88   load_n_87    load_n_88    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n89   load_n_88    load_n_89    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n90   load_n_89    load_n_90    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n91   load_n_90    load_n_91    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n92   load_n_91    load_n_92    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n93   load_n_92    load_n_93    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n94   load_n_93    load_n_94    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n95   load_n_94    load_n_95    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n96   load_n_95    load_n_96    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n97   load_n_96    load_n_97    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n98   load_n_97    load_n_98    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n99   load_n_98    load_n_99    vss  sky130_fd_pr__res_high_po_0p35 l=29.1
Xload_n100  load_n_99    pre_n        vss  sky130_fd_pr__res_high_po_0p35 l=29.1

* wire loads, preamplifier to latch
Cwpre_p    pre_p    vss      2f
Cwpre_n    pre_n    vss      2f

* ---------------------------------------------------------------- offset trim
* A high gate turns its pfet off and inserts its group. Inserting on the pre_p side
* lowers pre_p as a higher inn would, so the trip moves to a lower v(inn) - v(inp)
* and a positive code moves every code transition up.
* W 6 leaves 0.021 unit across a shorted group at ss_cold and 1.62 V, within the
* 0.03 that keeps the carry from code 7 to 8 near one step
* pre_p side
XMtrim_p3   group3_p     trim_p3      vdd          vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtrim_p2   group2_p     trim_p2      group3_p     vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtrim_p1   group1_p     trim_p1      group2_p     vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtrim_p0   group0_p     trim_p0      group1_p     vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* pre_n side
XMtrim_n3   group3_n     trim_n3      vdd          vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtrim_n2   group2_n     trim_n2      group3_n     vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtrim_n1   group1_n     trim_n1      group2_n     vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtrim_n0   group0_n     trim_n0      group1_n     vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---------------------------------------------------------------- StrongARM latch
* clocked tail
* W 2 for a decision within 4 ns at ss_cold
XMclock    sa_tail  strobe   vss      vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* 4 um2 each for 1.7 mV sigma, 0.13 mV after the preamplifier gain
XMlatch_p  drain_a  pre_p    sa_tail  vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlatch_n  drain_b  pre_n    sa_tail  vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled inverters
* L 0.5 keeps their mismatch small beside the input pair
XMcross_na latch_a  latch_b  drain_a  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcross_nb latch_b  latch_a  drain_b  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcross_pa latch_a  latch_b  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcross_pb latch_b  latch_a  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge
* minimum devices, the precharge phase lasts microseconds
XMreset_a  latch_a  strobe   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMreset_b  latch_b  strobe   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMreset_da drain_a  strobe   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMreset_db drain_b  strobe   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads, latch to set-reset latch
Cwlatch_a  latch_a  vss      1f
Cwlatch_b  latch_b  vss      1f

* ---------------------------------------------------------------- set-reset latch
* Each latch node drives an inverter that starts low in every cycle. A gate input
* whose Miller load follows the held state gave the latch a memory of its last
* decision, so the set-reset gates are kept one stage away.
Xinv_set   latch_a  vss  vss  vdd  vdd  set    sky130_fd_sc_hd__inv_1
Xinv_reset latch_b  vss  vss  vdd  vdd  reset  sky130_fd_sc_hd__inv_1

* latch_a falls when inp is above inn, which sets out
Xnor_q     reset  out_b  vss  vss  vdd  vdd  out    sky130_fd_sc_hd__nor2_1
Xnor_qb    set    out    vss  vss  vdd  vdd  out_b  sky130_fd_sc_hd__nor2_1
.ends comparator
