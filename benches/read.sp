read bench (written by benches/make_decks.py)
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
VCLK clk_src 0 pulse(0 {vdd} 9.950n 0.1n 0.1n 9.900n 20.0n)
XBCLK clk clk_src vddio 0 sg13g2_buf_4
VRST rst_src 0 pwl(0 0 5.0n 0 5.1n {vdd})
XBRST rst_n rst_src vddio 0 sg13g2_buf_1

* control, address and data through kit buffers
VEN en_src 0 pwl(0 0 1.000n {0} 1.100n {vdd})
XBEN en en_src vddio 0 sg13g2_buf_1
VWE we_src 0 pwl(0 0)
XBWE we we_src vddio 0 sg13g2_buf_1
VA0 a0_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 40.000n {vdd} 40.100n {0})
XBA0 a0 a0_src vddio 0 sg13g2_buf_1
VA1 a1_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 40.000n {vdd} 40.100n {0})
XBA1 a1 a1_src vddio 0 sg13g2_buf_1
VA2 a2_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 40.000n {vdd} 40.100n {0})
XBA2 a2 a2_src vddio 0 sg13g2_buf_1
VA3 a3_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 40.000n {vdd} 40.100n {0})
XBA3 a3 a3_src vddio 0 sg13g2_buf_1
VD0 d0_src 0 pwl(0 0 40.000n {0} 40.100n {vdd})
XBD0 d0 d0_src vddio 0 sg13g2_buf_1
VD1 d1_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 40.000n {vdd} 40.100n {0})
XBD1 d1 d1_src vddio 0 sg13g2_buf_1
VD2 d2_src 0 pwl(0 0 40.000n {0} 40.100n {vdd})
XBD2 d2 d2_src vddio 0 sg13g2_buf_1
VD3 d3_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 40.000n {vdd} 40.100n {0})
XBD3 d3 d3_src vddio 0 sg13g2_buf_1
VD4 d4_src 0 pwl(0 0 40.000n {0} 40.100n {vdd})
XBD4 d4 d4_src vddio 0 sg13g2_buf_1
VD5 d5_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 40.000n {vdd} 40.100n {0})
XBD5 d5 d5_src vddio 0 sg13g2_buf_1
VD6 d6_src 0 pwl(0 0 40.000n {0} 40.100n {vdd})
XBD6 d6 d6_src vddio 0 sg13g2_buf_1
VD7 d7_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 40.000n {vdd} 40.100n {0})
XBD7 d7 d7_src vddio 0 sg13g2_buf_1
VD8 d8_src 0 pwl(0 0 40.000n {0} 40.100n {vdd})
XBD8 d8 d8_src vddio 0 sg13g2_buf_1
VD9 d9_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 40.000n {vdd} 40.100n {0})
XBD9 d9 d9_src vddio 0 sg13g2_buf_1
VD10 d10_src 0 pwl(0 0 40.000n {0} 40.100n {vdd})
XBD10 d10 d10_src vddio 0 sg13g2_buf_1
VD11 d11_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 40.000n {vdd} 40.100n {0})
XBD11 d11 d11_src vddio 0 sg13g2_buf_1
VD12 d12_src 0 pwl(0 0 40.000n {0} 40.100n {vdd})
XBD12 d12 d12_src vddio 0 sg13g2_buf_1
VD13 d13_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 40.000n {vdd} 40.100n {0})
XBD13 d13 d13_src vddio 0 sg13g2_buf_1
VD14 d14_src 0 pwl(0 0 40.000n {0} 40.100n {vdd})
XBD14 d14 d14_src vddio 0 sg13g2_buf_1
VD15 d15_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 40.000n {vdd} 40.100n {0})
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

* storage nodes start as a checkerboard, Q latches at 0xaaaa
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
.ic v(xdut.xcol1.xsa_ql)={vdd} v(xdut.xcol1.xsa_qb)=0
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
.ic v(xdut.xcol3.xsa_ql)={vdd} v(xdut.xcol3.xsa_qb)=0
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
.ic v(xdut.xcol5.xsa_ql)={vdd} v(xdut.xcol5.xsa_qb)=0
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
.ic v(xdut.xcol7.xsa_ql)={vdd} v(xdut.xcol7.xsa_qb)=0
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
.ic v(xdut.xcol9.xsa_ql)={vdd} v(xdut.xcol9.xsa_qb)=0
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
.ic v(xdut.xcol11.xsa_ql)={vdd} v(xdut.xcol11.xsa_qb)=0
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
.ic v(xdut.xcol13.xsa_ql)={vdd} v(xdut.xcol13.xsa_qb)=0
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
.ic v(xdut.xcol15.xsa_ql)={vdd} v(xdut.xcol15.xsa_qb)=0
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
+ 6.375n 0m 6.400n 1m 6.425n 0m 6.450n 1m 6.475n 0m 10.200n 1m 10.225n 0m 10.250n 1m
+ 10.275n 0m 10.300n 1m 10.325n 0m 10.350n 1m 10.375n 0m 10.400n 1m 10.425n 0m 10.450n 1m
+ 10.475n 0m 10.500n 1m 10.525n 0m 10.550n 1m 10.575n 0m 10.600n 1m 10.625n 0m 10.650n 1m
+ 10.675n 0m 10.700n 1m 10.725n 0m 10.750n 1m 10.775n 0m 10.800n 1m 10.825n 0m 10.850n 1m
+ 10.875n 0m 10.900n 1m 10.925n 0m 10.950n 1m 10.975n 0m 11.000n 1m 11.025n 0m 11.050n 1m
+ 11.075n 0m 11.100n 1m 11.125n 0m 11.150n 1m 11.175n 0m 11.200n 1m 11.225n 0m 11.250n 1m
+ 11.275n 0m 11.300n 1m 11.325n 0m 11.350n 1m 11.375n 0m 11.400n 1m 11.425n 0m 11.450n 1m
+ 11.475n 0m 11.500n 1m 11.525n 0m 11.550n 1m 11.575n 0m 11.600n 1m 11.625n 0m 11.650n 1m
+ 11.675n 0m 11.700n 1m 11.725n 0m 11.750n 1m 11.775n 0m 11.800n 1m 11.825n 0m 11.850n 1m
+ 11.875n 0m 11.900n 1m 11.925n 0m 11.950n 1m 11.975n 0m 12.000n 1m 12.025n 0m 12.050n 1m
+ 12.075n 0m 12.100n 1m 12.125n 0m 12.150n 1m 12.175n 0m 12.200n 1m 12.225n 0m 12.250n 1m
+ 12.275n 0m 12.300n 1m 12.325n 0m 12.350n 1m 12.375n 0m 12.400n 1m 12.425n 0m 12.450n 1m
+ 12.475n 0m 12.500n 1m 12.525n 0m 12.550n 1m 12.575n 0m 12.600n 1m 12.625n 0m 12.650n 1m
+ 12.675n 0m 12.700n 1m 12.725n 0m 12.750n 1m 12.775n 0m 12.800n 1m 12.825n 0m 12.850n 1m
+ 12.875n 0m 12.900n 1m 12.925n 0m 12.950n 1m 12.975n 0m 13.000n 1m 13.025n 0m 13.050n 1m
+ 13.075n 0m 13.100n 1m 13.125n 0m 13.150n 1m 13.175n 0m 13.200n 1m 13.225n 0m 13.250n 1m
+ 13.275n 0m 13.300n 1m 13.325n 0m 13.350n 1m 13.375n 0m 30.200n 1m 30.225n 0m 30.250n 1m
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
+ 33.275n 0m 33.300n 1m 33.325n 0m 33.350n 1m 33.375n 0m 33.400n 1m 50.200n 0m 50.225n 1m
+ 50.250n 0m 50.275n 1m 50.300n 0m 50.325n 1m 50.350n 0m 50.375n 1m 50.400n 0m 50.425n 1m
+ 50.450n 0m 50.475n 1m 50.500n 0m 50.525n 1m 50.550n 0m 50.575n 1m 50.600n 0m 50.625n 1m
+ 50.650n 0m 50.675n 1m 50.700n 0m 50.725n 1m 50.750n 0m 50.775n 1m 50.800n 0m 50.825n 1m
+ 50.850n 0m 50.875n 1m 50.900n 0m 50.925n 1m 50.950n 0m 50.975n 1m 51.000n 0m 51.025n 1m
+ 51.050n 0m 51.075n 1m 51.100n 0m 51.125n 1m 51.150n 0m 51.175n 1m 51.200n 0m 51.225n 1m
+ 51.250n 0m 51.275n 1m 51.300n 0m 51.325n 1m 51.350n 0m 51.375n 1m 51.400n 0m 51.425n 1m
+ 51.450n 0m 51.475n 1m 51.500n 0m 51.525n 1m 51.550n 0m 51.575n 1m 51.600n 0m 51.625n 1m
+ 51.650n 0m 51.675n 1m 51.700n 0m 51.725n 1m 51.750n 0m 51.775n 1m 51.800n 0m 51.825n 1m
+ 51.850n 0m 51.875n 1m 51.900n 0m 51.925n 1m 51.950n 0m 51.975n 1m 52.000n 0m 52.025n 1m
+ 52.050n 0m 52.075n 1m 52.100n 0m 52.125n 1m 52.150n 0m 52.175n 1m 52.200n 0m 52.225n 1m
+ 52.250n 0m 52.275n 1m 52.300n 0m 52.325n 1m 52.350n 0m 52.375n 1m 52.400n 0m 52.425n 1m
+ 52.450n 0m 52.475n 1m 52.500n 0m 52.525n 1m 52.550n 0m 52.575n 1m 52.600n 0m 52.625n 1m
+ 52.650n 0m 52.675n 1m 52.700n 0m 52.725n 1m 52.750n 0m 52.775n 1m 52.800n 0m 52.825n 1m
+ 52.850n 0m 52.875n 1m 52.900n 0m 52.925n 1m 52.950n 0m 52.975n 1m 53.000n 0m 53.025n 1m
+ 53.050n 0m 53.075n 1m 53.100n 0m 53.125n 1m 53.150n 0m 53.175n 1m 53.200n 0m 53.225n 1m
+ 53.250n 0m 53.275n 1m 53.300n 0m 53.325n 1m 53.350n 0m 53.375n 1m 53.400n 0m
+ )
RGUIDE guide 0 1meg

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vdd) v(clk) vdd#branch v(xdut.sae) v(xdut.sae_wl) v(xdut.wl0) v(xdut.wl15) v(xdut.bl15) v(xdut.blb15)
.option method=gear reltol=1e-3 vntol=1e-4 abstol=1e-9
.tran 0.2n 71.0n 0 1.0n uic

.control
run
meas tran vddnow find v(vdd) at=2n
let half = 0.5*vddnow
let read_bits_correct = 0
meas tran qs0 find v(q0) at=14.000n
if qs0 > 0.8*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs1 find v(q1) at=14.000n
if qs1 < 0.2*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs2 find v(q2) at=14.000n
if qs2 > 0.8*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs3 find v(q3) at=14.000n
if qs3 < 0.2*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs4 find v(q4) at=14.000n
if qs4 > 0.8*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs5 find v(q5) at=14.000n
if qs5 < 0.2*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs6 find v(q6) at=14.000n
if qs6 > 0.8*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs7 find v(q7) at=14.000n
if qs7 < 0.2*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs8 find v(q8) at=14.000n
if qs8 > 0.8*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs9 find v(q9) at=14.000n
if qs9 < 0.2*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs10 find v(q10) at=14.000n
if qs10 > 0.8*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs11 find v(q11) at=14.000n
if qs11 < 0.2*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs12 find v(q12) at=14.000n
if qs12 > 0.8*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs13 find v(q13) at=14.000n
if qs13 < 0.2*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs14 find v(q14) at=14.000n
if qs14 > 0.8*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs15 find v(q15) at=14.000n
if qs15 < 0.2*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs16 find v(q0) at=34.000n
if qs16 > 0.8*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs17 find v(q1) at=34.000n
if qs17 < 0.2*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs18 find v(q2) at=34.000n
if qs18 > 0.8*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs19 find v(q3) at=34.000n
if qs19 < 0.2*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs20 find v(q4) at=34.000n
if qs20 > 0.8*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs21 find v(q5) at=34.000n
if qs21 < 0.2*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs22 find v(q6) at=34.000n
if qs22 > 0.8*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs23 find v(q7) at=34.000n
if qs23 < 0.2*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs24 find v(q8) at=34.000n
if qs24 > 0.8*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs25 find v(q9) at=34.000n
if qs25 < 0.2*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs26 find v(q10) at=34.000n
if qs26 > 0.8*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs27 find v(q11) at=34.000n
if qs27 < 0.2*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs28 find v(q12) at=34.000n
if qs28 > 0.8*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs29 find v(q13) at=34.000n
if qs29 < 0.2*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs30 find v(q14) at=34.000n
if qs30 > 0.8*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs31 find v(q15) at=34.000n
if qs31 < 0.2*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs32 find v(q0) at=54.000n
if qs32 < 0.2*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs33 find v(q1) at=54.000n
if qs33 > 0.8*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs34 find v(q2) at=54.000n
if qs34 < 0.2*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs35 find v(q3) at=54.000n
if qs35 > 0.8*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs36 find v(q4) at=54.000n
if qs36 < 0.2*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs37 find v(q5) at=54.000n
if qs37 > 0.8*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs38 find v(q6) at=54.000n
if qs38 < 0.2*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs39 find v(q7) at=54.000n
if qs39 > 0.8*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs40 find v(q8) at=54.000n
if qs40 < 0.2*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs41 find v(q9) at=54.000n
if qs41 > 0.8*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs42 find v(q10) at=54.000n
if qs42 < 0.2*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs43 find v(q11) at=54.000n
if qs43 > 0.8*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs44 find v(q12) at=54.000n
if qs44 < 0.2*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs45 find v(q13) at=54.000n
if qs45 > 0.8*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs46 find v(q14) at=54.000n
if qs46 < 0.2*vddnow
  let read_bits_correct = read_bits_correct + 1
end
meas tran qs47 find v(q15) at=54.000n
if qs47 > 0.8*vddnow
  let read_bits_correct = read_bits_correct + 1
end
print read_bits_correct
meas tran tclk when v(clk)=$&half rise=1 from=9.000n
let access_s = 0
meas tran tq0 when v(q0)=$&half cross=1 from=10.000n to=20.000n
if tq0 - tclk > access_s
  let access_s = tq0 - tclk
end
meas tran tq1 when v(q1)=$&half cross=1 from=10.000n to=20.000n
if tq1 - tclk > access_s
  let access_s = tq1 - tclk
end
meas tran tq2 when v(q2)=$&half cross=1 from=10.000n to=20.000n
if tq2 - tclk > access_s
  let access_s = tq2 - tclk
end
meas tran tq3 when v(q3)=$&half cross=1 from=10.000n to=20.000n
if tq3 - tclk > access_s
  let access_s = tq3 - tclk
end
meas tran tq4 when v(q4)=$&half cross=1 from=10.000n to=20.000n
if tq4 - tclk > access_s
  let access_s = tq4 - tclk
end
meas tran tq5 when v(q5)=$&half cross=1 from=10.000n to=20.000n
if tq5 - tclk > access_s
  let access_s = tq5 - tclk
end
meas tran tq6 when v(q6)=$&half cross=1 from=10.000n to=20.000n
if tq6 - tclk > access_s
  let access_s = tq6 - tclk
end
meas tran tq7 when v(q7)=$&half cross=1 from=10.000n to=20.000n
if tq7 - tclk > access_s
  let access_s = tq7 - tclk
end
meas tran tq8 when v(q8)=$&half cross=1 from=10.000n to=20.000n
if tq8 - tclk > access_s
  let access_s = tq8 - tclk
end
meas tran tq9 when v(q9)=$&half cross=1 from=10.000n to=20.000n
if tq9 - tclk > access_s
  let access_s = tq9 - tclk
end
meas tran tq10 when v(q10)=$&half cross=1 from=10.000n to=20.000n
if tq10 - tclk > access_s
  let access_s = tq10 - tclk
end
meas tran tq11 when v(q11)=$&half cross=1 from=10.000n to=20.000n
if tq11 - tclk > access_s
  let access_s = tq11 - tclk
end
meas tran tq12 when v(q12)=$&half cross=1 from=10.000n to=20.000n
if tq12 - tclk > access_s
  let access_s = tq12 - tclk
end
meas tran tq13 when v(q13)=$&half cross=1 from=10.000n to=20.000n
if tq13 - tclk > access_s
  let access_s = tq13 - tclk
end
meas tran tq14 when v(q14)=$&half cross=1 from=10.000n to=20.000n
if tq14 - tclk > access_s
  let access_s = tq14 - tclk
end
meas tran tq15 when v(q15)=$&half cross=1 from=10.000n to=20.000n
if tq15 - tclk > access_s
  let access_s = tq15 - tclk
end
let access_ns = access_s*1e9
print access_ns
meas tran tsae when v(xdut.sae_wl)=$&half rise=1 from=10.000n
meas tran twl_rise when v(xdut.wl15)=$&half rise=1 from=10.000n
meas tran twl_fall when v(xdut.wl15)=$&half fall=1 from=10.000n
let sae_to_wl_ps = (twl_fall - tsae)*1e12
let wl_to_sae_ps = (tsae - twl_rise)*1e12
print sae_to_wl_ps wl_to_sae_ps
meas tran bl_min min v(xdut.bl15) from=10.000n to=20.000n
meas tran blb_min min v(xdut.blb15) from=10.000n to=20.000n
let min_bitline_v = bl_min
if blb_min < bl_min
  let min_bitline_v = blb_min
end
print min_bitline_v
let sae_cm_v = 0
let bl_at_sae_v = 0
let blb_at_sae_v = 0
meas tran tsense0 when v(xdut.sae)=$&half rise=1 from=10.000n
meas tran blsense0 find v(xdut.bl15) at=$&tsense0
meas tran blbsense0 find v(xdut.blb15) at=$&tsense0
let common_mode = (blsense0 + blbsense0)/2
if common_mode > sae_cm_v
  let sae_cm_v = common_mode
  let bl_at_sae_v = blsense0
  let blb_at_sae_v = blbsense0
end
meas tran tsense1 when v(xdut.sae)=$&half rise=1 from=30.000n
meas tran blsense1 find v(xdut.bl15) at=$&tsense1
meas tran blbsense1 find v(xdut.blb15) at=$&tsense1
let common_mode = (blsense1 + blbsense1)/2
if common_mode > sae_cm_v
  let sae_cm_v = common_mode
  let bl_at_sae_v = blsense1
  let blb_at_sae_v = blbsense1
end
meas tran tsense2 when v(xdut.sae)=$&half rise=1 from=50.000n
meas tran blsense2 find v(xdut.bl15) at=$&tsense2
meas tran blbsense2 find v(xdut.blb15) at=$&tsense2
let common_mode = (blsense2 + blbsense2)/2
if common_mode > sae_cm_v
  let sae_cm_v = common_mode
  let bl_at_sae_v = blsense2
  let blb_at_sae_v = blbsense2
end
print sae_cm_v bl_at_sae_v blb_at_sae_v
meas tran charge integ i(VDD) from=10.000n to=30.000n
let energy_pj = -charge*vddnow*1e12
print energy_pj
meas tran peak0 max v(xdut.wl0) from=10.000n to=30.000n
meas tran peak15 max v(xdut.wl15) from=50.000n to=70.000n
let wl_glitch_v = peak0
if peak15 > peak0
  let wl_glitch_v = peak15
end
print wl_glitch_v
let q_glitches = 0
meas tran qx0 min v(q0) from=30.000n to=50.000n
if qx0 < 0.5*vddnow
  let q_glitches = q_glitches + 1
end
meas tran qx1 max v(q1) from=30.000n to=50.000n
if qx1 > 0.5*vddnow
  let q_glitches = q_glitches + 1
end
meas tran qx2 min v(q2) from=30.000n to=50.000n
if qx2 < 0.5*vddnow
  let q_glitches = q_glitches + 1
end
meas tran qx3 max v(q3) from=30.000n to=50.000n
if qx3 > 0.5*vddnow
  let q_glitches = q_glitches + 1
end
meas tran qx4 min v(q4) from=30.000n to=50.000n
if qx4 < 0.5*vddnow
  let q_glitches = q_glitches + 1
end
meas tran qx5 max v(q5) from=30.000n to=50.000n
if qx5 > 0.5*vddnow
  let q_glitches = q_glitches + 1
end
meas tran qx6 min v(q6) from=30.000n to=50.000n
if qx6 < 0.5*vddnow
  let q_glitches = q_glitches + 1
end
meas tran qx7 max v(q7) from=30.000n to=50.000n
if qx7 > 0.5*vddnow
  let q_glitches = q_glitches + 1
end
meas tran qx8 min v(q8) from=30.000n to=50.000n
if qx8 < 0.5*vddnow
  let q_glitches = q_glitches + 1
end
meas tran qx9 max v(q9) from=30.000n to=50.000n
if qx9 > 0.5*vddnow
  let q_glitches = q_glitches + 1
end
meas tran qx10 min v(q10) from=30.000n to=50.000n
if qx10 < 0.5*vddnow
  let q_glitches = q_glitches + 1
end
meas tran qx11 max v(q11) from=30.000n to=50.000n
if qx11 > 0.5*vddnow
  let q_glitches = q_glitches + 1
end
meas tran qx12 min v(q12) from=30.000n to=50.000n
if qx12 < 0.5*vddnow
  let q_glitches = q_glitches + 1
end
meas tran qx13 max v(q13) from=30.000n to=50.000n
if qx13 > 0.5*vddnow
  let q_glitches = q_glitches + 1
end
meas tran qx14 min v(q14) from=30.000n to=50.000n
if qx14 < 0.5*vddnow
  let q_glitches = q_glitches + 1
end
meas tran qx15 max v(q15) from=30.000n to=50.000n
if qx15 > 0.5*vddnow
  let q_glitches = q_glitches + 1
end
print q_glitches
write read.raw v(xdut.bl15) v(xdut.blb15) v(xdut.sae)
.endc
.end
