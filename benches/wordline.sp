wordline bench (written by benches/make_decks.py)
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
VTRIM0 trim0_src 0 pwl(0 0)
XBTRIM0 trim0 trim0_src vddio 0 sg13g2_buf_1
VTRIM1 trim1_src 0 pwl(0 0 60.000n {0} 60.100n {vdd})
XBTRIM1 trim1 trim1_src vddio 0 sg13g2_buf_1
VTRIM2 trim2_src 0 pwl(0 0)
XBTRIM2 trim2 trim2_src vddio 0 sg13g2_buf_1

* critical column and the shared periphery as transistors
XSEQ clk rst_n en we a3 a2 a1 a0 d15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sae pre_n wl_en rd wen a_q3 a_q2 a_q1 a_q0 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 vdd 0 sequencer_column
XDEC a_q3 a_q2 a_q1 a_q0 wl_en pre_n sae_wl dwl_en_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder
XSG rd pre_n dwl_en_n trim2 trim1 trim0 sae_wl sae sae_n vdd_sg 0 sae_gen
VSG vdd_sg vdd 0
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
+ 73.250n 0m 73.275n 1m 73.300n 0m 73.325n 1m 73.350n 0m 73.375n 1m
+ )
RGUIDE guide 0 1meg

.save v(bl15) v(blb15) v(wl15) v(sae) v(sae_n) v(sae_wl) v(vdd) vsg#branch
.option method=gear reltol=1e-3 vntol=1e-4 abstol=1e-9
.tran 0.2n 91.0n 0 1.0n uic

.control
run
meas tran vddnow find v(vdd) at=2n
let half = 0.5*vddnow
meas tran wl_top max v(wl15) from=50.000n to=60.000n
let wl_peak_vdd = wl_top/vddnow
let high = 0.9*vddnow
let low = 0.1*vddnow
meas tran twl90 when v(wl15)=$&high rise=1 from=50.000n to=60.000n
meas tran tclose when v(sae_wl)=$&half rise=1 from=50.000n
let wl_margin_ps = (tclose - twl90)*1e12
print wl_peak_vdd
print wl_margin_ps
let sense_margin_ps = 1e6
meas tran twl_low2 when v(wl15)=$&low fall=1 from=50.000n
meas tran tsae_start2 when v(sae)=$&low rise=1 from=50.000n
meas tran tsaen_start2 when v(sae_n)=$&high fall=1 from=50.000n
let margin = (tsae_start2 - twl_low2)*1e12
if margin < sense_margin_ps
  let sense_margin_ps = margin
end
let margin = (tsaen_start2 - twl_low2)*1e12
if margin < sense_margin_ps
  let sense_margin_ps = margin
end
meas tran twl_low3 when v(wl15)=$&low fall=1 from=70.000n
meas tran tsae_start3 when v(sae)=$&low rise=1 from=70.000n
meas tran tsaen_start3 when v(sae_n)=$&high fall=1 from=70.000n
let margin = (tsae_start3 - twl_low3)*1e12
if margin < sense_margin_ps
  let sense_margin_ps = margin
end
let margin = (tsaen_start3 - twl_low3)*1e12
if margin < sense_margin_ps
  let sense_margin_ps = margin
end
print sense_margin_ps
meas tran tsae0 when v(sae)=$&half rise=1 from=50.000n
meas tran bl0 find v(bl15) at=$&tsae0
meas tran blb0 find v(blb15) at=$&tsae0
let code0_split_mv = (blb0 - bl0)*1e3
let code0_top_v = blb0
print code0_split_mv code0_top_v
meas tran tsae2 when v(sae)=$&half rise=1 from=70.000n
meas tran bl2 find v(bl15) at=$&tsae2
meas tran blb2 find v(blb15) at=$&tsae2
let code2_split_mv = (blb2 - bl2)*1e3
let code2_top_v = blb2
print code2_split_mv code2_top_v
meas tran sae_gen_charge integ i(VSG) from=70.000n to=90.000n
let sae_gen_energy_pj = -sae_gen_charge*vddnow*1e12
print sae_gen_energy_pj
.endc
.end
