energy bench (written by benches/make_decks.py)
.include $ROOT/spice/colslice.spice
.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/sae_gen.spice
.include $ROOT/spice/sequencer.spice
.include $ROOT/trim/codes.spice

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
VA0 a0_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 40.000n {0} 40.100n {vdd} 60.000n {vdd} 60.100n {0})
XBA0 a0 a0_src vddio 0 sg13g2_buf_1
VA1 a1_src 0 pwl(0 0 1.000n {0} 1.100n {vdd})
XBA1 a1 a1_src vddio 0 sg13g2_buf_1
VA2 a2_src 0 pwl(0 0 1.000n {0} 1.100n {vdd})
XBA2 a2 a2_src vddio 0 sg13g2_buf_1
VA3 a3_src 0 pwl(0 0 1.000n {0} 1.100n {vdd})
XBA3 a3 a3_src vddio 0 sg13g2_buf_1
VD0 d0_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 60.000n {0} 60.100n {vdd})
XBD0 d0 d0_src vddio 0 sg13g2_buf_1
VD1 d1_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 60.000n {0} 60.100n {vdd})
XBD1 d1 d1_src vddio 0 sg13g2_buf_1
VD2 d2_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 60.000n {0} 60.100n {vdd})
XBD2 d2 d2_src vddio 0 sg13g2_buf_1
VD3 d3_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 60.000n {0} 60.100n {vdd})
XBD3 d3 d3_src vddio 0 sg13g2_buf_1
VD4 d4_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 60.000n {0} 60.100n {vdd})
XBD4 d4 d4_src vddio 0 sg13g2_buf_1
VD5 d5_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 60.000n {0} 60.100n {vdd})
XBD5 d5 d5_src vddio 0 sg13g2_buf_1
VD6 d6_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 60.000n {0} 60.100n {vdd})
XBD6 d6 d6_src vddio 0 sg13g2_buf_1
VD7 d7_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 60.000n {0} 60.100n {vdd})
XBD7 d7 d7_src vddio 0 sg13g2_buf_1
VD8 d8_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 60.000n {0} 60.100n {vdd})
XBD8 d8 d8_src vddio 0 sg13g2_buf_1
VD9 d9_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 60.000n {0} 60.100n {vdd})
XBD9 d9 d9_src vddio 0 sg13g2_buf_1
VD10 d10_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 60.000n {0} 60.100n {vdd})
XBD10 d10 d10_src vddio 0 sg13g2_buf_1
VD11 d11_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 60.000n {0} 60.100n {vdd})
XBD11 d11 d11_src vddio 0 sg13g2_buf_1
VD12 d12_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 60.000n {0} 60.100n {vdd})
XBD12 d12 d12_src vddio 0 sg13g2_buf_1
VD13 d13_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 60.000n {0} 60.100n {vdd})
XBD13 d13 d13_src vddio 0 sg13g2_buf_1
VD14 d14_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 60.000n {0} 60.100n {vdd})
XBD14 d14 d14_src vddio 0 sg13g2_buf_1
VD15 d15_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 60.000n {0} 60.100n {vdd})
XBD15 d15 d15_src vddio 0 sg13g2_buf_1

* trim pins, from the committed table unless a cycle sets its own code
VTRIM0 trim0_src 0 {trim_bit0*vdd}
XBTRIM0 trim0 trim0_src vddio 0 sg13g2_buf_1
VTRIM1 trim1_src 0 {trim_bit1*vdd}
XBTRIM1 trim1 trim1_src vddio 0 sg13g2_buf_1
VTRIM2 trim2_src 0 {trim_bit2*vdd}
XBTRIM2 trim2 trim2_src vddio 0 sg13g2_buf_1

* one ammeter a block
VMSEQ vdd vdd_seq 0
VMDEC vdd vdd_dec 0
VMSG vdd vdd_sg 0
VMCOL vdd vdd_col 0

* critical column and the shared periphery as transistors
XSEQ clk rst_n en we a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 sae pre_n wl_en rd wen a_q3 a_q2 a_q1 a_q0 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 vdd_seq 0 sequencer
XDEC a_q3 a_q2 a_q1 a_q0 wl_en pre_n sae_wl dwl_en_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_dec 0 row_decoder
XSG rd pre_n dwl_en_n trim2 trim1 trim0 sae_wl sae sae_n vdd_sg 0 sae_gen
XCOL15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen d_q15 sae sae_n q15 bl15 blb15 vdd_col 0 colslice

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

.save v(vdd) i(VMSEQ) i(VMDEC) i(VMSG) i(VMCOL)
.option method=gear reltol=1e-3 vntol=1e-4 abstol=1e-9
.tran 0.2n 91.0n 0 1.0n uic

.control
run
meas tran vddnow find v(vdd) at=2n
let half = 0.5*vddnow
meas tran seq2 integ i(VMSEQ) from=50.000n to=70.000n
meas tran dec2 integ i(VMDEC) from=50.000n to=70.000n
meas tran sg2 integ i(VMSG) from=50.000n to=70.000n
meas tran col2 integ i(VMCOL) from=50.000n to=70.000n
meas tran seq3 integ i(VMSEQ) from=70.000n to=90.000n
meas tran dec3 integ i(VMDEC) from=70.000n to=90.000n
meas tran sg3 integ i(VMSG) from=70.000n to=90.000n
meas tran col3 integ i(VMCOL) from=70.000n to=90.000n
let seq_pj = (seq2 + seq3)/2*vddnow*1e12
let dec_pj = (dec2 + dec3)/2*vddnow*1e12
let sae_gen_pj = (sg2 + sg3)/2*vddnow*1e12
let columns_pj = (col2 + col3)/2*16*vddnow*1e12
let read_pj = seq_pj + dec_pj + sae_gen_pj + columns_pj
print seq_pj dec_pj sae_gen_pj columns_pj read_pj
.endc
.end
