pattern_short_high bench (written by benches/make_decks.py)
.include $ROOT/spice/colslice.spice
.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/sae_gen.spice
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/sram16x16.spice
.include $ROOT/trim/codes.spice

* supplies: macro, and drivers with loads
VDD vdd 0 {vdd}
VIO vddio 0 {vdd}

* clock through a kit buffer, 100 ps edges
VCLK clk_src 0 pulse(0 {vdd} 9.950n 0.1n 0.1n 3.900n 20.0n)
XBCLK clk clk_src vddio 0 sg13g2_buf_4
VRST rst_src 0 pwl(0 0 5.0n 0 5.1n {vdd})
XBRST rst_n rst_src vddio 0 sg13g2_buf_1

* control, address and data through kit buffers
VEN en_src 0 pwl(0 0 1.000n {0} 1.100n {vdd})
XBEN en en_src vddio 0 sg13g2_buf_1
VWE we_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 120.000n {vdd} 120.100n {0} 140.000n {0} 140.100n {vdd} 160.000n {vdd} 160.100n {0} 180.000n {0} 180.100n {vdd} 200.000n {vdd} 200.100n {0})
XBWE we we_src vddio 0 sg13g2_buf_1
VA0 a0_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 40.000n {vdd} 40.100n {0} 100.000n {0} 100.100n {vdd} 120.000n {vdd} 120.100n {0} 140.000n {0} 140.100n {vdd})
XBA0 a0 a0_src vddio 0 sg13g2_buf_1
VA1 a1_src 0 pwl(0 0 40.000n {0} 40.100n {vdd} 60.000n {vdd} 60.100n {0} 100.000n {0} 100.100n {vdd} 120.000n {vdd} 120.100n {0} 160.000n {0} 160.100n {vdd})
XBA1 a1 a1_src vddio 0 sg13g2_buf_1
VA2 a2_src 0 pwl(0 0 60.000n {0} 60.100n {vdd} 80.000n {vdd} 80.100n {0} 100.000n {0} 100.100n {vdd} 120.000n {vdd} 120.100n {0} 160.000n {0} 160.100n {vdd})
XBA2 a2 a2_src vddio 0 sg13g2_buf_1
VA3 a3_src 0 pwl(0 0 80.000n {0} 80.100n {vdd} 120.000n {vdd} 120.100n {0} 160.000n {0} 160.100n {vdd})
XBA3 a3 a3_src vddio 0 sg13g2_buf_1
VD0 d0_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 160.000n {0} 160.100n {vdd} 200.000n {vdd} 200.100n {0})
XBD0 d0 d0_src vddio 0 sg13g2_buf_1
VD1 d1_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 160.000n {0} 160.100n {vdd} 200.000n {vdd} 200.100n {0})
XBD1 d1 d1_src vddio 0 sg13g2_buf_1
VD2 d2_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 160.000n {vdd} 160.100n {0} 200.000n {0} 200.100n {vdd})
XBD2 d2 d2_src vddio 0 sg13g2_buf_1
VD3 d3_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 160.000n {vdd} 160.100n {0} 200.000n {0} 200.100n {vdd})
XBD3 d3 d3_src vddio 0 sg13g2_buf_1
VD4 d4_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 160.000n {vdd} 160.100n {0} 200.000n {0} 200.100n {vdd})
XBD4 d4 d4_src vddio 0 sg13g2_buf_1
VD5 d5_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 160.000n {vdd} 160.100n {0} 200.000n {0} 200.100n {vdd})
XBD5 d5 d5_src vddio 0 sg13g2_buf_1
VD6 d6_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 160.000n {0} 160.100n {vdd} 200.000n {vdd} 200.100n {0})
XBD6 d6 d6_src vddio 0 sg13g2_buf_1
VD7 d7_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 160.000n {0} 160.100n {vdd} 200.000n {vdd} 200.100n {0})
XBD7 d7 d7_src vddio 0 sg13g2_buf_1
VD8 d8_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 160.000n {0} 160.100n {vdd} 200.000n {vdd} 200.100n {0})
XBD8 d8 d8_src vddio 0 sg13g2_buf_1
VD9 d9_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 160.000n {vdd} 160.100n {0} 200.000n {0} 200.100n {vdd})
XBD9 d9 d9_src vddio 0 sg13g2_buf_1
VD10 d10_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 160.000n {0} 160.100n {vdd} 200.000n {vdd} 200.100n {0})
XBD10 d10 d10_src vddio 0 sg13g2_buf_1
VD11 d11_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 160.000n {vdd} 160.100n {0} 200.000n {0} 200.100n {vdd})
XBD11 d11 d11_src vddio 0 sg13g2_buf_1
VD12 d12_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 160.000n {vdd} 160.100n {0} 200.000n {0} 200.100n {vdd})
XBD12 d12 d12_src vddio 0 sg13g2_buf_1
VD13 d13_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 160.000n {0} 160.100n {vdd} 200.000n {vdd} 200.100n {0})
XBD13 d13 d13_src vddio 0 sg13g2_buf_1
VD14 d14_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 160.000n {vdd} 160.100n {0} 200.000n {0} 200.100n {vdd})
XBD14 d14 d14_src vddio 0 sg13g2_buf_1
VD15 d15_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 160.000n {0} 160.100n {vdd} 200.000n {vdd} 200.100n {0})
XBD15 d15 d15_src vddio 0 sg13g2_buf_1

* trim pins, from the committed table unless a cycle sets its own code
VTRIM0 trim0_src 0 {trim_bit0*vdd}
XBTRIM0 trim0 trim0_src vddio 0 sg13g2_buf_1
VTRIM1 trim1_src 0 {trim_bit1*vdd}
XBTRIM1 trim1 trim1_src vddio 0 sg13g2_buf_1
VTRIM2 trim2_src 0 {trim_bit2*vdd}
XBTRIM2 trim2 trim2_src vddio 0 sg13g2_buf_1

* macro, its own supply
XDUT clk rst_n en we a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 trim2 trim1 trim0 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 sram16x16

* Q loads: a kit buffer input and 10 fF each
XLQ0 qload0 q0 vddio 0 sg13g2_buf_1
CLQ0 q0 0 10f
XLQ1 qload1 q1 vddio 0 sg13g2_buf_1
CLQ1 q1 0 10f
XLQ2 qload2 q2 vddio 0 sg13g2_buf_1
CLQ2 q2 0 10f
XLQ3 qload3 q3 vddio 0 sg13g2_buf_1
CLQ3 q3 0 10f
XLQ4 qload4 q4 vddio 0 sg13g2_buf_1
CLQ4 q4 0 10f
XLQ5 qload5 q5 vddio 0 sg13g2_buf_1
CLQ5 q5 0 10f
XLQ6 qload6 q6 vddio 0 sg13g2_buf_1
CLQ6 q6 0 10f
XLQ7 qload7 q7 vddio 0 sg13g2_buf_1
CLQ7 q7 0 10f
XLQ8 qload8 q8 vddio 0 sg13g2_buf_1
CLQ8 q8 0 10f
XLQ9 qload9 q9 vddio 0 sg13g2_buf_1
CLQ9 q9 0 10f
XLQ10 qload10 q10 vddio 0 sg13g2_buf_1
CLQ10 q10 0 10f
XLQ11 qload11 q11 vddio 0 sg13g2_buf_1
CLQ11 q11 0 10f
XLQ12 qload12 q12 vddio 0 sg13g2_buf_1
CLQ12 q12 0 10f
XLQ13 qload13 q13 vddio 0 sg13g2_buf_1
CLQ13 q13 0 10f
XLQ14 qload14 q14 vddio 0 sg13g2_buf_1
CLQ14 q14 0 10f
XLQ15 qload15 q15 vddio 0 sg13g2_buf_1
CLQ15 q15 0 10f

* storage nodes start as a checkerboard, Q latches at 0x0000
.ic v(xdut.xcol0.xcell0_q)=0 v(xdut.xcol0.xcell0_qb)={vdd}
.ic v(xdut.xcol0.xcell1_q)={vdd} v(xdut.xcol0.xcell1_qb)=0
.ic v(xdut.xcol0.xcell2_q)=0 v(xdut.xcol0.xcell2_qb)={vdd}
.ic v(xdut.xcol0.xcell3_q)={vdd} v(xdut.xcol0.xcell3_qb)=0
.ic v(xdut.xcol0.xcell4_q)=0 v(xdut.xcol0.xcell4_qb)={vdd}
.ic v(xdut.xcol0.xcell5_q)={vdd} v(xdut.xcol0.xcell5_qb)=0
.ic v(xdut.xcol0.xcell6_q)=0 v(xdut.xcol0.xcell6_qb)={vdd}
.ic v(xdut.xcol0.xcell7_q)={vdd} v(xdut.xcol0.xcell7_qb)=0
.ic v(xdut.xcol0.xcell8_q)=0 v(xdut.xcol0.xcell8_qb)={vdd}
.ic v(xdut.xcol0.xcell9_q)={vdd} v(xdut.xcol0.xcell9_qb)=0
.ic v(xdut.xcol0.xcell10_q)=0 v(xdut.xcol0.xcell10_qb)={vdd}
.ic v(xdut.xcol0.xcell11_q)={vdd} v(xdut.xcol0.xcell11_qb)=0
.ic v(xdut.xcol0.xcell12_q)=0 v(xdut.xcol0.xcell12_qb)={vdd}
.ic v(xdut.xcol0.xcell13_q)={vdd} v(xdut.xcol0.xcell13_qb)=0
.ic v(xdut.xcol0.xcell14_q)=0 v(xdut.xcol0.xcell14_qb)={vdd}
.ic v(xdut.xcol0.xcell15_q)={vdd} v(xdut.xcol0.xcell15_qb)=0
.ic v(xdut.xcol0.xsa_ql)=0 v(xdut.xcol0.xsa_qb)={vdd}
.ic v(xdut.xcol1.xcell0_q)={vdd} v(xdut.xcol1.xcell0_qb)=0
.ic v(xdut.xcol1.xcell1_q)=0 v(xdut.xcol1.xcell1_qb)={vdd}
.ic v(xdut.xcol1.xcell2_q)={vdd} v(xdut.xcol1.xcell2_qb)=0
.ic v(xdut.xcol1.xcell3_q)=0 v(xdut.xcol1.xcell3_qb)={vdd}
.ic v(xdut.xcol1.xcell4_q)={vdd} v(xdut.xcol1.xcell4_qb)=0
.ic v(xdut.xcol1.xcell5_q)=0 v(xdut.xcol1.xcell5_qb)={vdd}
.ic v(xdut.xcol1.xcell6_q)={vdd} v(xdut.xcol1.xcell6_qb)=0
.ic v(xdut.xcol1.xcell7_q)=0 v(xdut.xcol1.xcell7_qb)={vdd}
.ic v(xdut.xcol1.xcell8_q)={vdd} v(xdut.xcol1.xcell8_qb)=0
.ic v(xdut.xcol1.xcell9_q)=0 v(xdut.xcol1.xcell9_qb)={vdd}
.ic v(xdut.xcol1.xcell10_q)={vdd} v(xdut.xcol1.xcell10_qb)=0
.ic v(xdut.xcol1.xcell11_q)=0 v(xdut.xcol1.xcell11_qb)={vdd}
.ic v(xdut.xcol1.xcell12_q)={vdd} v(xdut.xcol1.xcell12_qb)=0
.ic v(xdut.xcol1.xcell13_q)=0 v(xdut.xcol1.xcell13_qb)={vdd}
.ic v(xdut.xcol1.xcell14_q)={vdd} v(xdut.xcol1.xcell14_qb)=0
.ic v(xdut.xcol1.xcell15_q)=0 v(xdut.xcol1.xcell15_qb)={vdd}
.ic v(xdut.xcol1.xsa_ql)=0 v(xdut.xcol1.xsa_qb)={vdd}
.ic v(xdut.xcol2.xcell0_q)=0 v(xdut.xcol2.xcell0_qb)={vdd}
.ic v(xdut.xcol2.xcell1_q)={vdd} v(xdut.xcol2.xcell1_qb)=0
.ic v(xdut.xcol2.xcell2_q)=0 v(xdut.xcol2.xcell2_qb)={vdd}
.ic v(xdut.xcol2.xcell3_q)={vdd} v(xdut.xcol2.xcell3_qb)=0
.ic v(xdut.xcol2.xcell4_q)=0 v(xdut.xcol2.xcell4_qb)={vdd}
.ic v(xdut.xcol2.xcell5_q)={vdd} v(xdut.xcol2.xcell5_qb)=0
.ic v(xdut.xcol2.xcell6_q)=0 v(xdut.xcol2.xcell6_qb)={vdd}
.ic v(xdut.xcol2.xcell7_q)={vdd} v(xdut.xcol2.xcell7_qb)=0
.ic v(xdut.xcol2.xcell8_q)=0 v(xdut.xcol2.xcell8_qb)={vdd}
.ic v(xdut.xcol2.xcell9_q)={vdd} v(xdut.xcol2.xcell9_qb)=0
.ic v(xdut.xcol2.xcell10_q)=0 v(xdut.xcol2.xcell10_qb)={vdd}
.ic v(xdut.xcol2.xcell11_q)={vdd} v(xdut.xcol2.xcell11_qb)=0
.ic v(xdut.xcol2.xcell12_q)=0 v(xdut.xcol2.xcell12_qb)={vdd}
.ic v(xdut.xcol2.xcell13_q)={vdd} v(xdut.xcol2.xcell13_qb)=0
.ic v(xdut.xcol2.xcell14_q)=0 v(xdut.xcol2.xcell14_qb)={vdd}
.ic v(xdut.xcol2.xcell15_q)={vdd} v(xdut.xcol2.xcell15_qb)=0
.ic v(xdut.xcol2.xsa_ql)=0 v(xdut.xcol2.xsa_qb)={vdd}
.ic v(xdut.xcol3.xcell0_q)={vdd} v(xdut.xcol3.xcell0_qb)=0
.ic v(xdut.xcol3.xcell1_q)=0 v(xdut.xcol3.xcell1_qb)={vdd}
.ic v(xdut.xcol3.xcell2_q)={vdd} v(xdut.xcol3.xcell2_qb)=0
.ic v(xdut.xcol3.xcell3_q)=0 v(xdut.xcol3.xcell3_qb)={vdd}
.ic v(xdut.xcol3.xcell4_q)={vdd} v(xdut.xcol3.xcell4_qb)=0
.ic v(xdut.xcol3.xcell5_q)=0 v(xdut.xcol3.xcell5_qb)={vdd}
.ic v(xdut.xcol3.xcell6_q)={vdd} v(xdut.xcol3.xcell6_qb)=0
.ic v(xdut.xcol3.xcell7_q)=0 v(xdut.xcol3.xcell7_qb)={vdd}
.ic v(xdut.xcol3.xcell8_q)={vdd} v(xdut.xcol3.xcell8_qb)=0
.ic v(xdut.xcol3.xcell9_q)=0 v(xdut.xcol3.xcell9_qb)={vdd}
.ic v(xdut.xcol3.xcell10_q)={vdd} v(xdut.xcol3.xcell10_qb)=0
.ic v(xdut.xcol3.xcell11_q)=0 v(xdut.xcol3.xcell11_qb)={vdd}
.ic v(xdut.xcol3.xcell12_q)={vdd} v(xdut.xcol3.xcell12_qb)=0
.ic v(xdut.xcol3.xcell13_q)=0 v(xdut.xcol3.xcell13_qb)={vdd}
.ic v(xdut.xcol3.xcell14_q)={vdd} v(xdut.xcol3.xcell14_qb)=0
.ic v(xdut.xcol3.xcell15_q)=0 v(xdut.xcol3.xcell15_qb)={vdd}
.ic v(xdut.xcol3.xsa_ql)=0 v(xdut.xcol3.xsa_qb)={vdd}
.ic v(xdut.xcol4.xcell0_q)=0 v(xdut.xcol4.xcell0_qb)={vdd}
.ic v(xdut.xcol4.xcell1_q)={vdd} v(xdut.xcol4.xcell1_qb)=0
.ic v(xdut.xcol4.xcell2_q)=0 v(xdut.xcol4.xcell2_qb)={vdd}
.ic v(xdut.xcol4.xcell3_q)={vdd} v(xdut.xcol4.xcell3_qb)=0
.ic v(xdut.xcol4.xcell4_q)=0 v(xdut.xcol4.xcell4_qb)={vdd}
.ic v(xdut.xcol4.xcell5_q)={vdd} v(xdut.xcol4.xcell5_qb)=0
.ic v(xdut.xcol4.xcell6_q)=0 v(xdut.xcol4.xcell6_qb)={vdd}
.ic v(xdut.xcol4.xcell7_q)={vdd} v(xdut.xcol4.xcell7_qb)=0
.ic v(xdut.xcol4.xcell8_q)=0 v(xdut.xcol4.xcell8_qb)={vdd}
.ic v(xdut.xcol4.xcell9_q)={vdd} v(xdut.xcol4.xcell9_qb)=0
.ic v(xdut.xcol4.xcell10_q)=0 v(xdut.xcol4.xcell10_qb)={vdd}
.ic v(xdut.xcol4.xcell11_q)={vdd} v(xdut.xcol4.xcell11_qb)=0
.ic v(xdut.xcol4.xcell12_q)=0 v(xdut.xcol4.xcell12_qb)={vdd}
.ic v(xdut.xcol4.xcell13_q)={vdd} v(xdut.xcol4.xcell13_qb)=0
.ic v(xdut.xcol4.xcell14_q)=0 v(xdut.xcol4.xcell14_qb)={vdd}
.ic v(xdut.xcol4.xcell15_q)={vdd} v(xdut.xcol4.xcell15_qb)=0
.ic v(xdut.xcol4.xsa_ql)=0 v(xdut.xcol4.xsa_qb)={vdd}
.ic v(xdut.xcol5.xcell0_q)={vdd} v(xdut.xcol5.xcell0_qb)=0
.ic v(xdut.xcol5.xcell1_q)=0 v(xdut.xcol5.xcell1_qb)={vdd}
.ic v(xdut.xcol5.xcell2_q)={vdd} v(xdut.xcol5.xcell2_qb)=0
.ic v(xdut.xcol5.xcell3_q)=0 v(xdut.xcol5.xcell3_qb)={vdd}
.ic v(xdut.xcol5.xcell4_q)={vdd} v(xdut.xcol5.xcell4_qb)=0
.ic v(xdut.xcol5.xcell5_q)=0 v(xdut.xcol5.xcell5_qb)={vdd}
.ic v(xdut.xcol5.xcell6_q)={vdd} v(xdut.xcol5.xcell6_qb)=0
.ic v(xdut.xcol5.xcell7_q)=0 v(xdut.xcol5.xcell7_qb)={vdd}
.ic v(xdut.xcol5.xcell8_q)={vdd} v(xdut.xcol5.xcell8_qb)=0
.ic v(xdut.xcol5.xcell9_q)=0 v(xdut.xcol5.xcell9_qb)={vdd}
.ic v(xdut.xcol5.xcell10_q)={vdd} v(xdut.xcol5.xcell10_qb)=0
.ic v(xdut.xcol5.xcell11_q)=0 v(xdut.xcol5.xcell11_qb)={vdd}
.ic v(xdut.xcol5.xcell12_q)={vdd} v(xdut.xcol5.xcell12_qb)=0
.ic v(xdut.xcol5.xcell13_q)=0 v(xdut.xcol5.xcell13_qb)={vdd}
.ic v(xdut.xcol5.xcell14_q)={vdd} v(xdut.xcol5.xcell14_qb)=0
.ic v(xdut.xcol5.xcell15_q)=0 v(xdut.xcol5.xcell15_qb)={vdd}
.ic v(xdut.xcol5.xsa_ql)=0 v(xdut.xcol5.xsa_qb)={vdd}
.ic v(xdut.xcol6.xcell0_q)=0 v(xdut.xcol6.xcell0_qb)={vdd}
.ic v(xdut.xcol6.xcell1_q)={vdd} v(xdut.xcol6.xcell1_qb)=0
.ic v(xdut.xcol6.xcell2_q)=0 v(xdut.xcol6.xcell2_qb)={vdd}
.ic v(xdut.xcol6.xcell3_q)={vdd} v(xdut.xcol6.xcell3_qb)=0
.ic v(xdut.xcol6.xcell4_q)=0 v(xdut.xcol6.xcell4_qb)={vdd}
.ic v(xdut.xcol6.xcell5_q)={vdd} v(xdut.xcol6.xcell5_qb)=0
.ic v(xdut.xcol6.xcell6_q)=0 v(xdut.xcol6.xcell6_qb)={vdd}
.ic v(xdut.xcol6.xcell7_q)={vdd} v(xdut.xcol6.xcell7_qb)=0
.ic v(xdut.xcol6.xcell8_q)=0 v(xdut.xcol6.xcell8_qb)={vdd}
.ic v(xdut.xcol6.xcell9_q)={vdd} v(xdut.xcol6.xcell9_qb)=0
.ic v(xdut.xcol6.xcell10_q)=0 v(xdut.xcol6.xcell10_qb)={vdd}
.ic v(xdut.xcol6.xcell11_q)={vdd} v(xdut.xcol6.xcell11_qb)=0
.ic v(xdut.xcol6.xcell12_q)=0 v(xdut.xcol6.xcell12_qb)={vdd}
.ic v(xdut.xcol6.xcell13_q)={vdd} v(xdut.xcol6.xcell13_qb)=0
.ic v(xdut.xcol6.xcell14_q)=0 v(xdut.xcol6.xcell14_qb)={vdd}
.ic v(xdut.xcol6.xcell15_q)={vdd} v(xdut.xcol6.xcell15_qb)=0
.ic v(xdut.xcol6.xsa_ql)=0 v(xdut.xcol6.xsa_qb)={vdd}
.ic v(xdut.xcol7.xcell0_q)={vdd} v(xdut.xcol7.xcell0_qb)=0
.ic v(xdut.xcol7.xcell1_q)=0 v(xdut.xcol7.xcell1_qb)={vdd}
.ic v(xdut.xcol7.xcell2_q)={vdd} v(xdut.xcol7.xcell2_qb)=0
.ic v(xdut.xcol7.xcell3_q)=0 v(xdut.xcol7.xcell3_qb)={vdd}
.ic v(xdut.xcol7.xcell4_q)={vdd} v(xdut.xcol7.xcell4_qb)=0
.ic v(xdut.xcol7.xcell5_q)=0 v(xdut.xcol7.xcell5_qb)={vdd}
.ic v(xdut.xcol7.xcell6_q)={vdd} v(xdut.xcol7.xcell6_qb)=0
.ic v(xdut.xcol7.xcell7_q)=0 v(xdut.xcol7.xcell7_qb)={vdd}
.ic v(xdut.xcol7.xcell8_q)={vdd} v(xdut.xcol7.xcell8_qb)=0
.ic v(xdut.xcol7.xcell9_q)=0 v(xdut.xcol7.xcell9_qb)={vdd}
.ic v(xdut.xcol7.xcell10_q)={vdd} v(xdut.xcol7.xcell10_qb)=0
.ic v(xdut.xcol7.xcell11_q)=0 v(xdut.xcol7.xcell11_qb)={vdd}
.ic v(xdut.xcol7.xcell12_q)={vdd} v(xdut.xcol7.xcell12_qb)=0
.ic v(xdut.xcol7.xcell13_q)=0 v(xdut.xcol7.xcell13_qb)={vdd}
.ic v(xdut.xcol7.xcell14_q)={vdd} v(xdut.xcol7.xcell14_qb)=0
.ic v(xdut.xcol7.xcell15_q)=0 v(xdut.xcol7.xcell15_qb)={vdd}
.ic v(xdut.xcol7.xsa_ql)=0 v(xdut.xcol7.xsa_qb)={vdd}
.ic v(xdut.xcol8.xcell0_q)=0 v(xdut.xcol8.xcell0_qb)={vdd}
.ic v(xdut.xcol8.xcell1_q)={vdd} v(xdut.xcol8.xcell1_qb)=0
.ic v(xdut.xcol8.xcell2_q)=0 v(xdut.xcol8.xcell2_qb)={vdd}
.ic v(xdut.xcol8.xcell3_q)={vdd} v(xdut.xcol8.xcell3_qb)=0
.ic v(xdut.xcol8.xcell4_q)=0 v(xdut.xcol8.xcell4_qb)={vdd}
.ic v(xdut.xcol8.xcell5_q)={vdd} v(xdut.xcol8.xcell5_qb)=0
.ic v(xdut.xcol8.xcell6_q)=0 v(xdut.xcol8.xcell6_qb)={vdd}
.ic v(xdut.xcol8.xcell7_q)={vdd} v(xdut.xcol8.xcell7_qb)=0
.ic v(xdut.xcol8.xcell8_q)=0 v(xdut.xcol8.xcell8_qb)={vdd}
.ic v(xdut.xcol8.xcell9_q)={vdd} v(xdut.xcol8.xcell9_qb)=0
.ic v(xdut.xcol8.xcell10_q)=0 v(xdut.xcol8.xcell10_qb)={vdd}
.ic v(xdut.xcol8.xcell11_q)={vdd} v(xdut.xcol8.xcell11_qb)=0
.ic v(xdut.xcol8.xcell12_q)=0 v(xdut.xcol8.xcell12_qb)={vdd}
.ic v(xdut.xcol8.xcell13_q)={vdd} v(xdut.xcol8.xcell13_qb)=0
.ic v(xdut.xcol8.xcell14_q)=0 v(xdut.xcol8.xcell14_qb)={vdd}
.ic v(xdut.xcol8.xcell15_q)={vdd} v(xdut.xcol8.xcell15_qb)=0
.ic v(xdut.xcol8.xsa_ql)=0 v(xdut.xcol8.xsa_qb)={vdd}
.ic v(xdut.xcol9.xcell0_q)={vdd} v(xdut.xcol9.xcell0_qb)=0
.ic v(xdut.xcol9.xcell1_q)=0 v(xdut.xcol9.xcell1_qb)={vdd}
.ic v(xdut.xcol9.xcell2_q)={vdd} v(xdut.xcol9.xcell2_qb)=0
.ic v(xdut.xcol9.xcell3_q)=0 v(xdut.xcol9.xcell3_qb)={vdd}
.ic v(xdut.xcol9.xcell4_q)={vdd} v(xdut.xcol9.xcell4_qb)=0
.ic v(xdut.xcol9.xcell5_q)=0 v(xdut.xcol9.xcell5_qb)={vdd}
.ic v(xdut.xcol9.xcell6_q)={vdd} v(xdut.xcol9.xcell6_qb)=0
.ic v(xdut.xcol9.xcell7_q)=0 v(xdut.xcol9.xcell7_qb)={vdd}
.ic v(xdut.xcol9.xcell8_q)={vdd} v(xdut.xcol9.xcell8_qb)=0
.ic v(xdut.xcol9.xcell9_q)=0 v(xdut.xcol9.xcell9_qb)={vdd}
.ic v(xdut.xcol9.xcell10_q)={vdd} v(xdut.xcol9.xcell10_qb)=0
.ic v(xdut.xcol9.xcell11_q)=0 v(xdut.xcol9.xcell11_qb)={vdd}
.ic v(xdut.xcol9.xcell12_q)={vdd} v(xdut.xcol9.xcell12_qb)=0
.ic v(xdut.xcol9.xcell13_q)=0 v(xdut.xcol9.xcell13_qb)={vdd}
.ic v(xdut.xcol9.xcell14_q)={vdd} v(xdut.xcol9.xcell14_qb)=0
.ic v(xdut.xcol9.xcell15_q)=0 v(xdut.xcol9.xcell15_qb)={vdd}
.ic v(xdut.xcol9.xsa_ql)=0 v(xdut.xcol9.xsa_qb)={vdd}
.ic v(xdut.xcol10.xcell0_q)=0 v(xdut.xcol10.xcell0_qb)={vdd}
.ic v(xdut.xcol10.xcell1_q)={vdd} v(xdut.xcol10.xcell1_qb)=0
.ic v(xdut.xcol10.xcell2_q)=0 v(xdut.xcol10.xcell2_qb)={vdd}
.ic v(xdut.xcol10.xcell3_q)={vdd} v(xdut.xcol10.xcell3_qb)=0
.ic v(xdut.xcol10.xcell4_q)=0 v(xdut.xcol10.xcell4_qb)={vdd}
.ic v(xdut.xcol10.xcell5_q)={vdd} v(xdut.xcol10.xcell5_qb)=0
.ic v(xdut.xcol10.xcell6_q)=0 v(xdut.xcol10.xcell6_qb)={vdd}
.ic v(xdut.xcol10.xcell7_q)={vdd} v(xdut.xcol10.xcell7_qb)=0
.ic v(xdut.xcol10.xcell8_q)=0 v(xdut.xcol10.xcell8_qb)={vdd}
.ic v(xdut.xcol10.xcell9_q)={vdd} v(xdut.xcol10.xcell9_qb)=0
.ic v(xdut.xcol10.xcell10_q)=0 v(xdut.xcol10.xcell10_qb)={vdd}
.ic v(xdut.xcol10.xcell11_q)={vdd} v(xdut.xcol10.xcell11_qb)=0
.ic v(xdut.xcol10.xcell12_q)=0 v(xdut.xcol10.xcell12_qb)={vdd}
.ic v(xdut.xcol10.xcell13_q)={vdd} v(xdut.xcol10.xcell13_qb)=0
.ic v(xdut.xcol10.xcell14_q)=0 v(xdut.xcol10.xcell14_qb)={vdd}
.ic v(xdut.xcol10.xcell15_q)={vdd} v(xdut.xcol10.xcell15_qb)=0
.ic v(xdut.xcol10.xsa_ql)=0 v(xdut.xcol10.xsa_qb)={vdd}
.ic v(xdut.xcol11.xcell0_q)={vdd} v(xdut.xcol11.xcell0_qb)=0
.ic v(xdut.xcol11.xcell1_q)=0 v(xdut.xcol11.xcell1_qb)={vdd}
.ic v(xdut.xcol11.xcell2_q)={vdd} v(xdut.xcol11.xcell2_qb)=0
.ic v(xdut.xcol11.xcell3_q)=0 v(xdut.xcol11.xcell3_qb)={vdd}
.ic v(xdut.xcol11.xcell4_q)={vdd} v(xdut.xcol11.xcell4_qb)=0
.ic v(xdut.xcol11.xcell5_q)=0 v(xdut.xcol11.xcell5_qb)={vdd}
.ic v(xdut.xcol11.xcell6_q)={vdd} v(xdut.xcol11.xcell6_qb)=0
.ic v(xdut.xcol11.xcell7_q)=0 v(xdut.xcol11.xcell7_qb)={vdd}
.ic v(xdut.xcol11.xcell8_q)={vdd} v(xdut.xcol11.xcell8_qb)=0
.ic v(xdut.xcol11.xcell9_q)=0 v(xdut.xcol11.xcell9_qb)={vdd}
.ic v(xdut.xcol11.xcell10_q)={vdd} v(xdut.xcol11.xcell10_qb)=0
.ic v(xdut.xcol11.xcell11_q)=0 v(xdut.xcol11.xcell11_qb)={vdd}
.ic v(xdut.xcol11.xcell12_q)={vdd} v(xdut.xcol11.xcell12_qb)=0
.ic v(xdut.xcol11.xcell13_q)=0 v(xdut.xcol11.xcell13_qb)={vdd}
.ic v(xdut.xcol11.xcell14_q)={vdd} v(xdut.xcol11.xcell14_qb)=0
.ic v(xdut.xcol11.xcell15_q)=0 v(xdut.xcol11.xcell15_qb)={vdd}
.ic v(xdut.xcol11.xsa_ql)=0 v(xdut.xcol11.xsa_qb)={vdd}
.ic v(xdut.xcol12.xcell0_q)=0 v(xdut.xcol12.xcell0_qb)={vdd}
.ic v(xdut.xcol12.xcell1_q)={vdd} v(xdut.xcol12.xcell1_qb)=0
.ic v(xdut.xcol12.xcell2_q)=0 v(xdut.xcol12.xcell2_qb)={vdd}
.ic v(xdut.xcol12.xcell3_q)={vdd} v(xdut.xcol12.xcell3_qb)=0
.ic v(xdut.xcol12.xcell4_q)=0 v(xdut.xcol12.xcell4_qb)={vdd}
.ic v(xdut.xcol12.xcell5_q)={vdd} v(xdut.xcol12.xcell5_qb)=0
.ic v(xdut.xcol12.xcell6_q)=0 v(xdut.xcol12.xcell6_qb)={vdd}
.ic v(xdut.xcol12.xcell7_q)={vdd} v(xdut.xcol12.xcell7_qb)=0
.ic v(xdut.xcol12.xcell8_q)=0 v(xdut.xcol12.xcell8_qb)={vdd}
.ic v(xdut.xcol12.xcell9_q)={vdd} v(xdut.xcol12.xcell9_qb)=0
.ic v(xdut.xcol12.xcell10_q)=0 v(xdut.xcol12.xcell10_qb)={vdd}
.ic v(xdut.xcol12.xcell11_q)={vdd} v(xdut.xcol12.xcell11_qb)=0
.ic v(xdut.xcol12.xcell12_q)=0 v(xdut.xcol12.xcell12_qb)={vdd}
.ic v(xdut.xcol12.xcell13_q)={vdd} v(xdut.xcol12.xcell13_qb)=0
.ic v(xdut.xcol12.xcell14_q)=0 v(xdut.xcol12.xcell14_qb)={vdd}
.ic v(xdut.xcol12.xcell15_q)={vdd} v(xdut.xcol12.xcell15_qb)=0
.ic v(xdut.xcol12.xsa_ql)=0 v(xdut.xcol12.xsa_qb)={vdd}
.ic v(xdut.xcol13.xcell0_q)={vdd} v(xdut.xcol13.xcell0_qb)=0
.ic v(xdut.xcol13.xcell1_q)=0 v(xdut.xcol13.xcell1_qb)={vdd}
.ic v(xdut.xcol13.xcell2_q)={vdd} v(xdut.xcol13.xcell2_qb)=0
.ic v(xdut.xcol13.xcell3_q)=0 v(xdut.xcol13.xcell3_qb)={vdd}
.ic v(xdut.xcol13.xcell4_q)={vdd} v(xdut.xcol13.xcell4_qb)=0
.ic v(xdut.xcol13.xcell5_q)=0 v(xdut.xcol13.xcell5_qb)={vdd}
.ic v(xdut.xcol13.xcell6_q)={vdd} v(xdut.xcol13.xcell6_qb)=0
.ic v(xdut.xcol13.xcell7_q)=0 v(xdut.xcol13.xcell7_qb)={vdd}
.ic v(xdut.xcol13.xcell8_q)={vdd} v(xdut.xcol13.xcell8_qb)=0
.ic v(xdut.xcol13.xcell9_q)=0 v(xdut.xcol13.xcell9_qb)={vdd}
.ic v(xdut.xcol13.xcell10_q)={vdd} v(xdut.xcol13.xcell10_qb)=0
.ic v(xdut.xcol13.xcell11_q)=0 v(xdut.xcol13.xcell11_qb)={vdd}
.ic v(xdut.xcol13.xcell12_q)={vdd} v(xdut.xcol13.xcell12_qb)=0
.ic v(xdut.xcol13.xcell13_q)=0 v(xdut.xcol13.xcell13_qb)={vdd}
.ic v(xdut.xcol13.xcell14_q)={vdd} v(xdut.xcol13.xcell14_qb)=0
.ic v(xdut.xcol13.xcell15_q)=0 v(xdut.xcol13.xcell15_qb)={vdd}
.ic v(xdut.xcol13.xsa_ql)=0 v(xdut.xcol13.xsa_qb)={vdd}
.ic v(xdut.xcol14.xcell0_q)=0 v(xdut.xcol14.xcell0_qb)={vdd}
.ic v(xdut.xcol14.xcell1_q)={vdd} v(xdut.xcol14.xcell1_qb)=0
.ic v(xdut.xcol14.xcell2_q)=0 v(xdut.xcol14.xcell2_qb)={vdd}
.ic v(xdut.xcol14.xcell3_q)={vdd} v(xdut.xcol14.xcell3_qb)=0
.ic v(xdut.xcol14.xcell4_q)=0 v(xdut.xcol14.xcell4_qb)={vdd}
.ic v(xdut.xcol14.xcell5_q)={vdd} v(xdut.xcol14.xcell5_qb)=0
.ic v(xdut.xcol14.xcell6_q)=0 v(xdut.xcol14.xcell6_qb)={vdd}
.ic v(xdut.xcol14.xcell7_q)={vdd} v(xdut.xcol14.xcell7_qb)=0
.ic v(xdut.xcol14.xcell8_q)=0 v(xdut.xcol14.xcell8_qb)={vdd}
.ic v(xdut.xcol14.xcell9_q)={vdd} v(xdut.xcol14.xcell9_qb)=0
.ic v(xdut.xcol14.xcell10_q)=0 v(xdut.xcol14.xcell10_qb)={vdd}
.ic v(xdut.xcol14.xcell11_q)={vdd} v(xdut.xcol14.xcell11_qb)=0
.ic v(xdut.xcol14.xcell12_q)=0 v(xdut.xcol14.xcell12_qb)={vdd}
.ic v(xdut.xcol14.xcell13_q)={vdd} v(xdut.xcol14.xcell13_qb)=0
.ic v(xdut.xcol14.xcell14_q)=0 v(xdut.xcol14.xcell14_qb)={vdd}
.ic v(xdut.xcol14.xcell15_q)={vdd} v(xdut.xcol14.xcell15_qb)=0
.ic v(xdut.xcol14.xsa_ql)=0 v(xdut.xcol14.xsa_qb)={vdd}
.ic v(xdut.xcol15.xcell0_q)={vdd} v(xdut.xcol15.xcell0_qb)=0
.ic v(xdut.xcol15.xcell1_q)=0 v(xdut.xcol15.xcell1_qb)={vdd}
.ic v(xdut.xcol15.xcell2_q)={vdd} v(xdut.xcol15.xcell2_qb)=0
.ic v(xdut.xcol15.xcell3_q)=0 v(xdut.xcol15.xcell3_qb)={vdd}
.ic v(xdut.xcol15.xcell4_q)={vdd} v(xdut.xcol15.xcell4_qb)=0
.ic v(xdut.xcol15.xcell5_q)=0 v(xdut.xcol15.xcell5_qb)={vdd}
.ic v(xdut.xcol15.xcell6_q)={vdd} v(xdut.xcol15.xcell6_qb)=0
.ic v(xdut.xcol15.xcell7_q)=0 v(xdut.xcol15.xcell7_qb)={vdd}
.ic v(xdut.xcol15.xcell8_q)={vdd} v(xdut.xcol15.xcell8_qb)=0
.ic v(xdut.xcol15.xcell9_q)=0 v(xdut.xcol15.xcell9_qb)={vdd}
.ic v(xdut.xcol15.xcell10_q)={vdd} v(xdut.xcol15.xcell10_qb)=0
.ic v(xdut.xcol15.xcell11_q)=0 v(xdut.xcol15.xcell11_qb)={vdd}
.ic v(xdut.xcol15.xcell12_q)={vdd} v(xdut.xcol15.xcell12_qb)=0
.ic v(xdut.xcol15.xcell13_q)=0 v(xdut.xcol15.xcell13_qb)={vdd}
.ic v(xdut.xcol15.xcell14_q)={vdd} v(xdut.xcol15.xcell14_qb)=0
.ic v(xdut.xcol15.xcell15_q)=0 v(xdut.xcol15.xcell15_qb)={vdd}
.ic v(xdut.xcol15.xsa_ql)=0 v(xdut.xcol15.xsa_qb)={vdd}
* replica bitline precharged, so no sense enable fires at the start
.ic v(xdut.xsg.rbl)={vdd}

* time-step guide, not connected to the circuit
VGUIDE guide 0 pwl(
+ 0 0 5.000n 1m 5.025n 0m 5.050n 1m 5.075n 0m 5.100n 1m 5.125n 0m 5.150n 1m
+ 5.175n 0m 5.200n 1m 5.225n 0m 5.250n 1m 5.275n 0m 5.300n 1m 5.325n 0m 5.350n 1m
+ 5.375n 0m 5.400n 1m 5.425n 0m 5.450n 1m 5.475n 0m 5.500n 1m 5.525n 0m 5.550n 1m
+ 5.575n 0m 5.600n 1m 5.625n 0m 5.650n 1m 5.675n 0m 5.700n 1m 5.725n 0m 5.750n 1m
+ 5.775n 0m 5.800n 1m 5.825n 0m 5.850n 1m 5.875n 0m 5.900n 1m 5.925n 0m 5.950n 1m
+ 5.975n 0m 6.000n 1m 6.025n 0m 6.050n 1m 6.075n 0m 6.100n 1m 6.125n 0m 6.150n 1m
+ 6.175n 0m 6.200n 1m 6.225n 0m 6.250n 1m 6.275n 0m 6.300n 1m 6.325n 0m 6.350n 1m
+ 6.375n 0m 6.400n 1m 6.425n 0m 6.450n 1m 6.475n 0m 130.200n 1m 130.225n 0m 130.250n 1m
+ 130.275n 0m 130.300n 1m 130.325n 0m 130.350n 1m 130.375n 0m 130.400n 1m 130.425n 0m 130.450n 1m
+ 130.475n 0m 130.500n 1m 130.525n 0m 130.550n 1m 130.575n 0m 130.600n 1m 130.625n 0m 130.650n 1m
+ 130.675n 0m 130.700n 1m 130.725n 0m 130.750n 1m 130.775n 0m 130.800n 1m 130.825n 0m 130.850n 1m
+ 130.875n 0m 130.900n 1m 130.925n 0m 130.950n 1m 130.975n 0m 131.000n 1m 131.025n 0m 131.050n 1m
+ 131.075n 0m 131.100n 1m 131.125n 0m 131.150n 1m 131.175n 0m 131.200n 1m 131.225n 0m 131.250n 1m
+ 131.275n 0m 131.300n 1m 131.325n 0m 131.350n 1m 131.375n 0m 131.400n 1m 131.425n 0m 131.450n 1m
+ 131.475n 0m 131.500n 1m 131.525n 0m 131.550n 1m 131.575n 0m 131.600n 1m 131.625n 0m 131.650n 1m
+ 131.675n 0m 131.700n 1m 131.725n 0m 131.750n 1m 131.775n 0m 131.800n 1m 131.825n 0m 131.850n 1m
+ 131.875n 0m 131.900n 1m 131.925n 0m 131.950n 1m 131.975n 0m 132.000n 1m 132.025n 0m 132.050n 1m
+ 132.075n 0m 132.100n 1m 132.125n 0m 132.150n 1m 132.175n 0m 132.200n 1m 132.225n 0m 132.250n 1m
+ 132.275n 0m 132.300n 1m 132.325n 0m 132.350n 1m 132.375n 0m 132.400n 1m 132.425n 0m 132.450n 1m
+ 132.475n 0m 132.500n 1m 132.525n 0m 132.550n 1m 132.575n 0m 132.600n 1m 132.625n 0m 132.650n 1m
+ 132.675n 0m 132.700n 1m 132.725n 0m 132.750n 1m 132.775n 0m 132.800n 1m 132.825n 0m 132.850n 1m
+ 132.875n 0m 132.900n 1m 132.925n 0m 132.950n 1m 132.975n 0m 133.000n 1m 133.025n 0m 133.050n 1m
+ 133.075n 0m 133.100n 1m 133.125n 0m 133.150n 1m 133.175n 0m 133.200n 1m 133.225n 0m 133.250n 1m
+ 133.275n 0m 133.300n 1m 133.325n 0m 133.350n 1m 133.375n 0m 170.200n 1m 170.225n 0m 170.250n 1m
+ 170.275n 0m 170.300n 1m 170.325n 0m 170.350n 1m 170.375n 0m 170.400n 1m 170.425n 0m 170.450n 1m
+ 170.475n 0m 170.500n 1m 170.525n 0m 170.550n 1m 170.575n 0m 170.600n 1m 170.625n 0m 170.650n 1m
+ 170.675n 0m 170.700n 1m 170.725n 0m 170.750n 1m 170.775n 0m 170.800n 1m 170.825n 0m 170.850n 1m
+ 170.875n 0m 170.900n 1m 170.925n 0m 170.950n 1m 170.975n 0m 171.000n 1m 171.025n 0m 171.050n 1m
+ 171.075n 0m 171.100n 1m 171.125n 0m 171.150n 1m 171.175n 0m 171.200n 1m 171.225n 0m 171.250n 1m
+ 171.275n 0m 171.300n 1m 171.325n 0m 171.350n 1m 171.375n 0m 171.400n 1m 171.425n 0m 171.450n 1m
+ 171.475n 0m 171.500n 1m 171.525n 0m 171.550n 1m 171.575n 0m 171.600n 1m 171.625n 0m 171.650n 1m
+ 171.675n 0m 171.700n 1m 171.725n 0m 171.750n 1m 171.775n 0m 171.800n 1m 171.825n 0m 171.850n 1m
+ 171.875n 0m 171.900n 1m 171.925n 0m 171.950n 1m 171.975n 0m 172.000n 1m 172.025n 0m 172.050n 1m
+ 172.075n 0m 172.100n 1m 172.125n 0m 172.150n 1m 172.175n 0m 172.200n 1m 172.225n 0m 172.250n 1m
+ 172.275n 0m 172.300n 1m 172.325n 0m 172.350n 1m 172.375n 0m 172.400n 1m 172.425n 0m 172.450n 1m
+ 172.475n 0m 172.500n 1m 172.525n 0m 172.550n 1m 172.575n 0m 172.600n 1m 172.625n 0m 172.650n 1m
+ 172.675n 0m 172.700n 1m 172.725n 0m 172.750n 1m 172.775n 0m 172.800n 1m 172.825n 0m 172.850n 1m
+ 172.875n 0m 172.900n 1m 172.925n 0m 172.950n 1m 172.975n 0m 173.000n 1m 173.025n 0m 173.050n 1m
+ 173.075n 0m 173.100n 1m 173.125n 0m 173.150n 1m 173.175n 0m 173.200n 1m 173.225n 0m 173.250n 1m
+ 173.275n 0m 173.300n 1m 173.325n 0m 173.350n 1m 173.375n 0m 210.200n 1m 210.225n 0m 210.250n 1m
+ 210.275n 0m 210.300n 1m 210.325n 0m 210.350n 1m 210.375n 0m 210.400n 1m 210.425n 0m 210.450n 1m
+ 210.475n 0m 210.500n 1m 210.525n 0m 210.550n 1m 210.575n 0m 210.600n 1m 210.625n 0m 210.650n 1m
+ 210.675n 0m 210.700n 1m 210.725n 0m 210.750n 1m 210.775n 0m 210.800n 1m 210.825n 0m 210.850n 1m
+ 210.875n 0m 210.900n 1m 210.925n 0m 210.950n 1m 210.975n 0m 211.000n 1m 211.025n 0m 211.050n 1m
+ 211.075n 0m 211.100n 1m 211.125n 0m 211.150n 1m 211.175n 0m 211.200n 1m 211.225n 0m 211.250n 1m
+ 211.275n 0m 211.300n 1m 211.325n 0m 211.350n 1m 211.375n 0m 211.400n 1m 211.425n 0m 211.450n 1m
+ 211.475n 0m 211.500n 1m 211.525n 0m 211.550n 1m 211.575n 0m 211.600n 1m 211.625n 0m 211.650n 1m
+ 211.675n 0m 211.700n 1m 211.725n 0m 211.750n 1m 211.775n 0m 211.800n 1m 211.825n 0m 211.850n 1m
+ 211.875n 0m 211.900n 1m 211.925n 0m 211.950n 1m 211.975n 0m 212.000n 1m 212.025n 0m 212.050n 1m
+ 212.075n 0m 212.100n 1m 212.125n 0m 212.150n 1m 212.175n 0m 212.200n 1m 212.225n 0m 212.250n 1m
+ 212.275n 0m 212.300n 1m 212.325n 0m 212.350n 1m 212.375n 0m 212.400n 1m 212.425n 0m 212.450n 1m
+ 212.475n 0m 212.500n 1m 212.525n 0m 212.550n 1m 212.575n 0m 212.600n 1m 212.625n 0m 212.650n 1m
+ 212.675n 0m 212.700n 1m 212.725n 0m 212.750n 1m 212.775n 0m 212.800n 1m 212.825n 0m 212.850n 1m
+ 212.875n 0m 212.900n 1m 212.925n 0m 212.950n 1m 212.975n 0m 213.000n 1m 213.025n 0m 213.050n 1m
+ 213.075n 0m 213.100n 1m 213.125n 0m 213.150n 1m 213.175n 0m 213.200n 1m 213.225n 0m 213.250n 1m
+ 213.275n 0m 213.300n 1m 213.325n 0m 213.350n 1m 213.375n 0m
+ )
RGUIDE guide 0 1meg

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vdd) v(xdut.wl0) v(xdut.wen) v(xdut.pre_n)
.option method=gear reltol=1e-3 vntol=1e-4 abstol=1e-9
.tran 0.2n 214.5n 0 1.0n uic

.control
run
meas tran vddnow find v(vdd) at=2n
let half = 0.5*vddnow
let bits_correct = 0
meas tran qs0 find v(q0) at=134.000n
if qs0 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs1 find v(q1) at=134.000n
if qs1 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs2 find v(q2) at=134.000n
if qs2 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs3 find v(q3) at=134.000n
if qs3 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs4 find v(q4) at=134.000n
if qs4 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs5 find v(q5) at=134.000n
if qs5 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs6 find v(q6) at=134.000n
if qs6 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs7 find v(q7) at=134.000n
if qs7 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs8 find v(q8) at=134.000n
if qs8 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs9 find v(q9) at=134.000n
if qs9 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs10 find v(q10) at=134.000n
if qs10 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs11 find v(q11) at=134.000n
if qs11 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs12 find v(q12) at=134.000n
if qs12 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs13 find v(q13) at=134.000n
if qs13 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs14 find v(q14) at=134.000n
if qs14 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs15 find v(q15) at=134.000n
if qs15 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs16 find v(q0) at=174.000n
if qs16 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs17 find v(q1) at=174.000n
if qs17 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs18 find v(q2) at=174.000n
if qs18 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs19 find v(q3) at=174.000n
if qs19 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs20 find v(q4) at=174.000n
if qs20 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs21 find v(q5) at=174.000n
if qs21 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs22 find v(q6) at=174.000n
if qs22 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs23 find v(q7) at=174.000n
if qs23 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs24 find v(q8) at=174.000n
if qs24 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs25 find v(q9) at=174.000n
if qs25 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs26 find v(q10) at=174.000n
if qs26 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs27 find v(q11) at=174.000n
if qs27 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs28 find v(q12) at=174.000n
if qs28 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs29 find v(q13) at=174.000n
if qs29 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs30 find v(q14) at=174.000n
if qs30 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs31 find v(q15) at=174.000n
if qs31 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
print bits_correct
let rewrite_bits_correct = 0
meas tran qw0 find v(q0) at=214.000n
if qw0 > 0.8*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw1 find v(q1) at=214.000n
if qw1 > 0.8*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw2 find v(q2) at=214.000n
if qw2 < 0.2*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw3 find v(q3) at=214.000n
if qw3 < 0.2*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw4 find v(q4) at=214.000n
if qw4 < 0.2*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw5 find v(q5) at=214.000n
if qw5 < 0.2*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw6 find v(q6) at=214.000n
if qw6 > 0.8*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw7 find v(q7) at=214.000n
if qw7 > 0.8*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw8 find v(q8) at=214.000n
if qw8 > 0.8*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw9 find v(q9) at=214.000n
if qw9 < 0.2*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw10 find v(q10) at=214.000n
if qw10 > 0.8*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw11 find v(q11) at=214.000n
if qw11 < 0.2*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw12 find v(q12) at=214.000n
if qw12 < 0.2*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw13 find v(q13) at=214.000n
if qw13 > 0.8*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw14 find v(q14) at=214.000n
if qw14 < 0.2*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw15 find v(q15) at=214.000n
if qw15 > 0.8*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
print rewrite_bits_correct
let q_kept_bits = 0
meas tran qh0 find v(q0) at=169.000n
if qh0 > 0.8*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh1 find v(q1) at=169.000n
if qh1 > 0.8*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh2 find v(q2) at=169.000n
if qh2 < 0.2*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh3 find v(q3) at=169.000n
if qh3 < 0.2*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh4 find v(q4) at=169.000n
if qh4 < 0.2*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh5 find v(q5) at=169.000n
if qh5 < 0.2*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh6 find v(q6) at=169.000n
if qh6 > 0.8*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh7 find v(q7) at=169.000n
if qh7 > 0.8*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh8 find v(q8) at=169.000n
if qh8 > 0.8*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh9 find v(q9) at=169.000n
if qh9 < 0.2*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh10 find v(q10) at=169.000n
if qh10 > 0.8*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh11 find v(q11) at=169.000n
if qh11 < 0.2*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh12 find v(q12) at=169.000n
if qh12 < 0.2*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh13 find v(q13) at=169.000n
if qh13 > 0.8*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh14 find v(q14) at=169.000n
if qh14 < 0.2*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh15 find v(q15) at=169.000n
if qh15 > 0.8*vddnow
  let q_kept_bits = q_kept_bits + 1
end
print q_kept_bits
meas tran twl_off when v(xdut.wl0)=$&half fall=1 from=13.000n
meas tran twen_off when v(xdut.wen)=$&half fall=1 from=13.000n
meas tran tpre_on when v(xdut.pre_n)=$&half fall=1 from=13.000n
let precharge_gap_ps = (tpre_on - twl_off)*1e12
if twen_off > twl_off
  let precharge_gap_ps = (tpre_on - twen_off)*1e12
end
print precharge_gap_ps
.endc
.end
