pattern_full part 2 of 4, words 8, 9, 10, 12 (written by benches/make_decks.py)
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
VWE we_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 80.000n {vdd} 80.100n {0})
XBWE we we_src vddio 0 sg13g2_buf_1
VA0 a0_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 40.000n {vdd} 40.100n {0} 100.000n {0} 100.100n {vdd} 120.000n {vdd} 120.100n {0})
XBA0 a0 a0_src vddio 0 sg13g2_buf_1
VA1 a1_src 0 pwl(0 0 40.000n {0} 40.100n {vdd} 60.000n {vdd} 60.100n {0} 120.000n {0} 120.100n {vdd} 140.000n {vdd} 140.100n {0})
XBA1 a1 a1_src vddio 0 sg13g2_buf_1
VA2 a2_src 0 pwl(0 0 60.000n {0} 60.100n {vdd} 80.000n {vdd} 80.100n {0} 140.000n {0} 140.100n {vdd})
XBA2 a2 a2_src vddio 0 sg13g2_buf_1
VA3 a3_src 0 pwl(0 0 1.000n {0} 1.100n {vdd})
XBA3 a3 a3_src vddio 0 sg13g2_buf_1
VD0 d0_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 40.000n {0} 40.100n {vdd} 80.000n {vdd} 80.100n {0} 100.000n {0} 100.100n {vdd} 120.000n {vdd} 120.100n {0})
XBD0 d0 d0_src vddio 0 sg13g2_buf_1
VD1 d1_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 40.000n {vdd} 40.100n {0} 60.000n {0} 60.100n {vdd} 80.000n {vdd} 80.100n {0} 120.000n {0} 120.100n {vdd} 140.000n {vdd} 140.100n {0})
XBD1 d1 d1_src vddio 0 sg13g2_buf_1
VD2 d2_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 60.000n {vdd} 60.100n {0} 140.000n {0} 140.100n {vdd})
XBD2 d2 d2_src vddio 0 sg13g2_buf_1
VD3 d3_src 0 pwl(0 0 80.000n {0} 80.100n {vdd})
XBD3 d3 d3_src vddio 0 sg13g2_buf_1
VD4 d4_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 40.000n {vdd} 40.100n {0} 80.000n {0} 80.100n {vdd} 100.000n {vdd} 100.100n {0} 120.000n {0} 120.100n {vdd})
XBD4 d4 d4_src vddio 0 sg13g2_buf_1
VD5 d5_src 0 pwl(0 0 40.000n {0} 40.100n {vdd} 60.000n {vdd} 60.100n {0} 80.000n {0} 80.100n {vdd} 120.000n {vdd} 120.100n {0} 140.000n {0} 140.100n {vdd})
XBD5 d5 d5_src vddio 0 sg13g2_buf_1
VD6 d6_src 0 pwl(0 0 60.000n {0} 60.100n {vdd} 140.000n {vdd} 140.100n {0})
XBD6 d6 d6_src vddio 0 sg13g2_buf_1
VD7 d7_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 80.000n {vdd} 80.100n {0})
XBD7 d7 d7_src vddio 0 sg13g2_buf_1
VD8 d8_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 40.000n {0} 40.100n {vdd} 80.000n {vdd} 80.100n {0} 100.000n {0} 100.100n {vdd} 120.000n {vdd} 120.100n {0})
XBD8 d8 d8_src vddio 0 sg13g2_buf_1
VD9 d9_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 40.000n {vdd} 40.100n {0} 60.000n {0} 60.100n {vdd} 80.000n {vdd} 80.100n {0} 120.000n {0} 120.100n {vdd} 140.000n {vdd} 140.100n {0})
XBD9 d9 d9_src vddio 0 sg13g2_buf_1
VD10 d10_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 60.000n {vdd} 60.100n {0} 140.000n {0} 140.100n {vdd})
XBD10 d10 d10_src vddio 0 sg13g2_buf_1
VD11 d11_src 0 pwl(0 0 80.000n {0} 80.100n {vdd})
XBD11 d11 d11_src vddio 0 sg13g2_buf_1
VD12 d12_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 40.000n {vdd} 40.100n {0} 80.000n {0} 80.100n {vdd} 100.000n {vdd} 100.100n {0} 120.000n {0} 120.100n {vdd})
XBD12 d12 d12_src vddio 0 sg13g2_buf_1
VD13 d13_src 0 pwl(0 0 40.000n {0} 40.100n {vdd} 60.000n {vdd} 60.100n {0} 80.000n {0} 80.100n {vdd} 120.000n {vdd} 120.100n {0} 140.000n {0} 140.100n {vdd})
XBD13 d13 d13_src vddio 0 sg13g2_buf_1
VD14 d14_src 0 pwl(0 0 60.000n {0} 60.100n {vdd} 140.000n {vdd} 140.100n {0})
XBD14 d14 d14_src vddio 0 sg13g2_buf_1
VD15 d15_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 80.000n {vdd} 80.100n {0})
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
+ 6.375n 0m 6.400n 1m 6.425n 0m 6.450n 1m 6.475n 0m 90.200n 1m 90.225n 0m 90.250n 1m
+ 90.275n 0m 90.300n 1m 90.325n 0m 90.350n 1m 90.375n 0m 90.400n 1m 90.425n 0m 90.450n 1m
+ 90.475n 0m 90.500n 1m 90.525n 0m 90.550n 1m 90.575n 0m 90.600n 1m 90.625n 0m 90.650n 1m
+ 90.675n 0m 90.700n 1m 90.725n 0m 90.750n 1m 90.775n 0m 90.800n 1m 90.825n 0m 90.850n 1m
+ 90.875n 0m 90.900n 1m 90.925n 0m 90.950n 1m 90.975n 0m 91.000n 1m 91.025n 0m 91.050n 1m
+ 91.075n 0m 91.100n 1m 91.125n 0m 91.150n 1m 91.175n 0m 91.200n 1m 91.225n 0m 91.250n 1m
+ 91.275n 0m 91.300n 1m 91.325n 0m 91.350n 1m 91.375n 0m 91.400n 1m 91.425n 0m 91.450n 1m
+ 91.475n 0m 91.500n 1m 91.525n 0m 91.550n 1m 91.575n 0m 91.600n 1m 91.625n 0m 91.650n 1m
+ 91.675n 0m 91.700n 1m 91.725n 0m 91.750n 1m 91.775n 0m 91.800n 1m 91.825n 0m 91.850n 1m
+ 91.875n 0m 91.900n 1m 91.925n 0m 91.950n 1m 91.975n 0m 92.000n 1m 92.025n 0m 92.050n 1m
+ 92.075n 0m 92.100n 1m 92.125n 0m 92.150n 1m 92.175n 0m 92.200n 1m 92.225n 0m 92.250n 1m
+ 92.275n 0m 92.300n 1m 92.325n 0m 92.350n 1m 92.375n 0m 92.400n 1m 92.425n 0m 92.450n 1m
+ 92.475n 0m 92.500n 1m 92.525n 0m 92.550n 1m 92.575n 0m 92.600n 1m 92.625n 0m 92.650n 1m
+ 92.675n 0m 92.700n 1m 92.725n 0m 92.750n 1m 92.775n 0m 92.800n 1m 92.825n 0m 92.850n 1m
+ 92.875n 0m 92.900n 1m 92.925n 0m 92.950n 1m 92.975n 0m 93.000n 1m 93.025n 0m 93.050n 1m
+ 93.075n 0m 93.100n 1m 93.125n 0m 93.150n 1m 93.175n 0m 93.200n 1m 93.225n 0m 93.250n 1m
+ 93.275n 0m 93.300n 1m 93.325n 0m 93.350n 1m 93.375n 0m 110.200n 1m 110.225n 0m 110.250n 1m
+ 110.275n 0m 110.300n 1m 110.325n 0m 110.350n 1m 110.375n 0m 110.400n 1m 110.425n 0m 110.450n 1m
+ 110.475n 0m 110.500n 1m 110.525n 0m 110.550n 1m 110.575n 0m 110.600n 1m 110.625n 0m 110.650n 1m
+ 110.675n 0m 110.700n 1m 110.725n 0m 110.750n 1m 110.775n 0m 110.800n 1m 110.825n 0m 110.850n 1m
+ 110.875n 0m 110.900n 1m 110.925n 0m 110.950n 1m 110.975n 0m 111.000n 1m 111.025n 0m 111.050n 1m
+ 111.075n 0m 111.100n 1m 111.125n 0m 111.150n 1m 111.175n 0m 111.200n 1m 111.225n 0m 111.250n 1m
+ 111.275n 0m 111.300n 1m 111.325n 0m 111.350n 1m 111.375n 0m 111.400n 1m 111.425n 0m 111.450n 1m
+ 111.475n 0m 111.500n 1m 111.525n 0m 111.550n 1m 111.575n 0m 111.600n 1m 111.625n 0m 111.650n 1m
+ 111.675n 0m 111.700n 1m 111.725n 0m 111.750n 1m 111.775n 0m 111.800n 1m 111.825n 0m 111.850n 1m
+ 111.875n 0m 111.900n 1m 111.925n 0m 111.950n 1m 111.975n 0m 112.000n 1m 112.025n 0m 112.050n 1m
+ 112.075n 0m 112.100n 1m 112.125n 0m 112.150n 1m 112.175n 0m 112.200n 1m 112.225n 0m 112.250n 1m
+ 112.275n 0m 112.300n 1m 112.325n 0m 112.350n 1m 112.375n 0m 112.400n 1m 112.425n 0m 112.450n 1m
+ 112.475n 0m 112.500n 1m 112.525n 0m 112.550n 1m 112.575n 0m 112.600n 1m 112.625n 0m 112.650n 1m
+ 112.675n 0m 112.700n 1m 112.725n 0m 112.750n 1m 112.775n 0m 112.800n 1m 112.825n 0m 112.850n 1m
+ 112.875n 0m 112.900n 1m 112.925n 0m 112.950n 1m 112.975n 0m 113.000n 1m 113.025n 0m 113.050n 1m
+ 113.075n 0m 113.100n 1m 113.125n 0m 113.150n 1m 113.175n 0m 113.200n 1m 113.225n 0m 113.250n 1m
+ 113.275n 0m 113.300n 1m 113.325n 0m 113.350n 1m 113.375n 0m 130.200n 1m 130.225n 0m 130.250n 1m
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
+ 133.275n 0m 133.300n 1m 133.325n 0m 133.350n 1m 133.375n 0m 150.200n 1m 150.225n 0m 150.250n 1m
+ 150.275n 0m 150.300n 1m 150.325n 0m 150.350n 1m 150.375n 0m 150.400n 1m 150.425n 0m 150.450n 1m
+ 150.475n 0m 150.500n 1m 150.525n 0m 150.550n 1m 150.575n 0m 150.600n 1m 150.625n 0m 150.650n 1m
+ 150.675n 0m 150.700n 1m 150.725n 0m 150.750n 1m 150.775n 0m 150.800n 1m 150.825n 0m 150.850n 1m
+ 150.875n 0m 150.900n 1m 150.925n 0m 150.950n 1m 150.975n 0m 151.000n 1m 151.025n 0m 151.050n 1m
+ 151.075n 0m 151.100n 1m 151.125n 0m 151.150n 1m 151.175n 0m 151.200n 1m 151.225n 0m 151.250n 1m
+ 151.275n 0m 151.300n 1m 151.325n 0m 151.350n 1m 151.375n 0m 151.400n 1m 151.425n 0m 151.450n 1m
+ 151.475n 0m 151.500n 1m 151.525n 0m 151.550n 1m 151.575n 0m 151.600n 1m 151.625n 0m 151.650n 1m
+ 151.675n 0m 151.700n 1m 151.725n 0m 151.750n 1m 151.775n 0m 151.800n 1m 151.825n 0m 151.850n 1m
+ 151.875n 0m 151.900n 1m 151.925n 0m 151.950n 1m 151.975n 0m 152.000n 1m 152.025n 0m 152.050n 1m
+ 152.075n 0m 152.100n 1m 152.125n 0m 152.150n 1m 152.175n 0m 152.200n 1m 152.225n 0m 152.250n 1m
+ 152.275n 0m 152.300n 1m 152.325n 0m 152.350n 1m 152.375n 0m 152.400n 1m 152.425n 0m 152.450n 1m
+ 152.475n 0m 152.500n 1m 152.525n 0m 152.550n 1m 152.575n 0m 152.600n 1m 152.625n 0m 152.650n 1m
+ 152.675n 0m 152.700n 1m 152.725n 0m 152.750n 1m 152.775n 0m 152.800n 1m 152.825n 0m 152.850n 1m
+ 152.875n 0m 152.900n 1m 152.925n 0m 152.950n 1m 152.975n 0m 153.000n 1m 153.025n 0m 153.050n 1m
+ 153.075n 0m 153.100n 1m 153.125n 0m 153.150n 1m 153.175n 0m 153.200n 1m 153.225n 0m 153.250n 1m
+ 153.275n 0m 153.300n 1m 153.325n 0m 153.350n 1m 153.375n 0m
+ )
RGUIDE guide 0 1meg

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vdd)
.option method=gear reltol=1e-3 vntol=1e-4 abstol=1e-9
.tran 0.2n 154.5n 0 1.0n uic

.control
run
meas tran vddnow find v(vdd) at=2n
let half = 0.5*vddnow
let bits_correct = 0
meas tran qs0 find v(q0) at=94.000n
if qs0 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs1 find v(q1) at=94.000n
if qs1 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs2 find v(q2) at=94.000n
if qs2 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs3 find v(q3) at=94.000n
if qs3 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs4 find v(q4) at=94.000n
if qs4 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs5 find v(q5) at=94.000n
if qs5 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs6 find v(q6) at=94.000n
if qs6 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs7 find v(q7) at=94.000n
if qs7 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs8 find v(q8) at=94.000n
if qs8 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs9 find v(q9) at=94.000n
if qs9 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs10 find v(q10) at=94.000n
if qs10 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs11 find v(q11) at=94.000n
if qs11 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs12 find v(q12) at=94.000n
if qs12 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs13 find v(q13) at=94.000n
if qs13 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs14 find v(q14) at=94.000n
if qs14 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs15 find v(q15) at=94.000n
if qs15 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs16 find v(q0) at=114.000n
if qs16 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs17 find v(q1) at=114.000n
if qs17 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs18 find v(q2) at=114.000n
if qs18 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs19 find v(q3) at=114.000n
if qs19 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs20 find v(q4) at=114.000n
if qs20 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs21 find v(q5) at=114.000n
if qs21 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs22 find v(q6) at=114.000n
if qs22 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs23 find v(q7) at=114.000n
if qs23 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs24 find v(q8) at=114.000n
if qs24 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs25 find v(q9) at=114.000n
if qs25 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs26 find v(q10) at=114.000n
if qs26 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs27 find v(q11) at=114.000n
if qs27 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs28 find v(q12) at=114.000n
if qs28 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs29 find v(q13) at=114.000n
if qs29 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs30 find v(q14) at=114.000n
if qs30 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs31 find v(q15) at=114.000n
if qs31 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs32 find v(q0) at=134.000n
if qs32 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs33 find v(q1) at=134.000n
if qs33 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs34 find v(q2) at=134.000n
if qs34 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs35 find v(q3) at=134.000n
if qs35 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs36 find v(q4) at=134.000n
if qs36 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs37 find v(q5) at=134.000n
if qs37 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs38 find v(q6) at=134.000n
if qs38 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs39 find v(q7) at=134.000n
if qs39 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs40 find v(q8) at=134.000n
if qs40 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs41 find v(q9) at=134.000n
if qs41 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs42 find v(q10) at=134.000n
if qs42 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs43 find v(q11) at=134.000n
if qs43 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs44 find v(q12) at=134.000n
if qs44 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs45 find v(q13) at=134.000n
if qs45 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs46 find v(q14) at=134.000n
if qs46 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs47 find v(q15) at=134.000n
if qs47 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs48 find v(q0) at=154.000n
if qs48 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs49 find v(q1) at=154.000n
if qs49 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs50 find v(q2) at=154.000n
if qs50 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs51 find v(q3) at=154.000n
if qs51 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs52 find v(q4) at=154.000n
if qs52 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs53 find v(q5) at=154.000n
if qs53 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs54 find v(q6) at=154.000n
if qs54 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs55 find v(q7) at=154.000n
if qs55 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs56 find v(q8) at=154.000n
if qs56 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs57 find v(q9) at=154.000n
if qs57 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs58 find v(q10) at=154.000n
if qs58 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs59 find v(q11) at=154.000n
if qs59 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs60 find v(q12) at=154.000n
if qs60 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs61 find v(q13) at=154.000n
if qs61 < 0.2*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs62 find v(q14) at=154.000n
if qs62 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
meas tran qs63 find v(q15) at=154.000n
if qs63 > 0.8*vddnow
  let bits_correct = bits_correct + 1
end
print bits_correct
.endc
.end
