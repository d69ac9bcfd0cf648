trim_step bench (written by benches/make_decks.py)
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
VA0 a0_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 40.000n {0} 40.100n {vdd})
XBA0 a0 a0_src vddio 0 sg13g2_buf_1
VA1 a1_src 0 pwl(0 0 1.000n {0} 1.100n {vdd})
XBA1 a1 a1_src vddio 0 sg13g2_buf_1
VA2 a2_src 0 pwl(0 0 1.000n {0} 1.100n {vdd})
XBA2 a2 a2_src vddio 0 sg13g2_buf_1
VA3 a3_src 0 pwl(0 0 1.000n {0} 1.100n {vdd})
XBA3 a3 a3_src vddio 0 sg13g2_buf_1
VD0 d0_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 40.000n {vdd} 40.100n {0})
XBD0 d0 d0_src vddio 0 sg13g2_buf_1
VD1 d1_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 40.000n {vdd} 40.100n {0})
XBD1 d1 d1_src vddio 0 sg13g2_buf_1
VD2 d2_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 40.000n {vdd} 40.100n {0})
XBD2 d2 d2_src vddio 0 sg13g2_buf_1
VD3 d3_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 40.000n {vdd} 40.100n {0})
XBD3 d3 d3_src vddio 0 sg13g2_buf_1
VD4 d4_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 40.000n {vdd} 40.100n {0})
XBD4 d4 d4_src vddio 0 sg13g2_buf_1
VD5 d5_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 40.000n {vdd} 40.100n {0})
XBD5 d5 d5_src vddio 0 sg13g2_buf_1
VD6 d6_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 40.000n {vdd} 40.100n {0})
XBD6 d6 d6_src vddio 0 sg13g2_buf_1
VD7 d7_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 40.000n {vdd} 40.100n {0})
XBD7 d7 d7_src vddio 0 sg13g2_buf_1
VD8 d8_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 40.000n {vdd} 40.100n {0})
XBD8 d8 d8_src vddio 0 sg13g2_buf_1
VD9 d9_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 40.000n {vdd} 40.100n {0})
XBD9 d9 d9_src vddio 0 sg13g2_buf_1
VD10 d10_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 40.000n {vdd} 40.100n {0})
XBD10 d10 d10_src vddio 0 sg13g2_buf_1
VD11 d11_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 40.000n {vdd} 40.100n {0})
XBD11 d11 d11_src vddio 0 sg13g2_buf_1
VD12 d12_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 40.000n {vdd} 40.100n {0})
XBD12 d12 d12_src vddio 0 sg13g2_buf_1
VD13 d13_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 40.000n {vdd} 40.100n {0})
XBD13 d13 d13_src vddio 0 sg13g2_buf_1
VD14 d14_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 40.000n {vdd} 40.100n {0})
XBD14 d14 d14_src vddio 0 sg13g2_buf_1
VD15 d15_src 0 pwl(0 0 20.000n {0} 20.100n {vdd} 40.000n {vdd} 40.100n {0})
XBD15 d15 d15_src vddio 0 sg13g2_buf_1

* trim pins, from the committed table unless a cycle sets its own code
VTRIM0 trim0_src 0 pwl(0 0 60.000n {0} 60.100n {vdd} 80.000n {vdd} 80.100n {0} 100.000n {0} 100.100n {vdd} 120.000n {vdd} 120.100n {0} 140.000n {0} 140.100n {vdd} 160.000n {vdd} 160.100n {0} 180.000n {0} 180.100n {vdd})
XBTRIM0 trim0 trim0_src vddio 0 sg13g2_buf_1
VTRIM1 trim1_src 0 pwl(0 0 80.000n {0} 80.100n {vdd} 120.000n {vdd} 120.100n {0} 160.000n {0} 160.100n {vdd})
XBTRIM1 trim1 trim1_src vddio 0 sg13g2_buf_1
VTRIM2 trim2_src 0 pwl(0 0 120.000n {0} 120.100n {vdd})
XBTRIM2 trim2 trim2_src vddio 0 sg13g2_buf_1

* critical column and the shared periphery as transistors
XSEQ clk rst_n en we a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 sae pre_n wl_en rd wen xdut_a_q3 xdut_a_q2 xdut_a_q1 xdut_a_q0 xdut_d_q15 xdut_d_q14 xdut_d_q13 xdut_d_q12 xdut_d_q11 xdut_d_q10 xdut_d_q9 xdut_d_q8 xdut_d_q7 xdut_d_q6 xdut_d_q5 xdut_d_q4 xdut_d_q3 xdut_d_q2 xdut_d_q1 xdut_d_q0 vdd 0 sequencer
XDEC xdut_a_q3 xdut_a_q2 xdut_a_q1 xdut_a_q0 wl_en sae wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder
XSG rd pre_n trim2 trim1 trim0 sae sae_n vdd 0 sae_gen
XCOL15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen xdut_d_q15 sae sae_n q15 bl15 blb15 vdd 0 colslice

* the other 15 columns as loads
XCLWL0 wl0 0 cparasitic c=22.50f
XCLWL1 wl1 0 cparasitic c=22.50f
XCLWL2 wl2 0 cparasitic c=22.50f
XCLWL3 wl3 0 cparasitic c=22.50f
XCLWL4 wl4 0 cparasitic c=22.50f
XCLWL5 wl5 0 cparasitic c=22.50f
XCLWL6 wl6 0 cparasitic c=22.50f
XCLWL7 wl7 0 cparasitic c=22.50f
XCLWL8 wl8 0 cparasitic c=22.50f
XCLWL9 wl9 0 cparasitic c=22.50f
XCLWL10 wl10 0 cparasitic c=22.50f
XCLWL11 wl11 0 cparasitic c=22.50f
XCLWL12 wl12 0 cparasitic c=22.50f
XCLWL13 wl13 0 cparasitic c=22.50f
XCLWL14 wl14 0 cparasitic c=22.50f
XCLWL15 wl15 0 cparasitic c=22.50f
XCLPRE_N pre_n 0 cparasitic c=63.8f
XCLWEN wen 0 cparasitic c=122.2f
XCLSAE sae 0 cparasitic c=153.0f
XCLSAE_N sae_n 0 cparasitic c=84.5f

* Q load of column 15
XLQ15 qload15 q15 vddio 0 sg13g2_buf_1
CLQ15 q15 0 10f

* storage nodes start as a checkerboard, Q latches low
.ic v(xcol15.xcell0.q)={1*vdd} v(xcol15.xcell0.qb)={0*vdd}
.ic v(xcol15.xcell1.q)={0*vdd} v(xcol15.xcell1.qb)={1*vdd}
.ic v(xcol15.xcell2.q)={1*vdd} v(xcol15.xcell2.qb)={0*vdd}
.ic v(xcol15.xcell3.q)={0*vdd} v(xcol15.xcell3.qb)={1*vdd}
.ic v(xcol15.xcell4.q)={1*vdd} v(xcol15.xcell4.qb)={0*vdd}
.ic v(xcol15.xcell5.q)={0*vdd} v(xcol15.xcell5.qb)={1*vdd}
.ic v(xcol15.xcell6.q)={1*vdd} v(xcol15.xcell6.qb)={0*vdd}
.ic v(xcol15.xcell7.q)={0*vdd} v(xcol15.xcell7.qb)={1*vdd}
.ic v(xcol15.xcell8.q)={1*vdd} v(xcol15.xcell8.qb)={0*vdd}
.ic v(xcol15.xcell9.q)={0*vdd} v(xcol15.xcell9.qb)={1*vdd}
.ic v(xcol15.xcell10.q)={1*vdd} v(xcol15.xcell10.qb)={0*vdd}
.ic v(xcol15.xcell11.q)={0*vdd} v(xcol15.xcell11.qb)={1*vdd}
.ic v(xcol15.xcell12.q)={1*vdd} v(xcol15.xcell12.qb)={0*vdd}
.ic v(xcol15.xcell13.q)={0*vdd} v(xcol15.xcell13.qb)={1*vdd}
.ic v(xcol15.xcell14.q)={1*vdd} v(xcol15.xcell14.qb)={0*vdd}
.ic v(xcol15.xcell15.q)={0*vdd} v(xcol15.xcell15.qb)={1*vdd}
.ic v(xcol15.xsa.ql)=0 v(xcol15.xsa.qb)={vdd}

.save v(bl15) v(blb15) v(sae) v(vdd) v(wl15) v(xsg.rbl) v(xsg.dwl) v(pre_n) v(rd) v(xsg.trim0_n)
.option method=gear reltol=1e-3
.tran 0.03n 211.0n uic

.control
run
meas tran vddnow find v(vdd) at=2n
let half = 0.5*vddnow
meas tran tsae0 when v(sae)=$&half rise=1 from=50.000n
meas tran twl0 when v(wl15)=$&half rise=1 from=50.000n
let window0_ps = (tsae0 - twl0)*1e12
print window0_ps
meas tran bl0 find v(bl15) at=$&tsae0
meas tran blb0 find v(blb15) at=$&tsae0
let split0 = (blb0 - bl0)*1e3
print split0
meas tran tsae1 when v(sae)=$&half rise=1 from=70.000n
meas tran twl1 when v(wl15)=$&half rise=1 from=70.000n
let window1_ps = (tsae1 - twl1)*1e12
print window1_ps
meas tran bl1 find v(bl15) at=$&tsae1
meas tran blb1 find v(blb15) at=$&tsae1
let split1 = (blb1 - bl1)*1e3
print split1
meas tran tsae2 when v(sae)=$&half rise=1 from=90.000n
meas tran twl2 when v(wl15)=$&half rise=1 from=90.000n
let window2_ps = (tsae2 - twl2)*1e12
print window2_ps
meas tran bl2 find v(bl15) at=$&tsae2
meas tran blb2 find v(blb15) at=$&tsae2
let split2 = (blb2 - bl2)*1e3
print split2
meas tran tsae3 when v(sae)=$&half rise=1 from=110.000n
meas tran twl3 when v(wl15)=$&half rise=1 from=110.000n
let window3_ps = (tsae3 - twl3)*1e12
print window3_ps
meas tran bl3 find v(bl15) at=$&tsae3
meas tran blb3 find v(blb15) at=$&tsae3
let split3 = (blb3 - bl3)*1e3
print split3
meas tran tsae4 when v(sae)=$&half rise=1 from=130.000n
meas tran twl4 when v(wl15)=$&half rise=1 from=130.000n
let window4_ps = (tsae4 - twl4)*1e12
print window4_ps
meas tran bl4 find v(bl15) at=$&tsae4
meas tran blb4 find v(blb15) at=$&tsae4
let split4 = (blb4 - bl4)*1e3
print split4
meas tran tsae5 when v(sae)=$&half rise=1 from=150.000n
meas tran twl5 when v(wl15)=$&half rise=1 from=150.000n
let window5_ps = (tsae5 - twl5)*1e12
print window5_ps
meas tran bl5 find v(bl15) at=$&tsae5
meas tran blb5 find v(blb15) at=$&tsae5
let split5 = (blb5 - bl5)*1e3
print split5
meas tran tsae6 when v(sae)=$&half rise=1 from=170.000n
meas tran twl6 when v(wl15)=$&half rise=1 from=170.000n
let window6_ps = (tsae6 - twl6)*1e12
print window6_ps
meas tran bl6 find v(bl15) at=$&tsae6
meas tran blb6 find v(blb15) at=$&tsae6
let split6 = (blb6 - bl6)*1e3
print split6
meas tran tsae7 when v(sae)=$&half rise=1 from=190.000n
meas tran twl7 when v(wl15)=$&half rise=1 from=190.000n
let window7_ps = (tsae7 - twl7)*1e12
print window7_ps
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
