standby bench (written by benches/make_decks.py)
.include $ROOT/trim/codes.spice

* 256 bitcells and 16 precharge blocks, idle: wordlines low, precharge on
VDD vdd 0 {vdd}
VPRE pre_n 0 0
XPRE0 bl0 blb0 pre_n vdd precharge
XCELL0_0 bl0 blb0 0 vdd 0 bitcell
XCELL1_0 bl0 blb0 0 vdd 0 bitcell
XCELL2_0 bl0 blb0 0 vdd 0 bitcell
XCELL3_0 bl0 blb0 0 vdd 0 bitcell
XCELL4_0 bl0 blb0 0 vdd 0 bitcell
XCELL5_0 bl0 blb0 0 vdd 0 bitcell
XCELL6_0 bl0 blb0 0 vdd 0 bitcell
XCELL7_0 bl0 blb0 0 vdd 0 bitcell
XCELL8_0 bl0 blb0 0 vdd 0 bitcell
XCELL9_0 bl0 blb0 0 vdd 0 bitcell
XCELL10_0 bl0 blb0 0 vdd 0 bitcell
XCELL11_0 bl0 blb0 0 vdd 0 bitcell
XCELL12_0 bl0 blb0 0 vdd 0 bitcell
XCELL13_0 bl0 blb0 0 vdd 0 bitcell
XCELL14_0 bl0 blb0 0 vdd 0 bitcell
XCELL15_0 bl0 blb0 0 vdd 0 bitcell
XPRE1 bl1 blb1 pre_n vdd precharge
XCELL0_1 bl1 blb1 0 vdd 0 bitcell
XCELL1_1 bl1 blb1 0 vdd 0 bitcell
XCELL2_1 bl1 blb1 0 vdd 0 bitcell
XCELL3_1 bl1 blb1 0 vdd 0 bitcell
XCELL4_1 bl1 blb1 0 vdd 0 bitcell
XCELL5_1 bl1 blb1 0 vdd 0 bitcell
XCELL6_1 bl1 blb1 0 vdd 0 bitcell
XCELL7_1 bl1 blb1 0 vdd 0 bitcell
XCELL8_1 bl1 blb1 0 vdd 0 bitcell
XCELL9_1 bl1 blb1 0 vdd 0 bitcell
XCELL10_1 bl1 blb1 0 vdd 0 bitcell
XCELL11_1 bl1 blb1 0 vdd 0 bitcell
XCELL12_1 bl1 blb1 0 vdd 0 bitcell
XCELL13_1 bl1 blb1 0 vdd 0 bitcell
XCELL14_1 bl1 blb1 0 vdd 0 bitcell
XCELL15_1 bl1 blb1 0 vdd 0 bitcell
XPRE2 bl2 blb2 pre_n vdd precharge
XCELL0_2 bl2 blb2 0 vdd 0 bitcell
XCELL1_2 bl2 blb2 0 vdd 0 bitcell
XCELL2_2 bl2 blb2 0 vdd 0 bitcell
XCELL3_2 bl2 blb2 0 vdd 0 bitcell
XCELL4_2 bl2 blb2 0 vdd 0 bitcell
XCELL5_2 bl2 blb2 0 vdd 0 bitcell
XCELL6_2 bl2 blb2 0 vdd 0 bitcell
XCELL7_2 bl2 blb2 0 vdd 0 bitcell
XCELL8_2 bl2 blb2 0 vdd 0 bitcell
XCELL9_2 bl2 blb2 0 vdd 0 bitcell
XCELL10_2 bl2 blb2 0 vdd 0 bitcell
XCELL11_2 bl2 blb2 0 vdd 0 bitcell
XCELL12_2 bl2 blb2 0 vdd 0 bitcell
XCELL13_2 bl2 blb2 0 vdd 0 bitcell
XCELL14_2 bl2 blb2 0 vdd 0 bitcell
XCELL15_2 bl2 blb2 0 vdd 0 bitcell
XPRE3 bl3 blb3 pre_n vdd precharge
XCELL0_3 bl3 blb3 0 vdd 0 bitcell
XCELL1_3 bl3 blb3 0 vdd 0 bitcell
XCELL2_3 bl3 blb3 0 vdd 0 bitcell
XCELL3_3 bl3 blb3 0 vdd 0 bitcell
XCELL4_3 bl3 blb3 0 vdd 0 bitcell
XCELL5_3 bl3 blb3 0 vdd 0 bitcell
XCELL6_3 bl3 blb3 0 vdd 0 bitcell
XCELL7_3 bl3 blb3 0 vdd 0 bitcell
XCELL8_3 bl3 blb3 0 vdd 0 bitcell
XCELL9_3 bl3 blb3 0 vdd 0 bitcell
XCELL10_3 bl3 blb3 0 vdd 0 bitcell
XCELL11_3 bl3 blb3 0 vdd 0 bitcell
XCELL12_3 bl3 blb3 0 vdd 0 bitcell
XCELL13_3 bl3 blb3 0 vdd 0 bitcell
XCELL14_3 bl3 blb3 0 vdd 0 bitcell
XCELL15_3 bl3 blb3 0 vdd 0 bitcell
XPRE4 bl4 blb4 pre_n vdd precharge
XCELL0_4 bl4 blb4 0 vdd 0 bitcell
XCELL1_4 bl4 blb4 0 vdd 0 bitcell
XCELL2_4 bl4 blb4 0 vdd 0 bitcell
XCELL3_4 bl4 blb4 0 vdd 0 bitcell
XCELL4_4 bl4 blb4 0 vdd 0 bitcell
XCELL5_4 bl4 blb4 0 vdd 0 bitcell
XCELL6_4 bl4 blb4 0 vdd 0 bitcell
XCELL7_4 bl4 blb4 0 vdd 0 bitcell
XCELL8_4 bl4 blb4 0 vdd 0 bitcell
XCELL9_4 bl4 blb4 0 vdd 0 bitcell
XCELL10_4 bl4 blb4 0 vdd 0 bitcell
XCELL11_4 bl4 blb4 0 vdd 0 bitcell
XCELL12_4 bl4 blb4 0 vdd 0 bitcell
XCELL13_4 bl4 blb4 0 vdd 0 bitcell
XCELL14_4 bl4 blb4 0 vdd 0 bitcell
XCELL15_4 bl4 blb4 0 vdd 0 bitcell
XPRE5 bl5 blb5 pre_n vdd precharge
XCELL0_5 bl5 blb5 0 vdd 0 bitcell
XCELL1_5 bl5 blb5 0 vdd 0 bitcell
XCELL2_5 bl5 blb5 0 vdd 0 bitcell
XCELL3_5 bl5 blb5 0 vdd 0 bitcell
XCELL4_5 bl5 blb5 0 vdd 0 bitcell
XCELL5_5 bl5 blb5 0 vdd 0 bitcell
XCELL6_5 bl5 blb5 0 vdd 0 bitcell
XCELL7_5 bl5 blb5 0 vdd 0 bitcell
XCELL8_5 bl5 blb5 0 vdd 0 bitcell
XCELL9_5 bl5 blb5 0 vdd 0 bitcell
XCELL10_5 bl5 blb5 0 vdd 0 bitcell
XCELL11_5 bl5 blb5 0 vdd 0 bitcell
XCELL12_5 bl5 blb5 0 vdd 0 bitcell
XCELL13_5 bl5 blb5 0 vdd 0 bitcell
XCELL14_5 bl5 blb5 0 vdd 0 bitcell
XCELL15_5 bl5 blb5 0 vdd 0 bitcell
XPRE6 bl6 blb6 pre_n vdd precharge
XCELL0_6 bl6 blb6 0 vdd 0 bitcell
XCELL1_6 bl6 blb6 0 vdd 0 bitcell
XCELL2_6 bl6 blb6 0 vdd 0 bitcell
XCELL3_6 bl6 blb6 0 vdd 0 bitcell
XCELL4_6 bl6 blb6 0 vdd 0 bitcell
XCELL5_6 bl6 blb6 0 vdd 0 bitcell
XCELL6_6 bl6 blb6 0 vdd 0 bitcell
XCELL7_6 bl6 blb6 0 vdd 0 bitcell
XCELL8_6 bl6 blb6 0 vdd 0 bitcell
XCELL9_6 bl6 blb6 0 vdd 0 bitcell
XCELL10_6 bl6 blb6 0 vdd 0 bitcell
XCELL11_6 bl6 blb6 0 vdd 0 bitcell
XCELL12_6 bl6 blb6 0 vdd 0 bitcell
XCELL13_6 bl6 blb6 0 vdd 0 bitcell
XCELL14_6 bl6 blb6 0 vdd 0 bitcell
XCELL15_6 bl6 blb6 0 vdd 0 bitcell
XPRE7 bl7 blb7 pre_n vdd precharge
XCELL0_7 bl7 blb7 0 vdd 0 bitcell
XCELL1_7 bl7 blb7 0 vdd 0 bitcell
XCELL2_7 bl7 blb7 0 vdd 0 bitcell
XCELL3_7 bl7 blb7 0 vdd 0 bitcell
XCELL4_7 bl7 blb7 0 vdd 0 bitcell
XCELL5_7 bl7 blb7 0 vdd 0 bitcell
XCELL6_7 bl7 blb7 0 vdd 0 bitcell
XCELL7_7 bl7 blb7 0 vdd 0 bitcell
XCELL8_7 bl7 blb7 0 vdd 0 bitcell
XCELL9_7 bl7 blb7 0 vdd 0 bitcell
XCELL10_7 bl7 blb7 0 vdd 0 bitcell
XCELL11_7 bl7 blb7 0 vdd 0 bitcell
XCELL12_7 bl7 blb7 0 vdd 0 bitcell
XCELL13_7 bl7 blb7 0 vdd 0 bitcell
XCELL14_7 bl7 blb7 0 vdd 0 bitcell
XCELL15_7 bl7 blb7 0 vdd 0 bitcell
XPRE8 bl8 blb8 pre_n vdd precharge
XCELL0_8 bl8 blb8 0 vdd 0 bitcell
XCELL1_8 bl8 blb8 0 vdd 0 bitcell
XCELL2_8 bl8 blb8 0 vdd 0 bitcell
XCELL3_8 bl8 blb8 0 vdd 0 bitcell
XCELL4_8 bl8 blb8 0 vdd 0 bitcell
XCELL5_8 bl8 blb8 0 vdd 0 bitcell
XCELL6_8 bl8 blb8 0 vdd 0 bitcell
XCELL7_8 bl8 blb8 0 vdd 0 bitcell
XCELL8_8 bl8 blb8 0 vdd 0 bitcell
XCELL9_8 bl8 blb8 0 vdd 0 bitcell
XCELL10_8 bl8 blb8 0 vdd 0 bitcell
XCELL11_8 bl8 blb8 0 vdd 0 bitcell
XCELL12_8 bl8 blb8 0 vdd 0 bitcell
XCELL13_8 bl8 blb8 0 vdd 0 bitcell
XCELL14_8 bl8 blb8 0 vdd 0 bitcell
XCELL15_8 bl8 blb8 0 vdd 0 bitcell
XPRE9 bl9 blb9 pre_n vdd precharge
XCELL0_9 bl9 blb9 0 vdd 0 bitcell
XCELL1_9 bl9 blb9 0 vdd 0 bitcell
XCELL2_9 bl9 blb9 0 vdd 0 bitcell
XCELL3_9 bl9 blb9 0 vdd 0 bitcell
XCELL4_9 bl9 blb9 0 vdd 0 bitcell
XCELL5_9 bl9 blb9 0 vdd 0 bitcell
XCELL6_9 bl9 blb9 0 vdd 0 bitcell
XCELL7_9 bl9 blb9 0 vdd 0 bitcell
XCELL8_9 bl9 blb9 0 vdd 0 bitcell
XCELL9_9 bl9 blb9 0 vdd 0 bitcell
XCELL10_9 bl9 blb9 0 vdd 0 bitcell
XCELL11_9 bl9 blb9 0 vdd 0 bitcell
XCELL12_9 bl9 blb9 0 vdd 0 bitcell
XCELL13_9 bl9 blb9 0 vdd 0 bitcell
XCELL14_9 bl9 blb9 0 vdd 0 bitcell
XCELL15_9 bl9 blb9 0 vdd 0 bitcell
XPRE10 bl10 blb10 pre_n vdd precharge
XCELL0_10 bl10 blb10 0 vdd 0 bitcell
XCELL1_10 bl10 blb10 0 vdd 0 bitcell
XCELL2_10 bl10 blb10 0 vdd 0 bitcell
XCELL3_10 bl10 blb10 0 vdd 0 bitcell
XCELL4_10 bl10 blb10 0 vdd 0 bitcell
XCELL5_10 bl10 blb10 0 vdd 0 bitcell
XCELL6_10 bl10 blb10 0 vdd 0 bitcell
XCELL7_10 bl10 blb10 0 vdd 0 bitcell
XCELL8_10 bl10 blb10 0 vdd 0 bitcell
XCELL9_10 bl10 blb10 0 vdd 0 bitcell
XCELL10_10 bl10 blb10 0 vdd 0 bitcell
XCELL11_10 bl10 blb10 0 vdd 0 bitcell
XCELL12_10 bl10 blb10 0 vdd 0 bitcell
XCELL13_10 bl10 blb10 0 vdd 0 bitcell
XCELL14_10 bl10 blb10 0 vdd 0 bitcell
XCELL15_10 bl10 blb10 0 vdd 0 bitcell
XPRE11 bl11 blb11 pre_n vdd precharge
XCELL0_11 bl11 blb11 0 vdd 0 bitcell
XCELL1_11 bl11 blb11 0 vdd 0 bitcell
XCELL2_11 bl11 blb11 0 vdd 0 bitcell
XCELL3_11 bl11 blb11 0 vdd 0 bitcell
XCELL4_11 bl11 blb11 0 vdd 0 bitcell
XCELL5_11 bl11 blb11 0 vdd 0 bitcell
XCELL6_11 bl11 blb11 0 vdd 0 bitcell
XCELL7_11 bl11 blb11 0 vdd 0 bitcell
XCELL8_11 bl11 blb11 0 vdd 0 bitcell
XCELL9_11 bl11 blb11 0 vdd 0 bitcell
XCELL10_11 bl11 blb11 0 vdd 0 bitcell
XCELL11_11 bl11 blb11 0 vdd 0 bitcell
XCELL12_11 bl11 blb11 0 vdd 0 bitcell
XCELL13_11 bl11 blb11 0 vdd 0 bitcell
XCELL14_11 bl11 blb11 0 vdd 0 bitcell
XCELL15_11 bl11 blb11 0 vdd 0 bitcell
XPRE12 bl12 blb12 pre_n vdd precharge
XCELL0_12 bl12 blb12 0 vdd 0 bitcell
XCELL1_12 bl12 blb12 0 vdd 0 bitcell
XCELL2_12 bl12 blb12 0 vdd 0 bitcell
XCELL3_12 bl12 blb12 0 vdd 0 bitcell
XCELL4_12 bl12 blb12 0 vdd 0 bitcell
XCELL5_12 bl12 blb12 0 vdd 0 bitcell
XCELL6_12 bl12 blb12 0 vdd 0 bitcell
XCELL7_12 bl12 blb12 0 vdd 0 bitcell
XCELL8_12 bl12 blb12 0 vdd 0 bitcell
XCELL9_12 bl12 blb12 0 vdd 0 bitcell
XCELL10_12 bl12 blb12 0 vdd 0 bitcell
XCELL11_12 bl12 blb12 0 vdd 0 bitcell
XCELL12_12 bl12 blb12 0 vdd 0 bitcell
XCELL13_12 bl12 blb12 0 vdd 0 bitcell
XCELL14_12 bl12 blb12 0 vdd 0 bitcell
XCELL15_12 bl12 blb12 0 vdd 0 bitcell
XPRE13 bl13 blb13 pre_n vdd precharge
XCELL0_13 bl13 blb13 0 vdd 0 bitcell
XCELL1_13 bl13 blb13 0 vdd 0 bitcell
XCELL2_13 bl13 blb13 0 vdd 0 bitcell
XCELL3_13 bl13 blb13 0 vdd 0 bitcell
XCELL4_13 bl13 blb13 0 vdd 0 bitcell
XCELL5_13 bl13 blb13 0 vdd 0 bitcell
XCELL6_13 bl13 blb13 0 vdd 0 bitcell
XCELL7_13 bl13 blb13 0 vdd 0 bitcell
XCELL8_13 bl13 blb13 0 vdd 0 bitcell
XCELL9_13 bl13 blb13 0 vdd 0 bitcell
XCELL10_13 bl13 blb13 0 vdd 0 bitcell
XCELL11_13 bl13 blb13 0 vdd 0 bitcell
XCELL12_13 bl13 blb13 0 vdd 0 bitcell
XCELL13_13 bl13 blb13 0 vdd 0 bitcell
XCELL14_13 bl13 blb13 0 vdd 0 bitcell
XCELL15_13 bl13 blb13 0 vdd 0 bitcell
XPRE14 bl14 blb14 pre_n vdd precharge
XCELL0_14 bl14 blb14 0 vdd 0 bitcell
XCELL1_14 bl14 blb14 0 vdd 0 bitcell
XCELL2_14 bl14 blb14 0 vdd 0 bitcell
XCELL3_14 bl14 blb14 0 vdd 0 bitcell
XCELL4_14 bl14 blb14 0 vdd 0 bitcell
XCELL5_14 bl14 blb14 0 vdd 0 bitcell
XCELL6_14 bl14 blb14 0 vdd 0 bitcell
XCELL7_14 bl14 blb14 0 vdd 0 bitcell
XCELL8_14 bl14 blb14 0 vdd 0 bitcell
XCELL9_14 bl14 blb14 0 vdd 0 bitcell
XCELL10_14 bl14 blb14 0 vdd 0 bitcell
XCELL11_14 bl14 blb14 0 vdd 0 bitcell
XCELL12_14 bl14 blb14 0 vdd 0 bitcell
XCELL13_14 bl14 blb14 0 vdd 0 bitcell
XCELL14_14 bl14 blb14 0 vdd 0 bitcell
XCELL15_14 bl14 blb14 0 vdd 0 bitcell
XPRE15 bl15 blb15 pre_n vdd precharge
XCELL0_15 bl15 blb15 0 vdd 0 bitcell
XCELL1_15 bl15 blb15 0 vdd 0 bitcell
XCELL2_15 bl15 blb15 0 vdd 0 bitcell
XCELL3_15 bl15 blb15 0 vdd 0 bitcell
XCELL4_15 bl15 blb15 0 vdd 0 bitcell
XCELL5_15 bl15 blb15 0 vdd 0 bitcell
XCELL6_15 bl15 blb15 0 vdd 0 bitcell
XCELL7_15 bl15 blb15 0 vdd 0 bitcell
XCELL8_15 bl15 blb15 0 vdd 0 bitcell
XCELL9_15 bl15 blb15 0 vdd 0 bitcell
XCELL10_15 bl15 blb15 0 vdd 0 bitcell
XCELL11_15 bl15 blb15 0 vdd 0 bitcell
XCELL12_15 bl15 blb15 0 vdd 0 bitcell
XCELL13_15 bl15 blb15 0 vdd 0 bitcell
XCELL14_15 bl15 blb15 0 vdd 0 bitcell
XCELL15_15 bl15 blb15 0 vdd 0 bitcell

* storage nodes start as a checkerboard
.ic v(xcell0_0.q)={0*vdd} v(xcell0_0.qb)={1*vdd}
.ic v(xcell1_0.q)={1*vdd} v(xcell1_0.qb)={0*vdd}
.ic v(xcell2_0.q)={0*vdd} v(xcell2_0.qb)={1*vdd}
.ic v(xcell3_0.q)={1*vdd} v(xcell3_0.qb)={0*vdd}
.ic v(xcell4_0.q)={0*vdd} v(xcell4_0.qb)={1*vdd}
.ic v(xcell5_0.q)={1*vdd} v(xcell5_0.qb)={0*vdd}
.ic v(xcell6_0.q)={0*vdd} v(xcell6_0.qb)={1*vdd}
.ic v(xcell7_0.q)={1*vdd} v(xcell7_0.qb)={0*vdd}
.ic v(xcell8_0.q)={0*vdd} v(xcell8_0.qb)={1*vdd}
.ic v(xcell9_0.q)={1*vdd} v(xcell9_0.qb)={0*vdd}
.ic v(xcell10_0.q)={0*vdd} v(xcell10_0.qb)={1*vdd}
.ic v(xcell11_0.q)={1*vdd} v(xcell11_0.qb)={0*vdd}
.ic v(xcell12_0.q)={0*vdd} v(xcell12_0.qb)={1*vdd}
.ic v(xcell13_0.q)={1*vdd} v(xcell13_0.qb)={0*vdd}
.ic v(xcell14_0.q)={0*vdd} v(xcell14_0.qb)={1*vdd}
.ic v(xcell15_0.q)={1*vdd} v(xcell15_0.qb)={0*vdd}
.ic v(xcell0_1.q)={1*vdd} v(xcell0_1.qb)={0*vdd}
.ic v(xcell1_1.q)={0*vdd} v(xcell1_1.qb)={1*vdd}
.ic v(xcell2_1.q)={1*vdd} v(xcell2_1.qb)={0*vdd}
.ic v(xcell3_1.q)={0*vdd} v(xcell3_1.qb)={1*vdd}
.ic v(xcell4_1.q)={1*vdd} v(xcell4_1.qb)={0*vdd}
.ic v(xcell5_1.q)={0*vdd} v(xcell5_1.qb)={1*vdd}
.ic v(xcell6_1.q)={1*vdd} v(xcell6_1.qb)={0*vdd}
.ic v(xcell7_1.q)={0*vdd} v(xcell7_1.qb)={1*vdd}
.ic v(xcell8_1.q)={1*vdd} v(xcell8_1.qb)={0*vdd}
.ic v(xcell9_1.q)={0*vdd} v(xcell9_1.qb)={1*vdd}
.ic v(xcell10_1.q)={1*vdd} v(xcell10_1.qb)={0*vdd}
.ic v(xcell11_1.q)={0*vdd} v(xcell11_1.qb)={1*vdd}
.ic v(xcell12_1.q)={1*vdd} v(xcell12_1.qb)={0*vdd}
.ic v(xcell13_1.q)={0*vdd} v(xcell13_1.qb)={1*vdd}
.ic v(xcell14_1.q)={1*vdd} v(xcell14_1.qb)={0*vdd}
.ic v(xcell15_1.q)={0*vdd} v(xcell15_1.qb)={1*vdd}
.ic v(xcell0_2.q)={0*vdd} v(xcell0_2.qb)={1*vdd}
.ic v(xcell1_2.q)={1*vdd} v(xcell1_2.qb)={0*vdd}
.ic v(xcell2_2.q)={0*vdd} v(xcell2_2.qb)={1*vdd}
.ic v(xcell3_2.q)={1*vdd} v(xcell3_2.qb)={0*vdd}
.ic v(xcell4_2.q)={0*vdd} v(xcell4_2.qb)={1*vdd}
.ic v(xcell5_2.q)={1*vdd} v(xcell5_2.qb)={0*vdd}
.ic v(xcell6_2.q)={0*vdd} v(xcell6_2.qb)={1*vdd}
.ic v(xcell7_2.q)={1*vdd} v(xcell7_2.qb)={0*vdd}
.ic v(xcell8_2.q)={0*vdd} v(xcell8_2.qb)={1*vdd}
.ic v(xcell9_2.q)={1*vdd} v(xcell9_2.qb)={0*vdd}
.ic v(xcell10_2.q)={0*vdd} v(xcell10_2.qb)={1*vdd}
.ic v(xcell11_2.q)={1*vdd} v(xcell11_2.qb)={0*vdd}
.ic v(xcell12_2.q)={0*vdd} v(xcell12_2.qb)={1*vdd}
.ic v(xcell13_2.q)={1*vdd} v(xcell13_2.qb)={0*vdd}
.ic v(xcell14_2.q)={0*vdd} v(xcell14_2.qb)={1*vdd}
.ic v(xcell15_2.q)={1*vdd} v(xcell15_2.qb)={0*vdd}
.ic v(xcell0_3.q)={1*vdd} v(xcell0_3.qb)={0*vdd}
.ic v(xcell1_3.q)={0*vdd} v(xcell1_3.qb)={1*vdd}
.ic v(xcell2_3.q)={1*vdd} v(xcell2_3.qb)={0*vdd}
.ic v(xcell3_3.q)={0*vdd} v(xcell3_3.qb)={1*vdd}
.ic v(xcell4_3.q)={1*vdd} v(xcell4_3.qb)={0*vdd}
.ic v(xcell5_3.q)={0*vdd} v(xcell5_3.qb)={1*vdd}
.ic v(xcell6_3.q)={1*vdd} v(xcell6_3.qb)={0*vdd}
.ic v(xcell7_3.q)={0*vdd} v(xcell7_3.qb)={1*vdd}
.ic v(xcell8_3.q)={1*vdd} v(xcell8_3.qb)={0*vdd}
.ic v(xcell9_3.q)={0*vdd} v(xcell9_3.qb)={1*vdd}
.ic v(xcell10_3.q)={1*vdd} v(xcell10_3.qb)={0*vdd}
.ic v(xcell11_3.q)={0*vdd} v(xcell11_3.qb)={1*vdd}
.ic v(xcell12_3.q)={1*vdd} v(xcell12_3.qb)={0*vdd}
.ic v(xcell13_3.q)={0*vdd} v(xcell13_3.qb)={1*vdd}
.ic v(xcell14_3.q)={1*vdd} v(xcell14_3.qb)={0*vdd}
.ic v(xcell15_3.q)={0*vdd} v(xcell15_3.qb)={1*vdd}
.ic v(xcell0_4.q)={0*vdd} v(xcell0_4.qb)={1*vdd}
.ic v(xcell1_4.q)={1*vdd} v(xcell1_4.qb)={0*vdd}
.ic v(xcell2_4.q)={0*vdd} v(xcell2_4.qb)={1*vdd}
.ic v(xcell3_4.q)={1*vdd} v(xcell3_4.qb)={0*vdd}
.ic v(xcell4_4.q)={0*vdd} v(xcell4_4.qb)={1*vdd}
.ic v(xcell5_4.q)={1*vdd} v(xcell5_4.qb)={0*vdd}
.ic v(xcell6_4.q)={0*vdd} v(xcell6_4.qb)={1*vdd}
.ic v(xcell7_4.q)={1*vdd} v(xcell7_4.qb)={0*vdd}
.ic v(xcell8_4.q)={0*vdd} v(xcell8_4.qb)={1*vdd}
.ic v(xcell9_4.q)={1*vdd} v(xcell9_4.qb)={0*vdd}
.ic v(xcell10_4.q)={0*vdd} v(xcell10_4.qb)={1*vdd}
.ic v(xcell11_4.q)={1*vdd} v(xcell11_4.qb)={0*vdd}
.ic v(xcell12_4.q)={0*vdd} v(xcell12_4.qb)={1*vdd}
.ic v(xcell13_4.q)={1*vdd} v(xcell13_4.qb)={0*vdd}
.ic v(xcell14_4.q)={0*vdd} v(xcell14_4.qb)={1*vdd}
.ic v(xcell15_4.q)={1*vdd} v(xcell15_4.qb)={0*vdd}
.ic v(xcell0_5.q)={1*vdd} v(xcell0_5.qb)={0*vdd}
.ic v(xcell1_5.q)={0*vdd} v(xcell1_5.qb)={1*vdd}
.ic v(xcell2_5.q)={1*vdd} v(xcell2_5.qb)={0*vdd}
.ic v(xcell3_5.q)={0*vdd} v(xcell3_5.qb)={1*vdd}
.ic v(xcell4_5.q)={1*vdd} v(xcell4_5.qb)={0*vdd}
.ic v(xcell5_5.q)={0*vdd} v(xcell5_5.qb)={1*vdd}
.ic v(xcell6_5.q)={1*vdd} v(xcell6_5.qb)={0*vdd}
.ic v(xcell7_5.q)={0*vdd} v(xcell7_5.qb)={1*vdd}
.ic v(xcell8_5.q)={1*vdd} v(xcell8_5.qb)={0*vdd}
.ic v(xcell9_5.q)={0*vdd} v(xcell9_5.qb)={1*vdd}
.ic v(xcell10_5.q)={1*vdd} v(xcell10_5.qb)={0*vdd}
.ic v(xcell11_5.q)={0*vdd} v(xcell11_5.qb)={1*vdd}
.ic v(xcell12_5.q)={1*vdd} v(xcell12_5.qb)={0*vdd}
.ic v(xcell13_5.q)={0*vdd} v(xcell13_5.qb)={1*vdd}
.ic v(xcell14_5.q)={1*vdd} v(xcell14_5.qb)={0*vdd}
.ic v(xcell15_5.q)={0*vdd} v(xcell15_5.qb)={1*vdd}
.ic v(xcell0_6.q)={0*vdd} v(xcell0_6.qb)={1*vdd}
.ic v(xcell1_6.q)={1*vdd} v(xcell1_6.qb)={0*vdd}
.ic v(xcell2_6.q)={0*vdd} v(xcell2_6.qb)={1*vdd}
.ic v(xcell3_6.q)={1*vdd} v(xcell3_6.qb)={0*vdd}
.ic v(xcell4_6.q)={0*vdd} v(xcell4_6.qb)={1*vdd}
.ic v(xcell5_6.q)={1*vdd} v(xcell5_6.qb)={0*vdd}
.ic v(xcell6_6.q)={0*vdd} v(xcell6_6.qb)={1*vdd}
.ic v(xcell7_6.q)={1*vdd} v(xcell7_6.qb)={0*vdd}
.ic v(xcell8_6.q)={0*vdd} v(xcell8_6.qb)={1*vdd}
.ic v(xcell9_6.q)={1*vdd} v(xcell9_6.qb)={0*vdd}
.ic v(xcell10_6.q)={0*vdd} v(xcell10_6.qb)={1*vdd}
.ic v(xcell11_6.q)={1*vdd} v(xcell11_6.qb)={0*vdd}
.ic v(xcell12_6.q)={0*vdd} v(xcell12_6.qb)={1*vdd}
.ic v(xcell13_6.q)={1*vdd} v(xcell13_6.qb)={0*vdd}
.ic v(xcell14_6.q)={0*vdd} v(xcell14_6.qb)={1*vdd}
.ic v(xcell15_6.q)={1*vdd} v(xcell15_6.qb)={0*vdd}
.ic v(xcell0_7.q)={1*vdd} v(xcell0_7.qb)={0*vdd}
.ic v(xcell1_7.q)={0*vdd} v(xcell1_7.qb)={1*vdd}
.ic v(xcell2_7.q)={1*vdd} v(xcell2_7.qb)={0*vdd}
.ic v(xcell3_7.q)={0*vdd} v(xcell3_7.qb)={1*vdd}
.ic v(xcell4_7.q)={1*vdd} v(xcell4_7.qb)={0*vdd}
.ic v(xcell5_7.q)={0*vdd} v(xcell5_7.qb)={1*vdd}
.ic v(xcell6_7.q)={1*vdd} v(xcell6_7.qb)={0*vdd}
.ic v(xcell7_7.q)={0*vdd} v(xcell7_7.qb)={1*vdd}
.ic v(xcell8_7.q)={1*vdd} v(xcell8_7.qb)={0*vdd}
.ic v(xcell9_7.q)={0*vdd} v(xcell9_7.qb)={1*vdd}
.ic v(xcell10_7.q)={1*vdd} v(xcell10_7.qb)={0*vdd}
.ic v(xcell11_7.q)={0*vdd} v(xcell11_7.qb)={1*vdd}
.ic v(xcell12_7.q)={1*vdd} v(xcell12_7.qb)={0*vdd}
.ic v(xcell13_7.q)={0*vdd} v(xcell13_7.qb)={1*vdd}
.ic v(xcell14_7.q)={1*vdd} v(xcell14_7.qb)={0*vdd}
.ic v(xcell15_7.q)={0*vdd} v(xcell15_7.qb)={1*vdd}
.ic v(xcell0_8.q)={0*vdd} v(xcell0_8.qb)={1*vdd}
.ic v(xcell1_8.q)={1*vdd} v(xcell1_8.qb)={0*vdd}
.ic v(xcell2_8.q)={0*vdd} v(xcell2_8.qb)={1*vdd}
.ic v(xcell3_8.q)={1*vdd} v(xcell3_8.qb)={0*vdd}
.ic v(xcell4_8.q)={0*vdd} v(xcell4_8.qb)={1*vdd}
.ic v(xcell5_8.q)={1*vdd} v(xcell5_8.qb)={0*vdd}
.ic v(xcell6_8.q)={0*vdd} v(xcell6_8.qb)={1*vdd}
.ic v(xcell7_8.q)={1*vdd} v(xcell7_8.qb)={0*vdd}
.ic v(xcell8_8.q)={0*vdd} v(xcell8_8.qb)={1*vdd}
.ic v(xcell9_8.q)={1*vdd} v(xcell9_8.qb)={0*vdd}
.ic v(xcell10_8.q)={0*vdd} v(xcell10_8.qb)={1*vdd}
.ic v(xcell11_8.q)={1*vdd} v(xcell11_8.qb)={0*vdd}
.ic v(xcell12_8.q)={0*vdd} v(xcell12_8.qb)={1*vdd}
.ic v(xcell13_8.q)={1*vdd} v(xcell13_8.qb)={0*vdd}
.ic v(xcell14_8.q)={0*vdd} v(xcell14_8.qb)={1*vdd}
.ic v(xcell15_8.q)={1*vdd} v(xcell15_8.qb)={0*vdd}
.ic v(xcell0_9.q)={1*vdd} v(xcell0_9.qb)={0*vdd}
.ic v(xcell1_9.q)={0*vdd} v(xcell1_9.qb)={1*vdd}
.ic v(xcell2_9.q)={1*vdd} v(xcell2_9.qb)={0*vdd}
.ic v(xcell3_9.q)={0*vdd} v(xcell3_9.qb)={1*vdd}
.ic v(xcell4_9.q)={1*vdd} v(xcell4_9.qb)={0*vdd}
.ic v(xcell5_9.q)={0*vdd} v(xcell5_9.qb)={1*vdd}
.ic v(xcell6_9.q)={1*vdd} v(xcell6_9.qb)={0*vdd}
.ic v(xcell7_9.q)={0*vdd} v(xcell7_9.qb)={1*vdd}
.ic v(xcell8_9.q)={1*vdd} v(xcell8_9.qb)={0*vdd}
.ic v(xcell9_9.q)={0*vdd} v(xcell9_9.qb)={1*vdd}
.ic v(xcell10_9.q)={1*vdd} v(xcell10_9.qb)={0*vdd}
.ic v(xcell11_9.q)={0*vdd} v(xcell11_9.qb)={1*vdd}
.ic v(xcell12_9.q)={1*vdd} v(xcell12_9.qb)={0*vdd}
.ic v(xcell13_9.q)={0*vdd} v(xcell13_9.qb)={1*vdd}
.ic v(xcell14_9.q)={1*vdd} v(xcell14_9.qb)={0*vdd}
.ic v(xcell15_9.q)={0*vdd} v(xcell15_9.qb)={1*vdd}
.ic v(xcell0_10.q)={0*vdd} v(xcell0_10.qb)={1*vdd}
.ic v(xcell1_10.q)={1*vdd} v(xcell1_10.qb)={0*vdd}
.ic v(xcell2_10.q)={0*vdd} v(xcell2_10.qb)={1*vdd}
.ic v(xcell3_10.q)={1*vdd} v(xcell3_10.qb)={0*vdd}
.ic v(xcell4_10.q)={0*vdd} v(xcell4_10.qb)={1*vdd}
.ic v(xcell5_10.q)={1*vdd} v(xcell5_10.qb)={0*vdd}
.ic v(xcell6_10.q)={0*vdd} v(xcell6_10.qb)={1*vdd}
.ic v(xcell7_10.q)={1*vdd} v(xcell7_10.qb)={0*vdd}
.ic v(xcell8_10.q)={0*vdd} v(xcell8_10.qb)={1*vdd}
.ic v(xcell9_10.q)={1*vdd} v(xcell9_10.qb)={0*vdd}
.ic v(xcell10_10.q)={0*vdd} v(xcell10_10.qb)={1*vdd}
.ic v(xcell11_10.q)={1*vdd} v(xcell11_10.qb)={0*vdd}
.ic v(xcell12_10.q)={0*vdd} v(xcell12_10.qb)={1*vdd}
.ic v(xcell13_10.q)={1*vdd} v(xcell13_10.qb)={0*vdd}
.ic v(xcell14_10.q)={0*vdd} v(xcell14_10.qb)={1*vdd}
.ic v(xcell15_10.q)={1*vdd} v(xcell15_10.qb)={0*vdd}
.ic v(xcell0_11.q)={1*vdd} v(xcell0_11.qb)={0*vdd}
.ic v(xcell1_11.q)={0*vdd} v(xcell1_11.qb)={1*vdd}
.ic v(xcell2_11.q)={1*vdd} v(xcell2_11.qb)={0*vdd}
.ic v(xcell3_11.q)={0*vdd} v(xcell3_11.qb)={1*vdd}
.ic v(xcell4_11.q)={1*vdd} v(xcell4_11.qb)={0*vdd}
.ic v(xcell5_11.q)={0*vdd} v(xcell5_11.qb)={1*vdd}
.ic v(xcell6_11.q)={1*vdd} v(xcell6_11.qb)={0*vdd}
.ic v(xcell7_11.q)={0*vdd} v(xcell7_11.qb)={1*vdd}
.ic v(xcell8_11.q)={1*vdd} v(xcell8_11.qb)={0*vdd}
.ic v(xcell9_11.q)={0*vdd} v(xcell9_11.qb)={1*vdd}
.ic v(xcell10_11.q)={1*vdd} v(xcell10_11.qb)={0*vdd}
.ic v(xcell11_11.q)={0*vdd} v(xcell11_11.qb)={1*vdd}
.ic v(xcell12_11.q)={1*vdd} v(xcell12_11.qb)={0*vdd}
.ic v(xcell13_11.q)={0*vdd} v(xcell13_11.qb)={1*vdd}
.ic v(xcell14_11.q)={1*vdd} v(xcell14_11.qb)={0*vdd}
.ic v(xcell15_11.q)={0*vdd} v(xcell15_11.qb)={1*vdd}
.ic v(xcell0_12.q)={0*vdd} v(xcell0_12.qb)={1*vdd}
.ic v(xcell1_12.q)={1*vdd} v(xcell1_12.qb)={0*vdd}
.ic v(xcell2_12.q)={0*vdd} v(xcell2_12.qb)={1*vdd}
.ic v(xcell3_12.q)={1*vdd} v(xcell3_12.qb)={0*vdd}
.ic v(xcell4_12.q)={0*vdd} v(xcell4_12.qb)={1*vdd}
.ic v(xcell5_12.q)={1*vdd} v(xcell5_12.qb)={0*vdd}
.ic v(xcell6_12.q)={0*vdd} v(xcell6_12.qb)={1*vdd}
.ic v(xcell7_12.q)={1*vdd} v(xcell7_12.qb)={0*vdd}
.ic v(xcell8_12.q)={0*vdd} v(xcell8_12.qb)={1*vdd}
.ic v(xcell9_12.q)={1*vdd} v(xcell9_12.qb)={0*vdd}
.ic v(xcell10_12.q)={0*vdd} v(xcell10_12.qb)={1*vdd}
.ic v(xcell11_12.q)={1*vdd} v(xcell11_12.qb)={0*vdd}
.ic v(xcell12_12.q)={0*vdd} v(xcell12_12.qb)={1*vdd}
.ic v(xcell13_12.q)={1*vdd} v(xcell13_12.qb)={0*vdd}
.ic v(xcell14_12.q)={0*vdd} v(xcell14_12.qb)={1*vdd}
.ic v(xcell15_12.q)={1*vdd} v(xcell15_12.qb)={0*vdd}
.ic v(xcell0_13.q)={1*vdd} v(xcell0_13.qb)={0*vdd}
.ic v(xcell1_13.q)={0*vdd} v(xcell1_13.qb)={1*vdd}
.ic v(xcell2_13.q)={1*vdd} v(xcell2_13.qb)={0*vdd}
.ic v(xcell3_13.q)={0*vdd} v(xcell3_13.qb)={1*vdd}
.ic v(xcell4_13.q)={1*vdd} v(xcell4_13.qb)={0*vdd}
.ic v(xcell5_13.q)={0*vdd} v(xcell5_13.qb)={1*vdd}
.ic v(xcell6_13.q)={1*vdd} v(xcell6_13.qb)={0*vdd}
.ic v(xcell7_13.q)={0*vdd} v(xcell7_13.qb)={1*vdd}
.ic v(xcell8_13.q)={1*vdd} v(xcell8_13.qb)={0*vdd}
.ic v(xcell9_13.q)={0*vdd} v(xcell9_13.qb)={1*vdd}
.ic v(xcell10_13.q)={1*vdd} v(xcell10_13.qb)={0*vdd}
.ic v(xcell11_13.q)={0*vdd} v(xcell11_13.qb)={1*vdd}
.ic v(xcell12_13.q)={1*vdd} v(xcell12_13.qb)={0*vdd}
.ic v(xcell13_13.q)={0*vdd} v(xcell13_13.qb)={1*vdd}
.ic v(xcell14_13.q)={1*vdd} v(xcell14_13.qb)={0*vdd}
.ic v(xcell15_13.q)={0*vdd} v(xcell15_13.qb)={1*vdd}
.ic v(xcell0_14.q)={0*vdd} v(xcell0_14.qb)={1*vdd}
.ic v(xcell1_14.q)={1*vdd} v(xcell1_14.qb)={0*vdd}
.ic v(xcell2_14.q)={0*vdd} v(xcell2_14.qb)={1*vdd}
.ic v(xcell3_14.q)={1*vdd} v(xcell3_14.qb)={0*vdd}
.ic v(xcell4_14.q)={0*vdd} v(xcell4_14.qb)={1*vdd}
.ic v(xcell5_14.q)={1*vdd} v(xcell5_14.qb)={0*vdd}
.ic v(xcell6_14.q)={0*vdd} v(xcell6_14.qb)={1*vdd}
.ic v(xcell7_14.q)={1*vdd} v(xcell7_14.qb)={0*vdd}
.ic v(xcell8_14.q)={0*vdd} v(xcell8_14.qb)={1*vdd}
.ic v(xcell9_14.q)={1*vdd} v(xcell9_14.qb)={0*vdd}
.ic v(xcell10_14.q)={0*vdd} v(xcell10_14.qb)={1*vdd}
.ic v(xcell11_14.q)={1*vdd} v(xcell11_14.qb)={0*vdd}
.ic v(xcell12_14.q)={0*vdd} v(xcell12_14.qb)={1*vdd}
.ic v(xcell13_14.q)={1*vdd} v(xcell13_14.qb)={0*vdd}
.ic v(xcell14_14.q)={0*vdd} v(xcell14_14.qb)={1*vdd}
.ic v(xcell15_14.q)={1*vdd} v(xcell15_14.qb)={0*vdd}
.ic v(xcell0_15.q)={1*vdd} v(xcell0_15.qb)={0*vdd}
.ic v(xcell1_15.q)={0*vdd} v(xcell1_15.qb)={1*vdd}
.ic v(xcell2_15.q)={1*vdd} v(xcell2_15.qb)={0*vdd}
.ic v(xcell3_15.q)={0*vdd} v(xcell3_15.qb)={1*vdd}
.ic v(xcell4_15.q)={1*vdd} v(xcell4_15.qb)={0*vdd}
.ic v(xcell5_15.q)={0*vdd} v(xcell5_15.qb)={1*vdd}
.ic v(xcell6_15.q)={1*vdd} v(xcell6_15.qb)={0*vdd}
.ic v(xcell7_15.q)={0*vdd} v(xcell7_15.qb)={1*vdd}
.ic v(xcell8_15.q)={1*vdd} v(xcell8_15.qb)={0*vdd}
.ic v(xcell9_15.q)={0*vdd} v(xcell9_15.qb)={1*vdd}
.ic v(xcell10_15.q)={1*vdd} v(xcell10_15.qb)={0*vdd}
.ic v(xcell11_15.q)={0*vdd} v(xcell11_15.qb)={1*vdd}
.ic v(xcell12_15.q)={1*vdd} v(xcell12_15.qb)={0*vdd}
.ic v(xcell13_15.q)={0*vdd} v(xcell13_15.qb)={1*vdd}
.ic v(xcell14_15.q)={1*vdd} v(xcell14_15.qb)={0*vdd}
.ic v(xcell15_15.q)={0*vdd} v(xcell15_15.qb)={1*vdd}

* Take the idle current from a transient, after the start has settled.
.option method=gear reltol=1e-3
.tran 1n 60n uic
.save vdd#branch
.control
run
meas tran idle avg i(VDD) from=40n to=60n
let current_ua = -idle*1e6
print current_ua
.endc
.end
