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
VWE we_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 40.000n {vdd} 40.100n {0} 60.000n {0} 60.100n {vdd} 80.000n {vdd} 80.100n {0} 100.000n {0} 100.100n {vdd} 120.000n {vdd} 120.100n {0})
XBWE we we_src vddio 0 sg13g2_buf_1
VA0 a0_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 40.000n {vdd} 40.100n {0} 60.000n {0} 60.100n {vdd})
XBA0 a0 a0_src vddio 0 sg13g2_buf_1
VA1 a1_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 40.000n {vdd} 40.100n {0} 80.000n {0} 80.100n {vdd})
XBA1 a1 a1_src vddio 0 sg13g2_buf_1
VA2 a2_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 40.000n {vdd} 40.100n {0} 80.000n {0} 80.100n {vdd})
XBA2 a2 a2_src vddio 0 sg13g2_buf_1
VA3 a3_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 40.000n {vdd} 40.100n {0} 80.000n {0} 80.100n {vdd})
XBA3 a3 a3_src vddio 0 sg13g2_buf_1
VD0 d0_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 80.000n {0} 80.100n {vdd} 120.000n {vdd} 120.100n {0})
XBD0 d0 d0_src vddio 0 sg13g2_buf_1
VD1 d1_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 80.000n {0} 80.100n {vdd} 120.000n {vdd} 120.100n {0})
XBD1 d1 d1_src vddio 0 sg13g2_buf_1
VD2 d2_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 80.000n {vdd} 80.100n {0} 120.000n {0} 120.100n {vdd})
XBD2 d2 d2_src vddio 0 sg13g2_buf_1
VD3 d3_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 80.000n {vdd} 80.100n {0} 120.000n {0} 120.100n {vdd})
XBD3 d3 d3_src vddio 0 sg13g2_buf_1
VD4 d4_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 80.000n {vdd} 80.100n {0} 120.000n {0} 120.100n {vdd})
XBD4 d4 d4_src vddio 0 sg13g2_buf_1
VD5 d5_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 80.000n {vdd} 80.100n {0} 120.000n {0} 120.100n {vdd})
XBD5 d5 d5_src vddio 0 sg13g2_buf_1
VD6 d6_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 80.000n {0} 80.100n {vdd} 120.000n {vdd} 120.100n {0})
XBD6 d6 d6_src vddio 0 sg13g2_buf_1
VD7 d7_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 80.000n {0} 80.100n {vdd} 120.000n {vdd} 120.100n {0})
XBD7 d7 d7_src vddio 0 sg13g2_buf_1
VD8 d8_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 80.000n {0} 80.100n {vdd} 120.000n {vdd} 120.100n {0})
XBD8 d8 d8_src vddio 0 sg13g2_buf_1
VD9 d9_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 80.000n {vdd} 80.100n {0} 120.000n {0} 120.100n {vdd})
XBD9 d9 d9_src vddio 0 sg13g2_buf_1
VD10 d10_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 80.000n {0} 80.100n {vdd} 120.000n {vdd} 120.100n {0})
XBD10 d10 d10_src vddio 0 sg13g2_buf_1
VD11 d11_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 80.000n {vdd} 80.100n {0} 120.000n {0} 120.100n {vdd})
XBD11 d11 d11_src vddio 0 sg13g2_buf_1
VD12 d12_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 80.000n {vdd} 80.100n {0} 120.000n {0} 120.100n {vdd})
XBD12 d12 d12_src vddio 0 sg13g2_buf_1
VD13 d13_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 80.000n {0} 80.100n {vdd} 120.000n {vdd} 120.100n {0})
XBD13 d13 d13_src vddio 0 sg13g2_buf_1
VD14 d14_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 80.000n {vdd} 80.100n {0} 120.000n {0} 120.100n {vdd})
XBD14 d14 d14_src vddio 0 sg13g2_buf_1
VD15 d15_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 80.000n {0} 80.100n {vdd} 120.000n {vdd} 120.100n {0})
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
+ 53.275n 0m 53.300n 1m 53.325n 0m 53.350n 1m 53.375n 0m 53.400n 1m 90.200n 0m 90.225n 1m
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
+ 93.250n 0m 93.275n 1m 93.300n 0m 93.325n 1m 93.350n 0m 93.375n 1m 130.200n 0m 130.225n 1m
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
+ 133.250n 0m 133.275n 1m 133.300n 0m 133.325n 1m 133.350n 0m 133.375n 1m
+ )
RGUIDE guide 0 1meg

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vdd) v(xdut.wl0) v(xdut.wen) v(xdut.pre_n)
.option method=gear reltol=1e-3 vntol=1e-4 abstol=1e-9
.tran 0.2n 134.5n 0 1.0n uic

.control
run
meas tran vddnow find v(vdd) at=2n
let half = 0.5*vddnow
let bits_correct = 0
meas tran qs0 find v(q0) at=54.000n
if qs0 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs1 find v(q1) at=54.000n
if qs1 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs2 find v(q2) at=54.000n
if qs2 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs3 find v(q3) at=54.000n
if qs3 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs4 find v(q4) at=54.000n
if qs4 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs5 find v(q5) at=54.000n
if qs5 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs6 find v(q6) at=54.000n
if qs6 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs7 find v(q7) at=54.000n
if qs7 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs8 find v(q8) at=54.000n
if qs8 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs9 find v(q9) at=54.000n
if qs9 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs10 find v(q10) at=54.000n
if qs10 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs11 find v(q11) at=54.000n
if qs11 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs12 find v(q12) at=54.000n
if qs12 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs13 find v(q13) at=54.000n
if qs13 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs14 find v(q14) at=54.000n
if qs14 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs15 find v(q15) at=54.000n
if qs15 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs16 find v(q0) at=94.000n
if qs16 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs17 find v(q1) at=94.000n
if qs17 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs18 find v(q2) at=94.000n
if qs18 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs19 find v(q3) at=94.000n
if qs19 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs20 find v(q4) at=94.000n
if qs20 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs21 find v(q5) at=94.000n
if qs21 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs22 find v(q6) at=94.000n
if qs22 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs23 find v(q7) at=94.000n
if qs23 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs24 find v(q8) at=94.000n
if qs24 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs25 find v(q9) at=94.000n
if qs25 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs26 find v(q10) at=94.000n
if qs26 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs27 find v(q11) at=94.000n
if qs27 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs28 find v(q12) at=94.000n
if qs28 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs29 find v(q13) at=94.000n
if qs29 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs30 find v(q14) at=94.000n
if qs30 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs31 find v(q15) at=94.000n
if qs31 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
print bits_correct
let rewrite_bits_correct = 0
meas tran qw0 find v(q0) at=134.000n
if qw0 > 0.8*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw1 find v(q1) at=134.000n
if qw1 > 0.8*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw2 find v(q2) at=134.000n
if qw2 < 0.2*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw3 find v(q3) at=134.000n
if qw3 < 0.2*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw4 find v(q4) at=134.000n
if qw4 < 0.2*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw5 find v(q5) at=134.000n
if qw5 < 0.2*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw6 find v(q6) at=134.000n
if qw6 > 0.8*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw7 find v(q7) at=134.000n
if qw7 > 0.8*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw8 find v(q8) at=134.000n
if qw8 > 0.8*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw9 find v(q9) at=134.000n
if qw9 < 0.2*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw10 find v(q10) at=134.000n
if qw10 > 0.8*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw11 find v(q11) at=134.000n
if qw11 < 0.2*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw12 find v(q12) at=134.000n
if qw12 < 0.2*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw13 find v(q13) at=134.000n
if qw13 > 0.8*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw14 find v(q14) at=134.000n
if qw14 < 0.2*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
meas tran qw15 find v(q15) at=134.000n
if qw15 > 0.8*vddnow
  let rewrite_bits_correct = rewrite_bits_correct + 1
end
print rewrite_bits_correct
let q_kept_bits = 0
meas tran qh0 find v(q0) at=89.000n
if qh0 > 0.8*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh1 find v(q1) at=89.000n
if qh1 > 0.8*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh2 find v(q2) at=89.000n
if qh2 < 0.2*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh3 find v(q3) at=89.000n
if qh3 < 0.2*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh4 find v(q4) at=89.000n
if qh4 < 0.2*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh5 find v(q5) at=89.000n
if qh5 < 0.2*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh6 find v(q6) at=89.000n
if qh6 > 0.8*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh7 find v(q7) at=89.000n
if qh7 > 0.8*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh8 find v(q8) at=89.000n
if qh8 > 0.8*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh9 find v(q9) at=89.000n
if qh9 < 0.2*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh10 find v(q10) at=89.000n
if qh10 > 0.8*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh11 find v(q11) at=89.000n
if qh11 < 0.2*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh12 find v(q12) at=89.000n
if qh12 < 0.2*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh13 find v(q13) at=89.000n
if qh13 > 0.8*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh14 find v(q14) at=89.000n
if qh14 < 0.2*vddnow
  let q_kept_bits = q_kept_bits + 1
end
meas tran qh15 find v(q15) at=89.000n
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
