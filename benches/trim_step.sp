trim_step bench (written by benches/make_decks.py)
.include $ROOT/spice/colslice.spice
.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/sae_gen.spice
.include $ROOT/trim/codes.spice

* sequencer as in spice/sequencer.spice, data flip-flops of the other 15 columns as clock loads
.subckt sequencer_column CLK RST_N EN WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 SAE PRE_N WL_EN RD WEN A_Q3 A_Q2 A_Q1 A_Q0 D_Q15 D_Q14 D_Q13 D_Q12 D_Q11 D_Q10 D_Q9 D_Q8 D_Q7 D_Q6 D_Q5 D_Q4 D_Q3 D_Q2 D_Q1 D_Q0 VDD VSS
X_10_ _03_ control_clock VDD VSS sg13g2_inv_1
X_11_ _01_ WE EN VDD VSS sg13g2_nor2b_1
X_12_ _02_ read_toggle _01_ VDD VSS sg13g2_xor2_1
X_13_ _09_ EN WE VDD VSS sg13g2_nand2_1
X_14_ _00_ write_toggle _09_ VDD VSS sg13g2_xnor2_1
X_15_ read_clear_n SAE RST_N VDD VSS sg13g2_nor2b_1
X_16_ _05_ A_Q2 A2 EN VDD VSS sg13g2_mux2_1
X_17_ _06_ A_Q1 A1 EN VDD VSS sg13g2_mux2_1
X_18_ _07_ A_Q0 A0 EN VDD VSS sg13g2_mux2_1
X_19_ _08_ A_Q3 A3 EN VDD VSS sg13g2_mux2_1
X_20_ _04_ control_clock VDD VSS sg13g2_inv_1
X_21_ read_toggle control_clock _02_ RST_N VDD VSS sg13g2_dfrbpq_1
X_22_ write_toggle_copy _04_ write_toggle RST_N VDD VSS sg13g2_dfrbpq_1
X_23_ read_toggle_copy _03_ read_toggle RST_N VDD VSS sg13g2_dfrbpq_1
X_24_ RD control_clock _01_ read_clear_n VDD VSS sg13g2_dfrbpq_1
X_25_ A_Q0 control_clock _07_ RST_N VDD VSS sg13g2_dfrbpq_1
X_26_ A_Q1 control_clock _06_ RST_N VDD VSS sg13g2_dfrbpq_1
X_27_ A_Q2 control_clock _05_ RST_N VDD VSS sg13g2_dfrbpq_1
X_28_ A_Q3 control_clock _08_ RST_N VDD VSS sg13g2_dfrbpq_1
X_29_CLKN X_29_clkneg data_clock VDD VSS sg13g2_inv_1
X_29_CLKP X_29_clkpos X_29_clkneg VDD VSS sg13g2_inv_1
X_30_CLKN X_30_clkneg data_clock VDD VSS sg13g2_inv_1
X_30_CLKP X_30_clkpos X_30_clkneg VDD VSS sg13g2_inv_1
X_31_CLKN X_31_clkneg data_clock VDD VSS sg13g2_inv_1
X_31_CLKP X_31_clkpos X_31_clkneg VDD VSS sg13g2_inv_1
X_32_CLKN X_32_clkneg data_clock VDD VSS sg13g2_inv_1
X_32_CLKP X_32_clkpos X_32_clkneg VDD VSS sg13g2_inv_1
X_33_CLKN X_33_clkneg data_clock VDD VSS sg13g2_inv_1
X_33_CLKP X_33_clkpos X_33_clkneg VDD VSS sg13g2_inv_1
X_34_CLKN X_34_clkneg data_clock VDD VSS sg13g2_inv_1
X_34_CLKP X_34_clkpos X_34_clkneg VDD VSS sg13g2_inv_1
X_35_CLKN X_35_clkneg data_clock VDD VSS sg13g2_inv_1
X_35_CLKP X_35_clkpos X_35_clkneg VDD VSS sg13g2_inv_1
X_36_CLKN X_36_clkneg data_clock VDD VSS sg13g2_inv_1
X_36_CLKP X_36_clkpos X_36_clkneg VDD VSS sg13g2_inv_1
X_37_CLKN X_37_clkneg data_clock VDD VSS sg13g2_inv_1
X_37_CLKP X_37_clkpos X_37_clkneg VDD VSS sg13g2_inv_1
X_38_CLKN X_38_clkneg data_clock VDD VSS sg13g2_inv_1
X_38_CLKP X_38_clkpos X_38_clkneg VDD VSS sg13g2_inv_1
X_39_CLKN X_39_clkneg data_clock VDD VSS sg13g2_inv_1
X_39_CLKP X_39_clkpos X_39_clkneg VDD VSS sg13g2_inv_1
X_40_CLKN X_40_clkneg data_clock VDD VSS sg13g2_inv_1
X_40_CLKP X_40_clkpos X_40_clkneg VDD VSS sg13g2_inv_1
X_41_CLKN X_41_clkneg data_clock VDD VSS sg13g2_inv_1
X_41_CLKP X_41_clkpos X_41_clkneg VDD VSS sg13g2_inv_1
X_42_CLKN X_42_clkneg data_clock VDD VSS sg13g2_inv_1
X_42_CLKP X_42_clkpos X_42_clkneg VDD VSS sg13g2_inv_1
X_43_CLKN X_43_clkneg data_clock VDD VSS sg13g2_inv_1
X_43_CLKP X_43_clkpos X_43_clkneg VDD VSS sg13g2_inv_1
X_44_ D_Q15 data_clock D15 RST_N VDD VSS sg13g2_dfrbpq_1
X_45_ write_toggle control_clock _00_ RST_N VDD VSS sg13g2_dfrbpq_1
Xcontrol_clock_buffer control_clock CLK VDD VSS sg13g2_buf_8
Xdata_clock_buffer data_clock write_clock VDD VSS sg13g2_buf_4
Xdata_clock_gate write_clock CLK write_request VDD VSS sg13g2_lgcp_1
Xprecharge_delay_first write_active_half write_active VDD VSS sg13g2_dlygate4sd3_1
Xprecharge_delay_second write_active_delayed write_active_half VDD VSS sg13g2_dlygate4sd3_1
Xprecharge_driver PRE_N precharge_on VDD VSS sg13g2_inv_8
Xprecharge_gate precharge_on RD write_active read_phase write_active_delayed VDD VSS sg13g2_nor4_2
Xread_phase_gate read_phase read_toggle read_toggle_copy VDD VSS sg13g2_xor2_1
Xwordline_gate WL_EN write_active RD VDD VSS sg13g2_or2_2
Xwrite_driver WEN write_enable VDD VSS sg13g2_buf_8
Xwrite_gate write_enable precharge_on write_active VDD VSS sg13g2_nor2b_1
Xwrite_phase_gate write_active write_toggle write_toggle_copy VDD VSS sg13g2_xor2_1
Xwrite_request_gate write_request EN WE VDD VSS sg13g2_and2_1
.ends sequencer_column

* supplies: macro, and drivers with loads
VDD vdd 0 {vdd}
VIO vddio 0 {vdd}

* clock through a kit buffer, 100 ps edges
VCLK clk_src 0 pulse(0 {vdd} 9.950n 0.1n 0.1n 9.900n 20.0n)
XBCLK clk clk_src vddio 0 sg13g2_buf_4
VRST rst_src 0 pwl(0 0 5.0n 0 5.1n {vdd})
XBRST rst_n rst_src vddio 0 sg13g2_buf_1

* control, address and data through kit buffers
VEN en_src 0 pwl(0 0 1.000n {0} 1.100n {vdd})
XBEN en en_src vddio 0 sg13g2_buf_1
VWE we_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 40.000n {vdd} 40.100n {0})
XBWE we we_src vddio 0 sg13g2_buf_1
VA0 a0_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 40.000n {0} 40.100n {vdd})
XBA0 a0 a0_src vddio 0 sg13g2_buf_1
VA1 a1_src 0 pwl(0 0 1.000n {0} 1.100n {vdd})
XBA1 a1 a1_src vddio 0 sg13g2_buf_1
VA2 a2_src 0 pwl(0 0 1.000n {0} 1.100n {vdd})
XBA2 a2 a2_src vddio 0 sg13g2_buf_1
VA3 a3_src 0 pwl(0 0 1.000n {0} 1.100n {vdd})
XBA3 a3 a3_src vddio 0 sg13g2_buf_1
VD15 d15_src 0 pwl(0 0 20.000n {0} 20.100n {vdd})
XBD15 d15 d15_src vddio 0 sg13g2_buf_1

* trim pins, from the committed table unless a cycle sets its own code
VTRIM0 trim0_src 0 pwl(0 0 60.000n {0} 60.100n {vdd} 80.000n {vdd} 80.100n {0} 100.000n {0} 100.100n {vdd} 120.000n {vdd} 120.100n {0} 140.000n {0} 140.100n {vdd} 160.000n {vdd} 160.100n {0} 180.000n {0} 180.100n {vdd})
XBTRIM0 trim0 trim0_src vddio 0 sg13g2_buf_1
VTRIM1 trim1_src 0 pwl(0 0 80.000n {0} 80.100n {vdd} 120.000n {vdd} 120.100n {0} 160.000n {0} 160.100n {vdd})
XBTRIM1 trim1 trim1_src vddio 0 sg13g2_buf_1
VTRIM2 trim2_src 0 pwl(0 0 120.000n {0} 120.100n {vdd})
XBTRIM2 trim2 trim2_src vddio 0 sg13g2_buf_1

* critical column and the shared periphery as transistors
XSEQ clk rst_n en we a3 a2 a1 a0 d15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sae pre_n wl_en rd wen a_q3 a_q2 a_q1 a_q0 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 vdd 0 sequencer_column
XDEC a_q3 a_q2 a_q1 a_q0 wl_en pre_n sae_wl dwl_en_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder
XSG rd pre_n dwl_en_n trim2 trim1 trim0 sae_wl sae sae_n vdd 0 sae_gen
XCOL15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen d_q15 sae sae_n q15 bl15 blb15 vdd 0 colslice

* the other 15 columns as loads
XCLWL0 wl0 0 cparasitic c=82.20f
XCLWL1 wl1 0 cparasitic c=82.20f
XCLWL2 wl2 0 cparasitic c=82.20f
XCLWL3 wl3 0 cparasitic c=82.20f
XCLWL4 wl4 0 cparasitic c=82.20f
XCLWL5 wl5 0 cparasitic c=82.20f
XCLWL6 wl6 0 cparasitic c=82.20f
XCLWL7 wl7 0 cparasitic c=82.20f
XCLWL8 wl8 0 cparasitic c=82.20f
XCLWL9 wl9 0 cparasitic c=82.20f
XCLWL10 wl10 0 cparasitic c=82.20f
XCLWL11 wl11 0 cparasitic c=82.20f
XCLWL12 wl12 0 cparasitic c=82.20f
XCLWL13 wl13 0 cparasitic c=82.20f
XCLWL14 wl14 0 cparasitic c=82.20f
XCLWL15 wl15 0 cparasitic c=82.20f
XCLPRE_N pre_n 0 cparasitic c=116.2f
XCLWEN wen 0 cparasitic c=340.1f
XCLSAE sae 0 cparasitic c=191.1f
XCLSAE_N sae_n 0 cparasitic c=225.3f

* Q load of column 15
XLQ15 qload15 q15 vddio 0 sg13g2_buf_1
CLQ15 q15 0 10f

* storage nodes start as a checkerboard, Q latches at 0x0000
.ic v(xcol15.xcell0_q)={vdd} v(xcol15.xcell0_qb)=0
.ic v(xcol15.xcell1_q)=0 v(xcol15.xcell1_qb)={vdd}
.ic v(xcol15.xcell2_q)={vdd} v(xcol15.xcell2_qb)=0
.ic v(xcol15.xcell3_q)=0 v(xcol15.xcell3_qb)={vdd}
.ic v(xcol15.xcell4_q)={vdd} v(xcol15.xcell4_qb)=0
.ic v(xcol15.xcell5_q)=0 v(xcol15.xcell5_qb)={vdd}
.ic v(xcol15.xcell6_q)={vdd} v(xcol15.xcell6_qb)=0
.ic v(xcol15.xcell7_q)=0 v(xcol15.xcell7_qb)={vdd}
.ic v(xcol15.xcell8_q)={vdd} v(xcol15.xcell8_qb)=0
.ic v(xcol15.xcell9_q)=0 v(xcol15.xcell9_qb)={vdd}
.ic v(xcol15.xcell10_q)={vdd} v(xcol15.xcell10_qb)=0
.ic v(xcol15.xcell11_q)=0 v(xcol15.xcell11_qb)={vdd}
.ic v(xcol15.xcell12_q)={vdd} v(xcol15.xcell12_qb)=0
.ic v(xcol15.xcell13_q)=0 v(xcol15.xcell13_qb)={vdd}
.ic v(xcol15.xcell14_q)={vdd} v(xcol15.xcell14_qb)=0
.ic v(xcol15.xcell15_q)=0 v(xcol15.xcell15_qb)={vdd}
.ic v(xcol15.xsa_ql)=0 v(xcol15.xsa_qb)={vdd}
* replica bitline precharged, so no sense enable fires at the start
.ic v(xsg.rbl)={vdd}

* time-step guide, not connected to the circuit
VGUIDE guide 0 pwl(
+ 0 0 5.000n 1m 5.025n 0m 5.050n 1m 5.075n 0m 5.100n 1m 5.125n 0m 5.150n 1m
+ 5.175n 0m 5.200n 1m 5.225n 0m 5.250n 1m 5.275n 0m 5.300n 1m 5.325n 0m 5.350n 1m
+ 5.375n 0m 5.400n 1m 5.425n 0m 5.450n 1m 5.475n 0m 5.500n 1m 5.525n 0m 5.550n 1m
+ 5.575n 0m 5.600n 1m 5.625n 0m 5.650n 1m 5.675n 0m 5.700n 1m 5.725n 0m 5.750n 1m
+ 5.775n 0m 5.800n 1m 5.825n 0m 5.850n 1m 5.875n 0m 5.900n 1m 5.925n 0m 5.950n 1m
+ 5.975n 0m 6.000n 1m 6.025n 0m 6.050n 1m 6.075n 0m 6.100n 1m 6.125n 0m 6.150n 1m
+ 6.175n 0m 6.200n 1m 6.225n 0m 6.250n 1m 6.275n 0m 6.300n 1m 6.325n 0m 6.350n 1m
+ 6.375n 0m 6.400n 1m 6.425n 0m 6.450n 1m 6.475n 0m 50.200n 1m 50.225n 0m 50.250n 1m
+ 50.275n 0m 50.300n 1m 50.325n 0m 50.350n 1m 50.375n 0m 50.400n 1m 50.425n 0m 50.450n 1m
+ 50.475n 0m 50.500n 1m 50.525n 0m 50.550n 1m 50.575n 0m 50.600n 1m 50.625n 0m 50.650n 1m
+ 50.675n 0m 50.700n 1m 50.725n 0m 50.750n 1m 50.775n 0m 50.800n 1m 50.825n 0m 50.850n 1m
+ 50.875n 0m 50.900n 1m 50.925n 0m 50.950n 1m 50.975n 0m 51.000n 1m 51.025n 0m 51.050n 1m
+ 51.075n 0m 51.100n 1m 51.125n 0m 51.150n 1m 51.175n 0m 51.200n 1m 51.225n 0m 51.250n 1m
+ 51.275n 0m 51.300n 1m 51.325n 0m 51.350n 1m 51.375n 0m 51.400n 1m 51.425n 0m 51.450n 1m
+ 51.475n 0m 51.500n 1m 51.525n 0m 51.550n 1m 51.575n 0m 51.600n 1m 51.625n 0m 51.650n 1m
+ 51.675n 0m 51.700n 1m 51.725n 0m 51.750n 1m 51.775n 0m 51.800n 1m 51.825n 0m 51.850n 1m
+ 51.875n 0m 51.900n 1m 51.925n 0m 51.950n 1m 51.975n 0m 52.000n 1m 52.025n 0m 52.050n 1m
+ 52.075n 0m 52.100n 1m 52.125n 0m 52.150n 1m 52.175n 0m 52.200n 1m 52.225n 0m 52.250n 1m
+ 52.275n 0m 52.300n 1m 52.325n 0m 52.350n 1m 52.375n 0m 52.400n 1m 52.425n 0m 52.450n 1m
+ 52.475n 0m 52.500n 1m 52.525n 0m 52.550n 1m 52.575n 0m 52.600n 1m 52.625n 0m 52.650n 1m
+ 52.675n 0m 52.700n 1m 52.725n 0m 52.750n 1m 52.775n 0m 52.800n 1m 52.825n 0m 52.850n 1m
+ 52.875n 0m 52.900n 1m 52.925n 0m 52.950n 1m 52.975n 0m 53.000n 1m 53.025n 0m 53.050n 1m
+ 53.075n 0m 53.100n 1m 53.125n 0m 53.150n 1m 53.175n 0m 53.200n 1m 53.225n 0m 53.250n 1m
+ 53.275n 0m 53.300n 1m 53.325n 0m 53.350n 1m 53.375n 0m 53.400n 1m 70.200n 0m 70.225n 1m
+ 70.250n 0m 70.275n 1m 70.300n 0m 70.325n 1m 70.350n 0m 70.375n 1m 70.400n 0m 70.425n 1m
+ 70.450n 0m 70.475n 1m 70.500n 0m 70.525n 1m 70.550n 0m 70.575n 1m 70.600n 0m 70.625n 1m
+ 70.650n 0m 70.675n 1m 70.700n 0m 70.725n 1m 70.750n 0m 70.775n 1m 70.800n 0m 70.825n 1m
+ 70.850n 0m 70.875n 1m 70.900n 0m 70.925n 1m 70.950n 0m 70.975n 1m 71.000n 0m 71.025n 1m
+ 71.050n 0m 71.075n 1m 71.100n 0m 71.125n 1m 71.150n 0m 71.175n 1m 71.200n 0m 71.225n 1m
+ 71.250n 0m 71.275n 1m 71.300n 0m 71.325n 1m 71.350n 0m 71.375n 1m 71.400n 0m 71.425n 1m
+ 71.450n 0m 71.475n 1m 71.500n 0m 71.525n 1m 71.550n 0m 71.575n 1m 71.600n 0m 71.625n 1m
+ 71.650n 0m 71.675n 1m 71.700n 0m 71.725n 1m 71.750n 0m 71.775n 1m 71.800n 0m 71.825n 1m
+ 71.850n 0m 71.875n 1m 71.900n 0m 71.925n 1m 71.950n 0m 71.975n 1m 72.000n 0m 72.025n 1m
+ 72.050n 0m 72.075n 1m 72.100n 0m 72.125n 1m 72.150n 0m 72.175n 1m 72.200n 0m 72.225n 1m
+ 72.250n 0m 72.275n 1m 72.300n 0m 72.325n 1m 72.350n 0m 72.375n 1m 72.400n 0m 72.425n 1m
+ 72.450n 0m 72.475n 1m 72.500n 0m 72.525n 1m 72.550n 0m 72.575n 1m 72.600n 0m 72.625n 1m
+ 72.650n 0m 72.675n 1m 72.700n 0m 72.725n 1m 72.750n 0m 72.775n 1m 72.800n 0m 72.825n 1m
+ 72.850n 0m 72.875n 1m 72.900n 0m 72.925n 1m 72.950n 0m 72.975n 1m 73.000n 0m 73.025n 1m
+ 73.050n 0m 73.075n 1m 73.100n 0m 73.125n 1m 73.150n 0m 73.175n 1m 73.200n 0m 73.225n 1m
+ 73.250n 0m 73.275n 1m 73.300n 0m 73.325n 1m 73.350n 0m 73.375n 1m 90.200n 0m 90.225n 1m
+ 90.250n 0m 90.275n 1m 90.300n 0m 90.325n 1m 90.350n 0m 90.375n 1m 90.400n 0m 90.425n 1m
+ 90.450n 0m 90.475n 1m 90.500n 0m 90.525n 1m 90.550n 0m 90.575n 1m 90.600n 0m 90.625n 1m
+ 90.650n 0m 90.675n 1m 90.700n 0m 90.725n 1m 90.750n 0m 90.775n 1m 90.800n 0m 90.825n 1m
+ 90.850n 0m 90.875n 1m 90.900n 0m 90.925n 1m 90.950n 0m 90.975n 1m 91.000n 0m 91.025n 1m
+ 91.050n 0m 91.075n 1m 91.100n 0m 91.125n 1m 91.150n 0m 91.175n 1m 91.200n 0m 91.225n 1m
+ 91.250n 0m 91.275n 1m 91.300n 0m 91.325n 1m 91.350n 0m 91.375n 1m 91.400n 0m 91.425n 1m
+ 91.450n 0m 91.475n 1m 91.500n 0m 91.525n 1m 91.550n 0m 91.575n 1m 91.600n 0m 91.625n 1m
+ 91.650n 0m 91.675n 1m 91.700n 0m 91.725n 1m 91.750n 0m 91.775n 1m 91.800n 0m 91.825n 1m
+ 91.850n 0m 91.875n 1m 91.900n 0m 91.925n 1m 91.950n 0m 91.975n 1m 92.000n 0m 92.025n 1m
+ 92.050n 0m 92.075n 1m 92.100n 0m 92.125n 1m 92.150n 0m 92.175n 1m 92.200n 0m 92.225n 1m
+ 92.250n 0m 92.275n 1m 92.300n 0m 92.325n 1m 92.350n 0m 92.375n 1m 92.400n 0m 92.425n 1m
+ 92.450n 0m 92.475n 1m 92.500n 0m 92.525n 1m 92.550n 0m 92.575n 1m 92.600n 0m 92.625n 1m
+ 92.650n 0m 92.675n 1m 92.700n 0m 92.725n 1m 92.750n 0m 92.775n 1m 92.800n 0m 92.825n 1m
+ 92.850n 0m 92.875n 1m 92.900n 0m 92.925n 1m 92.950n 0m 92.975n 1m 93.000n 0m 93.025n 1m
+ 93.050n 0m 93.075n 1m 93.100n 0m 93.125n 1m 93.150n 0m 93.175n 1m 93.200n 0m 93.225n 1m
+ 93.250n 0m 93.275n 1m 93.300n 0m 93.325n 1m 93.350n 0m 93.375n 1m 110.200n 0m 110.225n 1m
+ 110.250n 0m 110.275n 1m 110.300n 0m 110.325n 1m 110.350n 0m 110.375n 1m 110.400n 0m 110.425n 1m
+ 110.450n 0m 110.475n 1m 110.500n 0m 110.525n 1m 110.550n 0m 110.575n 1m 110.600n 0m 110.625n 1m
+ 110.650n 0m 110.675n 1m 110.700n 0m 110.725n 1m 110.750n 0m 110.775n 1m 110.800n 0m 110.825n 1m
+ 110.850n 0m 110.875n 1m 110.900n 0m 110.925n 1m 110.950n 0m 110.975n 1m 111.000n 0m 111.025n 1m
+ 111.050n 0m 111.075n 1m 111.100n 0m 111.125n 1m 111.150n 0m 111.175n 1m 111.200n 0m 111.225n 1m
+ 111.250n 0m 111.275n 1m 111.300n 0m 111.325n 1m 111.350n 0m 111.375n 1m 111.400n 0m 111.425n 1m
+ 111.450n 0m 111.475n 1m 111.500n 0m 111.525n 1m 111.550n 0m 111.575n 1m 111.600n 0m 111.625n 1m
+ 111.650n 0m 111.675n 1m 111.700n 0m 111.725n 1m 111.750n 0m 111.775n 1m 111.800n 0m 111.825n 1m
+ 111.850n 0m 111.875n 1m 111.900n 0m 111.925n 1m 111.950n 0m 111.975n 1m 112.000n 0m 112.025n 1m
+ 112.050n 0m 112.075n 1m 112.100n 0m 112.125n 1m 112.150n 0m 112.175n 1m 112.200n 0m 112.225n 1m
+ 112.250n 0m 112.275n 1m 112.300n 0m 112.325n 1m 112.350n 0m 112.375n 1m 112.400n 0m 112.425n 1m
+ 112.450n 0m 112.475n 1m 112.500n 0m 112.525n 1m 112.550n 0m 112.575n 1m 112.600n 0m 112.625n 1m
+ 112.650n 0m 112.675n 1m 112.700n 0m 112.725n 1m 112.750n 0m 112.775n 1m 112.800n 0m 112.825n 1m
+ 112.850n 0m 112.875n 1m 112.900n 0m 112.925n 1m 112.950n 0m 112.975n 1m 113.000n 0m 113.025n 1m
+ 113.050n 0m 113.075n 1m 113.100n 0m 113.125n 1m 113.150n 0m 113.175n 1m 113.200n 0m 113.225n 1m
+ 113.250n 0m 113.275n 1m 113.300n 0m 113.325n 1m 113.350n 0m 113.375n 1m 130.200n 0m 130.225n 1m
+ 130.250n 0m 130.275n 1m 130.300n 0m 130.325n 1m 130.350n 0m 130.375n 1m 130.400n 0m 130.425n 1m
+ 130.450n 0m 130.475n 1m 130.500n 0m 130.525n 1m 130.550n 0m 130.575n 1m 130.600n 0m 130.625n 1m
+ 130.650n 0m 130.675n 1m 130.700n 0m 130.725n 1m 130.750n 0m 130.775n 1m 130.800n 0m 130.825n 1m
+ 130.850n 0m 130.875n 1m 130.900n 0m 130.925n 1m 130.950n 0m 130.975n 1m 131.000n 0m 131.025n 1m
+ 131.050n 0m 131.075n 1m 131.100n 0m 131.125n 1m 131.150n 0m 131.175n 1m 131.200n 0m 131.225n 1m
+ 131.250n 0m 131.275n 1m 131.300n 0m 131.325n 1m 131.350n 0m 131.375n 1m 131.400n 0m 131.425n 1m
+ 131.450n 0m 131.475n 1m 131.500n 0m 131.525n 1m 131.550n 0m 131.575n 1m 131.600n 0m 131.625n 1m
+ 131.650n 0m 131.675n 1m 131.700n 0m 131.725n 1m 131.750n 0m 131.775n 1m 131.800n 0m 131.825n 1m
+ 131.850n 0m 131.875n 1m 131.900n 0m 131.925n 1m 131.950n 0m 131.975n 1m 132.000n 0m 132.025n 1m
+ 132.050n 0m 132.075n 1m 132.100n 0m 132.125n 1m 132.150n 0m 132.175n 1m 132.200n 0m 132.225n 1m
+ 132.250n 0m 132.275n 1m 132.300n 0m 132.325n 1m 132.350n 0m 132.375n 1m 132.400n 0m 132.425n 1m
+ 132.450n 0m 132.475n 1m 132.500n 0m 132.525n 1m 132.550n 0m 132.575n 1m 132.600n 0m 132.625n 1m
+ 132.650n 0m 132.675n 1m 132.700n 0m 132.725n 1m 132.750n 0m 132.775n 1m 132.800n 0m 132.825n 1m
+ 132.850n 0m 132.875n 1m 132.900n 0m 132.925n 1m 132.950n 0m 132.975n 1m 133.000n 0m 133.025n 1m
+ 133.050n 0m 133.075n 1m 133.100n 0m 133.125n 1m 133.150n 0m 133.175n 1m 133.200n 0m 133.225n 1m
+ 133.250n 0m 133.275n 1m 133.300n 0m 133.325n 1m 133.350n 0m 133.375n 1m 150.200n 0m 150.225n 1m
+ 150.250n 0m 150.275n 1m 150.300n 0m 150.325n 1m 150.350n 0m 150.375n 1m 150.400n 0m 150.425n 1m
+ 150.450n 0m 150.475n 1m 150.500n 0m 150.525n 1m 150.550n 0m 150.575n 1m 150.600n 0m 150.625n 1m
+ 150.650n 0m 150.675n 1m 150.700n 0m 150.725n 1m 150.750n 0m 150.775n 1m 150.800n 0m 150.825n 1m
+ 150.850n 0m 150.875n 1m 150.900n 0m 150.925n 1m 150.950n 0m 150.975n 1m 151.000n 0m 151.025n 1m
+ 151.050n 0m 151.075n 1m 151.100n 0m 151.125n 1m 151.150n 0m 151.175n 1m 151.200n 0m 151.225n 1m
+ 151.250n 0m 151.275n 1m 151.300n 0m 151.325n 1m 151.350n 0m 151.375n 1m 151.400n 0m 151.425n 1m
+ 151.450n 0m 151.475n 1m 151.500n 0m 151.525n 1m 151.550n 0m 151.575n 1m 151.600n 0m 151.625n 1m
+ 151.650n 0m 151.675n 1m 151.700n 0m 151.725n 1m 151.750n 0m 151.775n 1m 151.800n 0m 151.825n 1m
+ 151.850n 0m 151.875n 1m 151.900n 0m 151.925n 1m 151.950n 0m 151.975n 1m 152.000n 0m 152.025n 1m
+ 152.050n 0m 152.075n 1m 152.100n 0m 152.125n 1m 152.150n 0m 152.175n 1m 152.200n 0m 152.225n 1m
+ 152.250n 0m 152.275n 1m 152.300n 0m 152.325n 1m 152.350n 0m 152.375n 1m 152.400n 0m 152.425n 1m
+ 152.450n 0m 152.475n 1m 152.500n 0m 152.525n 1m 152.550n 0m 152.575n 1m 152.600n 0m 152.625n 1m
+ 152.650n 0m 152.675n 1m 152.700n 0m 152.725n 1m 152.750n 0m 152.775n 1m 152.800n 0m 152.825n 1m
+ 152.850n 0m 152.875n 1m 152.900n 0m 152.925n 1m 152.950n 0m 152.975n 1m 153.000n 0m 153.025n 1m
+ 153.050n 0m 153.075n 1m 153.100n 0m 153.125n 1m 153.150n 0m 153.175n 1m 153.200n 0m 153.225n 1m
+ 153.250n 0m 153.275n 1m 153.300n 0m 153.325n 1m 153.350n 0m 153.375n 1m 170.200n 0m 170.225n 1m
+ 170.250n 0m 170.275n 1m 170.300n 0m 170.325n 1m 170.350n 0m 170.375n 1m 170.400n 0m 170.425n 1m
+ 170.450n 0m 170.475n 1m 170.500n 0m 170.525n 1m 170.550n 0m 170.575n 1m 170.600n 0m 170.625n 1m
+ 170.650n 0m 170.675n 1m 170.700n 0m 170.725n 1m 170.750n 0m 170.775n 1m 170.800n 0m 170.825n 1m
+ 170.850n 0m 170.875n 1m 170.900n 0m 170.925n 1m 170.950n 0m 170.975n 1m 171.000n 0m 171.025n 1m
+ 171.050n 0m 171.075n 1m 171.100n 0m 171.125n 1m 171.150n 0m 171.175n 1m 171.200n 0m 171.225n 1m
+ 171.250n 0m 171.275n 1m 171.300n 0m 171.325n 1m 171.350n 0m 171.375n 1m 171.400n 0m 171.425n 1m
+ 171.450n 0m 171.475n 1m 171.500n 0m 171.525n 1m 171.550n 0m 171.575n 1m 171.600n 0m 171.625n 1m
+ 171.650n 0m 171.675n 1m 171.700n 0m 171.725n 1m 171.750n 0m 171.775n 1m 171.800n 0m 171.825n 1m
+ 171.850n 0m 171.875n 1m 171.900n 0m 171.925n 1m 171.950n 0m 171.975n 1m 172.000n 0m 172.025n 1m
+ 172.050n 0m 172.075n 1m 172.100n 0m 172.125n 1m 172.150n 0m 172.175n 1m 172.200n 0m 172.225n 1m
+ 172.250n 0m 172.275n 1m 172.300n 0m 172.325n 1m 172.350n 0m 172.375n 1m 172.400n 0m 172.425n 1m
+ 172.450n 0m 172.475n 1m 172.500n 0m 172.525n 1m 172.550n 0m 172.575n 1m 172.600n 0m 172.625n 1m
+ 172.650n 0m 172.675n 1m 172.700n 0m 172.725n 1m 172.750n 0m 172.775n 1m 172.800n 0m 172.825n 1m
+ 172.850n 0m 172.875n 1m 172.900n 0m 172.925n 1m 172.950n 0m 172.975n 1m 173.000n 0m 173.025n 1m
+ 173.050n 0m 173.075n 1m 173.100n 0m 173.125n 1m 173.150n 0m 173.175n 1m 173.200n 0m 173.225n 1m
+ 173.250n 0m 173.275n 1m 173.300n 0m 173.325n 1m 173.350n 0m 173.375n 1m 190.200n 0m 190.225n 1m
+ 190.250n 0m 190.275n 1m 190.300n 0m 190.325n 1m 190.350n 0m 190.375n 1m 190.400n 0m 190.425n 1m
+ 190.450n 0m 190.475n 1m 190.500n 0m 190.525n 1m 190.550n 0m 190.575n 1m 190.600n 0m 190.625n 1m
+ 190.650n 0m 190.675n 1m 190.700n 0m 190.725n 1m 190.750n 0m 190.775n 1m 190.800n 0m 190.825n 1m
+ 190.850n 0m 190.875n 1m 190.900n 0m 190.925n 1m 190.950n 0m 190.975n 1m 191.000n 0m 191.025n 1m
+ 191.050n 0m 191.075n 1m 191.100n 0m 191.125n 1m 191.150n 0m 191.175n 1m 191.200n 0m 191.225n 1m
+ 191.250n 0m 191.275n 1m 191.300n 0m 191.325n 1m 191.350n 0m 191.375n 1m 191.400n 0m 191.425n 1m
+ 191.450n 0m 191.475n 1m 191.500n 0m 191.525n 1m 191.550n 0m 191.575n 1m 191.600n 0m 191.625n 1m
+ 191.650n 0m 191.675n 1m 191.700n 0m 191.725n 1m 191.750n 0m 191.775n 1m 191.800n 0m 191.825n 1m
+ 191.850n 0m 191.875n 1m 191.900n 0m 191.925n 1m 191.950n 0m 191.975n 1m 192.000n 0m 192.025n 1m
+ 192.050n 0m 192.075n 1m 192.100n 0m 192.125n 1m 192.150n 0m 192.175n 1m 192.200n 0m 192.225n 1m
+ 192.250n 0m 192.275n 1m 192.300n 0m 192.325n 1m 192.350n 0m 192.375n 1m 192.400n 0m 192.425n 1m
+ 192.450n 0m 192.475n 1m 192.500n 0m 192.525n 1m 192.550n 0m 192.575n 1m 192.600n 0m 192.625n 1m
+ 192.650n 0m 192.675n 1m 192.700n 0m 192.725n 1m 192.750n 0m 192.775n 1m 192.800n 0m 192.825n 1m
+ 192.850n 0m 192.875n 1m 192.900n 0m 192.925n 1m 192.950n 0m 192.975n 1m 193.000n 0m 193.025n 1m
+ 193.050n 0m 193.075n 1m 193.100n 0m 193.125n 1m 193.150n 0m 193.175n 1m 193.200n 0m 193.225n 1m
+ 193.250n 0m 193.275n 1m 193.300n 0m 193.325n 1m 193.350n 0m 193.375n 1m
+ )
RGUIDE guide 0 1meg

.save v(bl15) v(blb15) v(sae) v(vdd)
.option method=gear reltol=1e-3 vntol=1e-4 abstol=1e-9
.tran 0.2n 194.5n 0 1.0n uic

.control
run
meas tran vddnow find v(vdd) at=2n
let half = 0.5*vddnow
meas tran tsae0 when v(sae)=$&half rise=1 from=50.000n
meas tran bl0 find v(bl15) at=$&tsae0
meas tran blb0 find v(blb15) at=$&tsae0
let split0 = (blb0 - bl0)*1e3
print split0
meas tran tsae1 when v(sae)=$&half rise=1 from=70.000n
meas tran bl1 find v(bl15) at=$&tsae1
meas tran blb1 find v(blb15) at=$&tsae1
let split1 = (blb1 - bl1)*1e3
print split1
meas tran tsae2 when v(sae)=$&half rise=1 from=90.000n
meas tran bl2 find v(bl15) at=$&tsae2
meas tran blb2 find v(blb15) at=$&tsae2
let split2 = (blb2 - bl2)*1e3
print split2
meas tran tsae3 when v(sae)=$&half rise=1 from=110.000n
meas tran bl3 find v(bl15) at=$&tsae3
meas tran blb3 find v(blb15) at=$&tsae3
let split3 = (blb3 - bl3)*1e3
print split3
meas tran tsae4 when v(sae)=$&half rise=1 from=130.000n
meas tran bl4 find v(bl15) at=$&tsae4
meas tran blb4 find v(blb15) at=$&tsae4
let split4 = (blb4 - bl4)*1e3
print split4
meas tran tsae5 when v(sae)=$&half rise=1 from=150.000n
meas tran bl5 find v(bl15) at=$&tsae5
meas tran blb5 find v(blb15) at=$&tsae5
let split5 = (blb5 - bl5)*1e3
print split5
meas tran tsae6 when v(sae)=$&half rise=1 from=170.000n
meas tran bl6 find v(bl15) at=$&tsae6
meas tran blb6 find v(blb15) at=$&tsae6
let split6 = (blb6 - bl6)*1e3
print split6
meas tran tsae7 when v(sae)=$&half rise=1 from=190.000n
meas tran bl7 find v(bl15) at=$&tsae7
meas tran blb7 find v(blb15) at=$&tsae7
let split7 = (blb7 - bl7)*1e3
print split7
let min_step_mv = 1e6
let max_step_mv = -1e6
let step = split1 - split0
if step < min_step_mv
  let min_step_mv = step
end
if step > max_step_mv
  let max_step_mv = step
end
let step = split2 - split1
if step < min_step_mv
  let min_step_mv = step
end
if step > max_step_mv
  let max_step_mv = step
end
let step = split3 - split2
if step < min_step_mv
  let min_step_mv = step
end
if step > max_step_mv
  let max_step_mv = step
end
let step = split4 - split3
if step < min_step_mv
  let min_step_mv = step
end
if step > max_step_mv
  let max_step_mv = step
end
let step = split5 - split4
if step < min_step_mv
  let min_step_mv = step
end
if step > max_step_mv
  let max_step_mv = step
end
let step = split6 - split5
if step < min_step_mv
  let min_step_mv = step
end
if step > max_step_mv
  let max_step_mv = step
end
let step = split7 - split6
if step < min_step_mv
  let min_step_mv = step
end
if step > max_step_mv
  let max_step_mv = step
end
print min_step_mv max_step_mv
.endc
.end
