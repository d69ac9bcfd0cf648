cycles bench (written by benches/make_decks.py)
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
VWE we_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 40.000n {0} 40.100n {vdd} 60.000n {vdd} 60.100n {0} 80.000n {0} 80.100n {vdd} 100.000n {vdd} 100.100n {0} 120.000n {0} 120.100n {vdd} 140.000n {vdd} 140.100n {0} 160.000n {0} 160.100n {vdd} 180.000n {vdd} 180.100n {0} 200.000n {0} 200.100n {vdd} 220.000n {vdd} 220.100n {0} 240.000n {0} 240.100n {vdd} 260.000n {vdd} 260.100n {0} 280.000n {0} 280.100n {vdd} 300.000n {vdd} 300.100n {0} 320.000n {0} 320.100n {vdd} 340.000n {vdd} 340.100n {0} 360.000n {0} 360.100n {vdd} 380.000n {vdd} 380.100n {0} 400.000n {0} 400.100n {vdd} 420.000n {vdd} 420.100n {0} 440.000n {0} 440.100n {vdd} 460.000n {vdd} 460.100n {0} 480.000n {0} 480.100n {vdd} 500.000n {vdd} 500.100n {0} 520.000n {0} 520.100n {vdd} 540.000n {vdd} 540.100n {0} 560.000n {0} 560.100n {vdd} 580.000n {vdd} 580.100n {0} 600.000n {0} 600.100n {vdd} 620.000n {vdd} 620.100n {0} 640.000n {0} 640.100n {vdd} 660.000n {vdd} 660.100n {0} 680.000n {0} 680.100n {vdd} 700.000n {vdd} 700.100n {0} 720.000n {0} 720.100n {vdd} 740.000n {vdd} 740.100n {0} 760.000n {0} 760.100n {vdd} 780.000n {vdd} 780.100n {0})
XBWE we we_src vddio 0 sg13g2_buf_1
VA0 a0_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 80.000n {vdd} 80.100n {0} 160.000n {0} 160.100n {vdd} 240.000n {vdd} 240.100n {0} 320.000n {0} 320.100n {vdd} 400.000n {vdd} 400.100n {0} 480.000n {0} 480.100n {vdd} 560.000n {vdd} 560.100n {0} 640.000n {0} 640.100n {vdd} 720.000n {vdd} 720.100n {0})
XBA0 a0 a0_src vddio 0 sg13g2_buf_1
VA1 a1_src 0 pwl(0 0 1.000n {0} 1.100n {vdd})
XBA1 a1 a1_src vddio 0 sg13g2_buf_1
VA2 a2_src 0 pwl(0 0 1.000n {0} 1.100n {vdd})
XBA2 a2 a2_src vddio 0 sg13g2_buf_1
VA3 a3_src 0 pwl(0 0 1.000n {0} 1.100n {vdd})
XBA3 a3 a3_src vddio 0 sg13g2_buf_1
VD15 d15_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 60.000n {0} 60.100n {vdd} 100.000n {vdd} 100.100n {0} 140.000n {0} 140.100n {vdd} 180.000n {vdd} 180.100n {0} 220.000n {0} 220.100n {vdd} 260.000n {vdd} 260.100n {0} 300.000n {0} 300.100n {vdd} 340.000n {vdd} 340.100n {0} 380.000n {0} 380.100n {vdd} 420.000n {vdd} 420.100n {0} 460.000n {0} 460.100n {vdd} 500.000n {vdd} 500.100n {0} 540.000n {0} 540.100n {vdd} 580.000n {vdd} 580.100n {0} 620.000n {0} 620.100n {vdd} 660.000n {vdd} 660.100n {0} 700.000n {0} 700.100n {vdd} 740.000n {vdd} 740.100n {0} 780.000n {0} 780.100n {vdd})
XBD15 d15 d15_src vddio 0 sg13g2_buf_1

* trim pins, from the committed table unless a cycle sets its own code
VTRIM0 trim0_src 0 {trim_bit0*vdd}
XBTRIM0 trim0 trim0_src vddio 0 sg13g2_buf_1
VTRIM1 trim1_src 0 {trim_bit1*vdd}
XBTRIM1 trim1 trim1_src vddio 0 sg13g2_buf_1
VTRIM2 trim2_src 0 {trim_bit2*vdd}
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
+ 6.375n 0m 6.400n 1m 6.425n 0m 6.450n 1m 6.475n 0m 30.200n 1m 30.225n 0m 30.250n 1m
+ 30.275n 0m 30.300n 1m 30.325n 0m 30.350n 1m 30.375n 0m 30.400n 1m 30.425n 0m 30.450n 1m
+ 30.475n 0m 30.500n 1m 30.525n 0m 30.550n 1m 30.575n 0m 30.600n 1m 30.625n 0m 30.650n 1m
+ 30.675n 0m 30.700n 1m 30.725n 0m 30.750n 1m 30.775n 0m 30.800n 1m 30.825n 0m 30.850n 1m
+ 30.875n 0m 30.900n 1m 30.925n 0m 30.950n 1m 30.975n 0m 31.000n 1m 31.025n 0m 31.050n 1m
+ 31.075n 0m 31.100n 1m 31.125n 0m 31.150n 1m 31.175n 0m 31.200n 1m 31.225n 0m 31.250n 1m
+ 31.275n 0m 31.300n 1m 31.325n 0m 31.350n 1m 31.375n 0m 31.400n 1m 31.425n 0m 31.450n 1m
+ 31.475n 0m 31.500n 1m 31.525n 0m 31.550n 1m 31.575n 0m 31.600n 1m 31.625n 0m 31.650n 1m
+ 31.675n 0m 31.700n 1m 31.725n 0m 31.750n 1m 31.775n 0m 31.800n 1m 31.825n 0m 31.850n 1m
+ 31.875n 0m 31.900n 1m 31.925n 0m 31.950n 1m 31.975n 0m 32.000n 1m 32.025n 0m 32.050n 1m
+ 32.075n 0m 32.100n 1m 32.125n 0m 32.150n 1m 32.175n 0m 32.200n 1m 32.225n 0m 32.250n 1m
+ 32.275n 0m 32.300n 1m 32.325n 0m 32.350n 1m 32.375n 0m 32.400n 1m 32.425n 0m 32.450n 1m
+ 32.475n 0m 32.500n 1m 32.525n 0m 32.550n 1m 32.575n 0m 32.600n 1m 32.625n 0m 32.650n 1m
+ 32.675n 0m 32.700n 1m 32.725n 0m 32.750n 1m 32.775n 0m 32.800n 1m 32.825n 0m 32.850n 1m
+ 32.875n 0m 32.900n 1m 32.925n 0m 32.950n 1m 32.975n 0m 33.000n 1m 33.025n 0m 33.050n 1m
+ 33.075n 0m 33.100n 1m 33.125n 0m 33.150n 1m 33.175n 0m 33.200n 1m 33.225n 0m 33.250n 1m
+ 33.275n 0m 33.300n 1m 33.325n 0m 33.350n 1m 33.375n 0m 33.400n 1m 70.200n 0m 70.225n 1m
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
+ 73.250n 0m 73.275n 1m 73.300n 0m 73.325n 1m 73.350n 0m 73.375n 1m 110.200n 0m 110.225n 1m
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
+ 113.250n 0m 113.275n 1m 113.300n 0m 113.325n 1m 113.350n 0m 113.375n 1m 150.200n 0m 150.225n 1m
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
+ 153.250n 0m 153.275n 1m 153.300n 0m 153.325n 1m 153.350n 0m 153.375n 1m 190.200n 0m 190.225n 1m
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
+ 193.250n 0m 193.275n 1m 193.300n 0m 193.325n 1m 193.350n 0m 193.375n 1m 230.200n 0m 230.225n 1m
+ 230.250n 0m 230.275n 1m 230.300n 0m 230.325n 1m 230.350n 0m 230.375n 1m 230.400n 0m 230.425n 1m
+ 230.450n 0m 230.475n 1m 230.500n 0m 230.525n 1m 230.550n 0m 230.575n 1m 230.600n 0m 230.625n 1m
+ 230.650n 0m 230.675n 1m 230.700n 0m 230.725n 1m 230.750n 0m 230.775n 1m 230.800n 0m 230.825n 1m
+ 230.850n 0m 230.875n 1m 230.900n 0m 230.925n 1m 230.950n 0m 230.975n 1m 231.000n 0m 231.025n 1m
+ 231.050n 0m 231.075n 1m 231.100n 0m 231.125n 1m 231.150n 0m 231.175n 1m 231.200n 0m 231.225n 1m
+ 231.250n 0m 231.275n 1m 231.300n 0m 231.325n 1m 231.350n 0m 231.375n 1m 231.400n 0m 231.425n 1m
+ 231.450n 0m 231.475n 1m 231.500n 0m 231.525n 1m 231.550n 0m 231.575n 1m 231.600n 0m 231.625n 1m
+ 231.650n 0m 231.675n 1m 231.700n 0m 231.725n 1m 231.750n 0m 231.775n 1m 231.800n 0m 231.825n 1m
+ 231.850n 0m 231.875n 1m 231.900n 0m 231.925n 1m 231.950n 0m 231.975n 1m 232.000n 0m 232.025n 1m
+ 232.050n 0m 232.075n 1m 232.100n 0m 232.125n 1m 232.150n 0m 232.175n 1m 232.200n 0m 232.225n 1m
+ 232.250n 0m 232.275n 1m 232.300n 0m 232.325n 1m 232.350n 0m 232.375n 1m 232.400n 0m 232.425n 1m
+ 232.450n 0m 232.475n 1m 232.500n 0m 232.525n 1m 232.550n 0m 232.575n 1m 232.600n 0m 232.625n 1m
+ 232.650n 0m 232.675n 1m 232.700n 0m 232.725n 1m 232.750n 0m 232.775n 1m 232.800n 0m 232.825n 1m
+ 232.850n 0m 232.875n 1m 232.900n 0m 232.925n 1m 232.950n 0m 232.975n 1m 233.000n 0m 233.025n 1m
+ 233.050n 0m 233.075n 1m 233.100n 0m 233.125n 1m 233.150n 0m 233.175n 1m 233.200n 0m 233.225n 1m
+ 233.250n 0m 233.275n 1m 233.300n 0m 233.325n 1m 233.350n 0m 233.375n 1m 270.200n 0m 270.225n 1m
+ 270.250n 0m 270.275n 1m 270.300n 0m 270.325n 1m 270.350n 0m 270.375n 1m 270.400n 0m 270.425n 1m
+ 270.450n 0m 270.475n 1m 270.500n 0m 270.525n 1m 270.550n 0m 270.575n 1m 270.600n 0m 270.625n 1m
+ 270.650n 0m 270.675n 1m 270.700n 0m 270.725n 1m 270.750n 0m 270.775n 1m 270.800n 0m 270.825n 1m
+ 270.850n 0m 270.875n 1m 270.900n 0m 270.925n 1m 270.950n 0m 270.975n 1m 271.000n 0m 271.025n 1m
+ 271.050n 0m 271.075n 1m 271.100n 0m 271.125n 1m 271.150n 0m 271.175n 1m 271.200n 0m 271.225n 1m
+ 271.250n 0m 271.275n 1m 271.300n 0m 271.325n 1m 271.350n 0m 271.375n 1m 271.400n 0m 271.425n 1m
+ 271.450n 0m 271.475n 1m 271.500n 0m 271.525n 1m 271.550n 0m 271.575n 1m 271.600n 0m 271.625n 1m
+ 271.650n 0m 271.675n 1m 271.700n 0m 271.725n 1m 271.750n 0m 271.775n 1m 271.800n 0m 271.825n 1m
+ 271.850n 0m 271.875n 1m 271.900n 0m 271.925n 1m 271.950n 0m 271.975n 1m 272.000n 0m 272.025n 1m
+ 272.050n 0m 272.075n 1m 272.100n 0m 272.125n 1m 272.150n 0m 272.175n 1m 272.200n 0m 272.225n 1m
+ 272.250n 0m 272.275n 1m 272.300n 0m 272.325n 1m 272.350n 0m 272.375n 1m 272.400n 0m 272.425n 1m
+ 272.450n 0m 272.475n 1m 272.500n 0m 272.525n 1m 272.550n 0m 272.575n 1m 272.600n 0m 272.625n 1m
+ 272.650n 0m 272.675n 1m 272.700n 0m 272.725n 1m 272.750n 0m 272.775n 1m 272.800n 0m 272.825n 1m
+ 272.850n 0m 272.875n 1m 272.900n 0m 272.925n 1m 272.950n 0m 272.975n 1m 273.000n 0m 273.025n 1m
+ 273.050n 0m 273.075n 1m 273.100n 0m 273.125n 1m 273.150n 0m 273.175n 1m 273.200n 0m 273.225n 1m
+ 273.250n 0m 273.275n 1m 273.300n 0m 273.325n 1m 273.350n 0m 273.375n 1m 273.400n 0m 310.200n 1m
+ 310.225n 0m 310.250n 1m 310.275n 0m 310.300n 1m 310.325n 0m 310.350n 1m 310.375n 0m 310.400n 1m
+ 310.425n 0m 310.450n 1m 310.475n 0m 310.500n 1m 310.525n 0m 310.550n 1m 310.575n 0m 310.600n 1m
+ 310.625n 0m 310.650n 1m 310.675n 0m 310.700n 1m 310.725n 0m 310.750n 1m 310.775n 0m 310.800n 1m
+ 310.825n 0m 310.850n 1m 310.875n 0m 310.900n 1m 310.925n 0m 310.950n 1m 310.975n 0m 311.000n 1m
+ 311.025n 0m 311.050n 1m 311.075n 0m 311.100n 1m 311.125n 0m 311.150n 1m 311.175n 0m 311.200n 1m
+ 311.225n 0m 311.250n 1m 311.275n 0m 311.300n 1m 311.325n 0m 311.350n 1m 311.375n 0m 311.400n 1m
+ 311.425n 0m 311.450n 1m 311.475n 0m 311.500n 1m 311.525n 0m 311.550n 1m 311.575n 0m 311.600n 1m
+ 311.625n 0m 311.650n 1m 311.675n 0m 311.700n 1m 311.725n 0m 311.750n 1m 311.775n 0m 311.800n 1m
+ 311.825n 0m 311.850n 1m 311.875n 0m 311.900n 1m 311.925n 0m 311.950n 1m 311.975n 0m 312.000n 1m
+ 312.025n 0m 312.050n 1m 312.075n 0m 312.100n 1m 312.125n 0m 312.150n 1m 312.175n 0m 312.200n 1m
+ 312.225n 0m 312.250n 1m 312.275n 0m 312.300n 1m 312.325n 0m 312.350n 1m 312.375n 0m 312.400n 1m
+ 312.425n 0m 312.450n 1m 312.475n 0m 312.500n 1m 312.525n 0m 312.550n 1m 312.575n 0m 312.600n 1m
+ 312.625n 0m 312.650n 1m 312.675n 0m 312.700n 1m 312.725n 0m 312.750n 1m 312.775n 0m 312.800n 1m
+ 312.825n 0m 312.850n 1m 312.875n 0m 312.900n 1m 312.925n 0m 312.950n 1m 312.975n 0m 313.000n 1m
+ 313.025n 0m 313.050n 1m 313.075n 0m 313.100n 1m 313.125n 0m 313.150n 1m 313.175n 0m 313.200n 1m
+ 313.225n 0m 313.250n 1m 313.275n 0m 313.300n 1m 313.325n 0m 313.350n 1m 313.375n 0m 313.400n 1m
+ 350.200n 0m 350.225n 1m 350.250n 0m 350.275n 1m 350.300n 0m 350.325n 1m 350.350n 0m 350.375n 1m
+ 350.400n 0m 350.425n 1m 350.450n 0m 350.475n 1m 350.500n 0m 350.525n 1m 350.550n 0m 350.575n 1m
+ 350.600n 0m 350.625n 1m 350.650n 0m 350.675n 1m 350.700n 0m 350.725n 1m 350.750n 0m 350.775n 1m
+ 350.800n 0m 350.825n 1m 350.850n 0m 350.875n 1m 350.900n 0m 350.925n 1m 350.950n 0m 350.975n 1m
+ 351.000n 0m 351.025n 1m 351.050n 0m 351.075n 1m 351.100n 0m 351.125n 1m 351.150n 0m 351.175n 1m
+ 351.200n 0m 351.225n 1m 351.250n 0m 351.275n 1m 351.300n 0m 351.325n 1m 351.350n 0m 351.375n 1m
+ 351.400n 0m 351.425n 1m 351.450n 0m 351.475n 1m 351.500n 0m 351.525n 1m 351.550n 0m 351.575n 1m
+ 351.600n 0m 351.625n 1m 351.650n 0m 351.675n 1m 351.700n 0m 351.725n 1m 351.750n 0m 351.775n 1m
+ 351.800n 0m 351.825n 1m 351.850n 0m 351.875n 1m 351.900n 0m 351.925n 1m 351.950n 0m 351.975n 1m
+ 352.000n 0m 352.025n 1m 352.050n 0m 352.075n 1m 352.100n 0m 352.125n 1m 352.150n 0m 352.175n 1m
+ 352.200n 0m 352.225n 1m 352.250n 0m 352.275n 1m 352.300n 0m 352.325n 1m 352.350n 0m 352.375n 1m
+ 352.400n 0m 352.425n 1m 352.450n 0m 352.475n 1m 352.500n 0m 352.525n 1m 352.550n 0m 352.575n 1m
+ 352.600n 0m 352.625n 1m 352.650n 0m 352.675n 1m 352.700n 0m 352.725n 1m 352.750n 0m 352.775n 1m
+ 352.800n 0m 352.825n 1m 352.850n 0m 352.875n 1m 352.900n 0m 352.925n 1m 352.950n 0m 352.975n 1m
+ 353.000n 0m 353.025n 1m 353.050n 0m 353.075n 1m 353.100n 0m 353.125n 1m 353.150n 0m 353.175n 1m
+ 353.200n 0m 353.225n 1m 353.250n 0m 353.275n 1m 353.300n 0m 353.325n 1m 353.350n 0m 353.375n 1m
+ 353.400n 0m 390.200n 1m 390.225n 0m 390.250n 1m 390.275n 0m 390.300n 1m 390.325n 0m 390.350n 1m
+ 390.375n 0m 390.400n 1m 390.425n 0m 390.450n 1m 390.475n 0m 390.500n 1m 390.525n 0m 390.550n 1m
+ 390.575n 0m 390.600n 1m 390.625n 0m 390.650n 1m 390.675n 0m 390.700n 1m 390.725n 0m 390.750n 1m
+ 390.775n 0m 390.800n 1m 390.825n 0m 390.850n 1m 390.875n 0m 390.900n 1m 390.925n 0m 390.950n 1m
+ 390.975n 0m 391.000n 1m 391.025n 0m 391.050n 1m 391.075n 0m 391.100n 1m 391.125n 0m 391.150n 1m
+ 391.175n 0m 391.200n 1m 391.225n 0m 391.250n 1m 391.275n 0m 391.300n 1m 391.325n 0m 391.350n 1m
+ 391.375n 0m 391.400n 1m 391.425n 0m 391.450n 1m 391.475n 0m 391.500n 1m 391.525n 0m 391.550n 1m
+ 391.575n 0m 391.600n 1m 391.625n 0m 391.650n 1m 391.675n 0m 391.700n 1m 391.725n 0m 391.750n 1m
+ 391.775n 0m 391.800n 1m 391.825n 0m 391.850n 1m 391.875n 0m 391.900n 1m 391.925n 0m 391.950n 1m
+ 391.975n 0m 392.000n 1m 392.025n 0m 392.050n 1m 392.075n 0m 392.100n 1m 392.125n 0m 392.150n 1m
+ 392.175n 0m 392.200n 1m 392.225n 0m 392.250n 1m 392.275n 0m 392.300n 1m 392.325n 0m 392.350n 1m
+ 392.375n 0m 392.400n 1m 392.425n 0m 392.450n 1m 392.475n 0m 392.500n 1m 392.525n 0m 392.550n 1m
+ 392.575n 0m 392.600n 1m 392.625n 0m 392.650n 1m 392.675n 0m 392.700n 1m 392.725n 0m 392.750n 1m
+ 392.775n 0m 392.800n 1m 392.825n 0m 392.850n 1m 392.875n 0m 392.900n 1m 392.925n 0m 392.950n 1m
+ 392.975n 0m 393.000n 1m 393.025n 0m 393.050n 1m 393.075n 0m 393.100n 1m 393.125n 0m 393.150n 1m
+ 393.175n 0m 393.200n 1m 393.225n 0m 393.250n 1m 393.275n 0m 393.300n 1m 393.325n 0m 393.350n 1m
+ 393.375n 0m 393.400n 1m 430.200n 0m 430.225n 1m 430.250n 0m 430.275n 1m 430.300n 0m 430.325n 1m
+ 430.350n 0m 430.375n 1m 430.400n 0m 430.425n 1m 430.450n 0m 430.475n 1m 430.500n 0m 430.525n 1m
+ 430.550n 0m 430.575n 1m 430.600n 0m 430.625n 1m 430.650n 0m 430.675n 1m 430.700n 0m 430.725n 1m
+ 430.750n 0m 430.775n 1m 430.800n 0m 430.825n 1m 430.850n 0m 430.875n 1m 430.900n 0m 430.925n 1m
+ 430.950n 0m 430.975n 1m 431.000n 0m 431.025n 1m 431.050n 0m 431.075n 1m 431.100n 0m 431.125n 1m
+ 431.150n 0m 431.175n 1m 431.200n 0m 431.225n 1m 431.250n 0m 431.275n 1m 431.300n 0m 431.325n 1m
+ 431.350n 0m 431.375n 1m 431.400n 0m 431.425n 1m 431.450n 0m 431.475n 1m 431.500n 0m 431.525n 1m
+ 431.550n 0m 431.575n 1m 431.600n 0m 431.625n 1m 431.650n 0m 431.675n 1m 431.700n 0m 431.725n 1m
+ 431.750n 0m 431.775n 1m 431.800n 0m 431.825n 1m 431.850n 0m 431.875n 1m 431.900n 0m 431.925n 1m
+ 431.950n 0m 431.975n 1m 432.000n 0m 432.025n 1m 432.050n 0m 432.075n 1m 432.100n 0m 432.125n 1m
+ 432.150n 0m 432.175n 1m 432.200n 0m 432.225n 1m 432.250n 0m 432.275n 1m 432.300n 0m 432.325n 1m
+ 432.350n 0m 432.375n 1m 432.400n 0m 432.425n 1m 432.450n 0m 432.475n 1m 432.500n 0m 432.525n 1m
+ 432.550n 0m 432.575n 1m 432.600n 0m 432.625n 1m 432.650n 0m 432.675n 1m 432.700n 0m 432.725n 1m
+ 432.750n 0m 432.775n 1m 432.800n 0m 432.825n 1m 432.850n 0m 432.875n 1m 432.900n 0m 432.925n 1m
+ 432.950n 0m 432.975n 1m 433.000n 0m 433.025n 1m 433.050n 0m 433.075n 1m 433.100n 0m 433.125n 1m
+ 433.150n 0m 433.175n 1m 433.200n 0m 433.225n 1m 433.250n 0m 433.275n 1m 433.300n 0m 433.325n 1m
+ 433.350n 0m 433.375n 1m 433.400n 0m 470.200n 1m 470.225n 0m 470.250n 1m 470.275n 0m 470.300n 1m
+ 470.325n 0m 470.350n 1m 470.375n 0m 470.400n 1m 470.425n 0m 470.450n 1m 470.475n 0m 470.500n 1m
+ 470.525n 0m 470.550n 1m 470.575n 0m 470.600n 1m 470.625n 0m 470.650n 1m 470.675n 0m 470.700n 1m
+ 470.725n 0m 470.750n 1m 470.775n 0m 470.800n 1m 470.825n 0m 470.850n 1m 470.875n 0m 470.900n 1m
+ 470.925n 0m 470.950n 1m 470.975n 0m 471.000n 1m 471.025n 0m 471.050n 1m 471.075n 0m 471.100n 1m
+ 471.125n 0m 471.150n 1m 471.175n 0m 471.200n 1m 471.225n 0m 471.250n 1m 471.275n 0m 471.300n 1m
+ 471.325n 0m 471.350n 1m 471.375n 0m 471.400n 1m 471.425n 0m 471.450n 1m 471.475n 0m 471.500n 1m
+ 471.525n 0m 471.550n 1m 471.575n 0m 471.600n 1m 471.625n 0m 471.650n 1m 471.675n 0m 471.700n 1m
+ 471.725n 0m 471.750n 1m 471.775n 0m 471.800n 1m 471.825n 0m 471.850n 1m 471.875n 0m 471.900n 1m
+ 471.925n 0m 471.950n 1m 471.975n 0m 472.000n 1m 472.025n 0m 472.050n 1m 472.075n 0m 472.100n 1m
+ 472.125n 0m 472.150n 1m 472.175n 0m 472.200n 1m 472.225n 0m 472.250n 1m 472.275n 0m 472.300n 1m
+ 472.325n 0m 472.350n 1m 472.375n 0m 472.400n 1m 472.425n 0m 472.450n 1m 472.475n 0m 472.500n 1m
+ 472.525n 0m 472.550n 1m 472.575n 0m 472.600n 1m 472.625n 0m 472.650n 1m 472.675n 0m 472.700n 1m
+ 472.725n 0m 472.750n 1m 472.775n 0m 472.800n 1m 472.825n 0m 472.850n 1m 472.875n 0m 472.900n 1m
+ 472.925n 0m 472.950n 1m 472.975n 0m 473.000n 1m 473.025n 0m 473.050n 1m 473.075n 0m 473.100n 1m
+ 473.125n 0m 473.150n 1m 473.175n 0m 473.200n 1m 473.225n 0m 473.250n 1m 473.275n 0m 473.300n 1m
+ 473.325n 0m 473.350n 1m 473.375n 0m 473.400n 1m 510.200n 0m 510.225n 1m 510.250n 0m 510.275n 1m
+ 510.300n 0m 510.325n 1m 510.350n 0m 510.375n 1m 510.400n 0m 510.425n 1m 510.450n 0m 510.475n 1m
+ 510.500n 0m 510.525n 1m 510.550n 0m 510.575n 1m 510.600n 0m 510.625n 1m 510.650n 0m 510.675n 1m
+ 510.700n 0m 510.725n 1m 510.750n 0m 510.775n 1m 510.800n 0m 510.825n 1m 510.850n 0m 510.875n 1m
+ 510.900n 0m 510.925n 1m 510.950n 0m 510.975n 1m 511.000n 0m 511.025n 1m 511.050n 0m 511.075n 1m
+ 511.100n 0m 511.125n 1m 511.150n 0m 511.175n 1m 511.200n 0m 511.225n 1m 511.250n 0m 511.275n 1m
+ 511.300n 0m 511.325n 1m 511.350n 0m 511.375n 1m 511.400n 0m 511.425n 1m 511.450n 0m 511.475n 1m
+ 511.500n 0m 511.525n 1m 511.550n 0m 511.575n 1m 511.600n 0m 511.625n 1m 511.650n 0m 511.675n 1m
+ 511.700n 0m 511.725n 1m 511.750n 0m 511.775n 1m 511.800n 0m 511.825n 1m 511.850n 0m 511.875n 1m
+ 511.900n 0m 511.925n 1m 511.950n 0m 511.975n 1m 512.000n 0m 512.025n 1m 512.050n 0m 512.075n 1m
+ 512.100n 0m 512.125n 1m 512.150n 0m 512.175n 1m 512.200n 0m 512.225n 1m 512.250n 0m 512.275n 1m
+ 512.300n 0m 512.325n 1m 512.350n 0m 512.375n 1m 512.400n 0m 512.425n 1m 512.450n 0m 512.475n 1m
+ 512.500n 0m 512.525n 1m 512.550n 0m 512.575n 1m 512.600n 0m 512.625n 1m 512.650n 0m 512.675n 1m
+ 512.700n 0m 512.725n 1m 512.750n 0m 512.775n 1m 512.800n 0m 512.825n 1m 512.850n 0m 512.875n 1m
+ 512.900n 0m 512.925n 1m 512.950n 0m 512.975n 1m 513.000n 0m 513.025n 1m 513.050n 0m 513.075n 1m
+ 513.100n 0m 513.125n 1m 513.150n 0m 513.175n 1m 513.200n 0m 513.225n 1m 513.250n 0m 513.275n 1m
+ 513.300n 0m 513.325n 1m 513.350n 0m 513.375n 1m 513.400n 0m 550.200n 1m 550.225n 0m 550.250n 1m
+ 550.275n 0m 550.300n 1m 550.325n 0m 550.350n 1m 550.375n 0m 550.400n 1m 550.425n 0m 550.450n 1m
+ 550.475n 0m 550.500n 1m 550.525n 0m 550.550n 1m 550.575n 0m 550.600n 1m 550.625n 0m 550.650n 1m
+ 550.675n 0m 550.700n 1m 550.725n 0m 550.750n 1m 550.775n 0m 550.800n 1m 550.825n 0m 550.850n 1m
+ 550.875n 0m 550.900n 1m 550.925n 0m 550.950n 1m 550.975n 0m 551.000n 1m 551.025n 0m 551.050n 1m
+ 551.075n 0m 551.100n 1m 551.125n 0m 551.150n 1m 551.175n 0m 551.200n 1m 551.225n 0m 551.250n 1m
+ 551.275n 0m 551.300n 1m 551.325n 0m 551.350n 1m 551.375n 0m 551.400n 1m 551.425n 0m 551.450n 1m
+ 551.475n 0m 551.500n 1m 551.525n 0m 551.550n 1m 551.575n 0m 551.600n 1m 551.625n 0m 551.650n 1m
+ 551.675n 0m 551.700n 1m 551.725n 0m 551.750n 1m 551.775n 0m 551.800n 1m 551.825n 0m 551.850n 1m
+ 551.875n 0m 551.900n 1m 551.925n 0m 551.950n 1m 551.975n 0m 552.000n 1m 552.025n 0m 552.050n 1m
+ 552.075n 0m 552.100n 1m 552.125n 0m 552.150n 1m 552.175n 0m 552.200n 1m 552.225n 0m 552.250n 1m
+ 552.275n 0m 552.300n 1m 552.325n 0m 552.350n 1m 552.375n 0m 552.400n 1m 552.425n 0m 552.450n 1m
+ 552.475n 0m 552.500n 1m 552.525n 0m 552.550n 1m 552.575n 0m 552.600n 1m 552.625n 0m 552.650n 1m
+ 552.675n 0m 552.700n 1m 552.725n 0m 552.750n 1m 552.775n 0m 552.800n 1m 552.825n 0m 552.850n 1m
+ 552.875n 0m 552.900n 1m 552.925n 0m 552.950n 1m 552.975n 0m 553.000n 1m 553.025n 0m 553.050n 1m
+ 553.075n 0m 553.100n 1m 553.125n 0m 553.150n 1m 553.175n 0m 553.200n 1m 553.225n 0m 553.250n 1m
+ 553.275n 0m 553.300n 1m 553.325n 0m 553.350n 1m 553.375n 0m 553.400n 1m 590.200n 0m 590.225n 1m
+ 590.250n 0m 590.275n 1m 590.300n 0m 590.325n 1m 590.350n 0m 590.375n 1m 590.400n 0m 590.425n 1m
+ 590.450n 0m 590.475n 1m 590.500n 0m 590.525n 1m 590.550n 0m 590.575n 1m 590.600n 0m 590.625n 1m
+ 590.650n 0m 590.675n 1m 590.700n 0m 590.725n 1m 590.750n 0m 590.775n 1m 590.800n 0m 590.825n 1m
+ 590.850n 0m 590.875n 1m 590.900n 0m 590.925n 1m 590.950n 0m 590.975n 1m 591.000n 0m 591.025n 1m
+ 591.050n 0m 591.075n 1m 591.100n 0m 591.125n 1m 591.150n 0m 591.175n 1m 591.200n 0m 591.225n 1m
+ 591.250n 0m 591.275n 1m 591.300n 0m 591.325n 1m 591.350n 0m 591.375n 1m 591.400n 0m 591.425n 1m
+ 591.450n 0m 591.475n 1m 591.500n 0m 591.525n 1m 591.550n 0m 591.575n 1m 591.600n 0m 591.625n 1m
+ 591.650n 0m 591.675n 1m 591.700n 0m 591.725n 1m 591.750n 0m 591.775n 1m 591.800n 0m 591.825n 1m
+ 591.850n 0m 591.875n 1m 591.900n 0m 591.925n 1m 591.950n 0m 591.975n 1m 592.000n 0m 592.025n 1m
+ 592.050n 0m 592.075n 1m 592.100n 0m 592.125n 1m 592.150n 0m 592.175n 1m 592.200n 0m 592.225n 1m
+ 592.250n 0m 592.275n 1m 592.300n 0m 592.325n 1m 592.350n 0m 592.375n 1m 592.400n 0m 592.425n 1m
+ 592.450n 0m 592.475n 1m 592.500n 0m 592.525n 1m 592.550n 0m 592.575n 1m 592.600n 0m 592.625n 1m
+ 592.650n 0m 592.675n 1m 592.700n 0m 592.725n 1m 592.750n 0m 592.775n 1m 592.800n 0m 592.825n 1m
+ 592.850n 0m 592.875n 1m 592.900n 0m 592.925n 1m 592.950n 0m 592.975n 1m 593.000n 0m 593.025n 1m
+ 593.050n 0m 593.075n 1m 593.100n 0m 593.125n 1m 593.150n 0m 593.175n 1m 593.200n 0m 593.225n 1m
+ 593.250n 0m 593.275n 1m 593.300n 0m 593.325n 1m 593.350n 0m 593.375n 1m 593.400n 0m 630.200n 1m
+ 630.225n 0m 630.250n 1m 630.275n 0m 630.300n 1m 630.325n 0m 630.350n 1m 630.375n 0m 630.400n 1m
+ 630.425n 0m 630.450n 1m 630.475n 0m 630.500n 1m 630.525n 0m 630.550n 1m 630.575n 0m 630.600n 1m
+ 630.625n 0m 630.650n 1m 630.675n 0m 630.700n 1m 630.725n 0m 630.750n 1m 630.775n 0m 630.800n 1m
+ 630.825n 0m 630.850n 1m 630.875n 0m 630.900n 1m 630.925n 0m 630.950n 1m 630.975n 0m 631.000n 1m
+ 631.025n 0m 631.050n 1m 631.075n 0m 631.100n 1m 631.125n 0m 631.150n 1m 631.175n 0m 631.200n 1m
+ 631.225n 0m 631.250n 1m 631.275n 0m 631.300n 1m 631.325n 0m 631.350n 1m 631.375n 0m 631.400n 1m
+ 631.425n 0m 631.450n 1m 631.475n 0m 631.500n 1m 631.525n 0m 631.550n 1m 631.575n 0m 631.600n 1m
+ 631.625n 0m 631.650n 1m 631.675n 0m 631.700n 1m 631.725n 0m 631.750n 1m 631.775n 0m 631.800n 1m
+ 631.825n 0m 631.850n 1m 631.875n 0m 631.900n 1m 631.925n 0m 631.950n 1m 631.975n 0m 632.000n 1m
+ 632.025n 0m 632.050n 1m 632.075n 0m 632.100n 1m 632.125n 0m 632.150n 1m 632.175n 0m 632.200n 1m
+ 632.225n 0m 632.250n 1m 632.275n 0m 632.300n 1m 632.325n 0m 632.350n 1m 632.375n 0m 632.400n 1m
+ 632.425n 0m 632.450n 1m 632.475n 0m 632.500n 1m 632.525n 0m 632.550n 1m 632.575n 0m 632.600n 1m
+ 632.625n 0m 632.650n 1m 632.675n 0m 632.700n 1m 632.725n 0m 632.750n 1m 632.775n 0m 632.800n 1m
+ 632.825n 0m 632.850n 1m 632.875n 0m 632.900n 1m 632.925n 0m 632.950n 1m 632.975n 0m 633.000n 1m
+ 633.025n 0m 633.050n 1m 633.075n 0m 633.100n 1m 633.125n 0m 633.150n 1m 633.175n 0m 633.200n 1m
+ 633.225n 0m 633.250n 1m 633.275n 0m 633.300n 1m 633.325n 0m 633.350n 1m 633.375n 0m 633.400n 1m
+ 670.200n 0m 670.225n 1m 670.250n 0m 670.275n 1m 670.300n 0m 670.325n 1m 670.350n 0m 670.375n 1m
+ 670.400n 0m 670.425n 1m 670.450n 0m 670.475n 1m 670.500n 0m 670.525n 1m 670.550n 0m 670.575n 1m
+ 670.600n 0m 670.625n 1m 670.650n 0m 670.675n 1m 670.700n 0m 670.725n 1m 670.750n 0m 670.775n 1m
+ 670.800n 0m 670.825n 1m 670.850n 0m 670.875n 1m 670.900n 0m 670.925n 1m 670.950n 0m 670.975n 1m
+ 671.000n 0m 671.025n 1m 671.050n 0m 671.075n 1m 671.100n 0m 671.125n 1m 671.150n 0m 671.175n 1m
+ 671.200n 0m 671.225n 1m 671.250n 0m 671.275n 1m 671.300n 0m 671.325n 1m 671.350n 0m 671.375n 1m
+ 671.400n 0m 671.425n 1m 671.450n 0m 671.475n 1m 671.500n 0m 671.525n 1m 671.550n 0m 671.575n 1m
+ 671.600n 0m 671.625n 1m 671.650n 0m 671.675n 1m 671.700n 0m 671.725n 1m 671.750n 0m 671.775n 1m
+ 671.800n 0m 671.825n 1m 671.850n 0m 671.875n 1m 671.900n 0m 671.925n 1m 671.950n 0m 671.975n 1m
+ 672.000n 0m 672.025n 1m 672.050n 0m 672.075n 1m 672.100n 0m 672.125n 1m 672.150n 0m 672.175n 1m
+ 672.200n 0m 672.225n 1m 672.250n 0m 672.275n 1m 672.300n 0m 672.325n 1m 672.350n 0m 672.375n 1m
+ 672.400n 0m 672.425n 1m 672.450n 0m 672.475n 1m 672.500n 0m 672.525n 1m 672.550n 0m 672.575n 1m
+ 672.600n 0m 672.625n 1m 672.650n 0m 672.675n 1m 672.700n 0m 672.725n 1m 672.750n 0m 672.775n 1m
+ 672.800n 0m 672.825n 1m 672.850n 0m 672.875n 1m 672.900n 0m 672.925n 1m 672.950n 0m 672.975n 1m
+ 673.000n 0m 673.025n 1m 673.050n 0m 673.075n 1m 673.100n 0m 673.125n 1m 673.150n 0m 673.175n 1m
+ 673.200n 0m 673.225n 1m 673.250n 0m 673.275n 1m 673.300n 0m 673.325n 1m 673.350n 0m 673.375n 1m
+ 673.400n 0m 710.200n 1m 710.225n 0m 710.250n 1m 710.275n 0m 710.300n 1m 710.325n 0m 710.350n 1m
+ 710.375n 0m 710.400n 1m 710.425n 0m 710.450n 1m 710.475n 0m 710.500n 1m 710.525n 0m 710.550n 1m
+ 710.575n 0m 710.600n 1m 710.625n 0m 710.650n 1m 710.675n 0m 710.700n 1m 710.725n 0m 710.750n 1m
+ 710.775n 0m 710.800n 1m 710.825n 0m 710.850n 1m 710.875n 0m 710.900n 1m 710.925n 0m 710.950n 1m
+ 710.975n 0m 711.000n 1m 711.025n 0m 711.050n 1m 711.075n 0m 711.100n 1m 711.125n 0m 711.150n 1m
+ 711.175n 0m 711.200n 1m 711.225n 0m 711.250n 1m 711.275n 0m 711.300n 1m 711.325n 0m 711.350n 1m
+ 711.375n 0m 711.400n 1m 711.425n 0m 711.450n 1m 711.475n 0m 711.500n 1m 711.525n 0m 711.550n 1m
+ 711.575n 0m 711.600n 1m 711.625n 0m 711.650n 1m 711.675n 0m 711.700n 1m 711.725n 0m 711.750n 1m
+ 711.775n 0m 711.800n 1m 711.825n 0m 711.850n 1m 711.875n 0m 711.900n 1m 711.925n 0m 711.950n 1m
+ 711.975n 0m 712.000n 1m 712.025n 0m 712.050n 1m 712.075n 0m 712.100n 1m 712.125n 0m 712.150n 1m
+ 712.175n 0m 712.200n 1m 712.225n 0m 712.250n 1m 712.275n 0m 712.300n 1m 712.325n 0m 712.350n 1m
+ 712.375n 0m 712.400n 1m 712.425n 0m 712.450n 1m 712.475n 0m 712.500n 1m 712.525n 0m 712.550n 1m
+ 712.575n 0m 712.600n 1m 712.625n 0m 712.650n 1m 712.675n 0m 712.700n 1m 712.725n 0m 712.750n 1m
+ 712.775n 0m 712.800n 1m 712.825n 0m 712.850n 1m 712.875n 0m 712.900n 1m 712.925n 0m 712.950n 1m
+ 712.975n 0m 713.000n 1m 713.025n 0m 713.050n 1m 713.075n 0m 713.100n 1m 713.125n 0m 713.150n 1m
+ 713.175n 0m 713.200n 1m 713.225n 0m 713.250n 1m 713.275n 0m 713.300n 1m 713.325n 0m 713.350n 1m
+ 713.375n 0m 713.400n 1m 750.200n 0m 750.225n 1m 750.250n 0m 750.275n 1m 750.300n 0m 750.325n 1m
+ 750.350n 0m 750.375n 1m 750.400n 0m 750.425n 1m 750.450n 0m 750.475n 1m 750.500n 0m 750.525n 1m
+ 750.550n 0m 750.575n 1m 750.600n 0m 750.625n 1m 750.650n 0m 750.675n 1m 750.700n 0m 750.725n 1m
+ 750.750n 0m 750.775n 1m 750.800n 0m 750.825n 1m 750.850n 0m 750.875n 1m 750.900n 0m 750.925n 1m
+ 750.950n 0m 750.975n 1m 751.000n 0m 751.025n 1m 751.050n 0m 751.075n 1m 751.100n 0m 751.125n 1m
+ 751.150n 0m 751.175n 1m 751.200n 0m 751.225n 1m 751.250n 0m 751.275n 1m 751.300n 0m 751.325n 1m
+ 751.350n 0m 751.375n 1m 751.400n 0m 751.425n 1m 751.450n 0m 751.475n 1m 751.500n 0m 751.525n 1m
+ 751.550n 0m 751.575n 1m 751.600n 0m 751.625n 1m 751.650n 0m 751.675n 1m 751.700n 0m 751.725n 1m
+ 751.750n 0m 751.775n 1m 751.800n 0m 751.825n 1m 751.850n 0m 751.875n 1m 751.900n 0m 751.925n 1m
+ 751.950n 0m 751.975n 1m 752.000n 0m 752.025n 1m 752.050n 0m 752.075n 1m 752.100n 0m 752.125n 1m
+ 752.150n 0m 752.175n 1m 752.200n 0m 752.225n 1m 752.250n 0m 752.275n 1m 752.300n 0m 752.325n 1m
+ 752.350n 0m 752.375n 1m 752.400n 0m 752.425n 1m 752.450n 0m 752.475n 1m 752.500n 0m 752.525n 1m
+ 752.550n 0m 752.575n 1m 752.600n 0m 752.625n 1m 752.650n 0m 752.675n 1m 752.700n 0m 752.725n 1m
+ 752.750n 0m 752.775n 1m 752.800n 0m 752.825n 1m 752.850n 0m 752.875n 1m 752.900n 0m 752.925n 1m
+ 752.950n 0m 752.975n 1m 753.000n 0m 753.025n 1m 753.050n 0m 753.075n 1m 753.100n 0m 753.125n 1m
+ 753.150n 0m 753.175n 1m 753.200n 0m 753.225n 1m 753.250n 0m 753.275n 1m 753.300n 0m 753.325n 1m
+ 753.350n 0m 753.375n 1m 753.400n 0m 790.200n 1m 790.225n 0m 790.250n 1m 790.275n 0m 790.300n 1m
+ 790.325n 0m 790.350n 1m 790.375n 0m 790.400n 1m 790.425n 0m 790.450n 1m 790.475n 0m 790.500n 1m
+ 790.525n 0m 790.550n 1m 790.575n 0m 790.600n 1m 790.625n 0m 790.650n 1m 790.675n 0m 790.700n 1m
+ 790.725n 0m 790.750n 1m 790.775n 0m 790.800n 1m 790.825n 0m 790.850n 1m 790.875n 0m 790.900n 1m
+ 790.925n 0m 790.950n 1m 790.975n 0m 791.000n 1m 791.025n 0m 791.050n 1m 791.075n 0m 791.100n 1m
+ 791.125n 0m 791.150n 1m 791.175n 0m 791.200n 1m 791.225n 0m 791.250n 1m 791.275n 0m 791.300n 1m
+ 791.325n 0m 791.350n 1m 791.375n 0m 791.400n 1m 791.425n 0m 791.450n 1m 791.475n 0m 791.500n 1m
+ 791.525n 0m 791.550n 1m 791.575n 0m 791.600n 1m 791.625n 0m 791.650n 1m 791.675n 0m 791.700n 1m
+ 791.725n 0m 791.750n 1m 791.775n 0m 791.800n 1m 791.825n 0m 791.850n 1m 791.875n 0m 791.900n 1m
+ 791.925n 0m 791.950n 1m 791.975n 0m 792.000n 1m 792.025n 0m 792.050n 1m 792.075n 0m 792.100n 1m
+ 792.125n 0m 792.150n 1m 792.175n 0m 792.200n 1m 792.225n 0m 792.250n 1m 792.275n 0m 792.300n 1m
+ 792.325n 0m 792.350n 1m 792.375n 0m 792.400n 1m 792.425n 0m 792.450n 1m 792.475n 0m 792.500n 1m
+ 792.525n 0m 792.550n 1m 792.575n 0m 792.600n 1m 792.625n 0m 792.650n 1m 792.675n 0m 792.700n 1m
+ 792.725n 0m 792.750n 1m 792.775n 0m 792.800n 1m 792.825n 0m 792.850n 1m 792.875n 0m 792.900n 1m
+ 792.925n 0m 792.950n 1m 792.975n 0m 793.000n 1m 793.025n 0m 793.050n 1m 793.075n 0m 793.100n 1m
+ 793.125n 0m 793.150n 1m 793.175n 0m 793.200n 1m 793.225n 0m 793.250n 1m 793.275n 0m 793.300n 1m
+ 793.325n 0m 793.350n 1m 793.375n 0m 793.400n 1m
+ )
RGUIDE guide 0 1meg

.save v(q15) v(vdd)
.option method=gear reltol=1e-3 vntol=1e-4 abstol=1e-9
.tran 0.2n 794.5n 0 1.0n uic

.control
run
meas tran vddnow find v(vdd) at=2n
let half = 0.5*vddnow
let reads_correct = 0
meas tran qr1 find v(q15) at=34.000n
if qr1 > 0.8*vddnow
  let reads_correct = reads_correct + 1
end
meas tran qr3 find v(q15) at=74.000n
if qr3 < 0.2*vddnow
  let reads_correct = reads_correct + 1
end
meas tran qr5 find v(q15) at=114.000n
if qr5 > 0.8*vddnow
  let reads_correct = reads_correct + 1
end
meas tran qr7 find v(q15) at=154.000n
if qr7 < 0.2*vddnow
  let reads_correct = reads_correct + 1
end
meas tran qr9 find v(q15) at=194.000n
if qr9 > 0.8*vddnow
  let reads_correct = reads_correct + 1
end
meas tran qr11 find v(q15) at=234.000n
if qr11 < 0.2*vddnow
  let reads_correct = reads_correct + 1
end
meas tran qr13 find v(q15) at=274.000n
if qr13 > 0.8*vddnow
  let reads_correct = reads_correct + 1
end
meas tran qr15 find v(q15) at=314.000n
if qr15 < 0.2*vddnow
  let reads_correct = reads_correct + 1
end
meas tran qr17 find v(q15) at=354.000n
if qr17 > 0.8*vddnow
  let reads_correct = reads_correct + 1
end
meas tran qr19 find v(q15) at=394.000n
if qr19 < 0.2*vddnow
  let reads_correct = reads_correct + 1
end
meas tran qr21 find v(q15) at=434.000n
if qr21 > 0.8*vddnow
  let reads_correct = reads_correct + 1
end
meas tran qr23 find v(q15) at=474.000n
if qr23 < 0.2*vddnow
  let reads_correct = reads_correct + 1
end
meas tran qr25 find v(q15) at=514.000n
if qr25 > 0.8*vddnow
  let reads_correct = reads_correct + 1
end
meas tran qr27 find v(q15) at=554.000n
if qr27 < 0.2*vddnow
  let reads_correct = reads_correct + 1
end
meas tran qr29 find v(q15) at=594.000n
if qr29 > 0.8*vddnow
  let reads_correct = reads_correct + 1
end
meas tran qr31 find v(q15) at=634.000n
if qr31 < 0.2*vddnow
  let reads_correct = reads_correct + 1
end
meas tran qr33 find v(q15) at=674.000n
if qr33 > 0.8*vddnow
  let reads_correct = reads_correct + 1
end
meas tran qr35 find v(q15) at=714.000n
if qr35 < 0.2*vddnow
  let reads_correct = reads_correct + 1
end
meas tran qr37 find v(q15) at=754.000n
if qr37 > 0.8*vddnow
  let reads_correct = reads_correct + 1
end
meas tran qr39 find v(q15) at=794.000n
if qr39 < 0.2*vddnow
  let reads_correct = reads_correct + 1
end
print reads_correct
.endc
.end
