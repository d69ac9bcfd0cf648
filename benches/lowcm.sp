lowcm bench (written by benches/make_decks.py)
.include $ROOT/spice/colslice.spice
.include $ROOT/spice/sae_gen.spice
.include $ROOT/trim/codes.spice

* supplies: macro, and drivers with loads
VDD vdd 0 {vdd}
VIO vddio 0 {vdd}

* read enable and precharge return from kit buffers, as the sequencer gives them
VRD rd_src 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
XBRD rd rd_src vddio 0 sg13g2_buf_1
VPRE pre_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
XBPRE pre_n pre_src vdd 0 sg13g2_buf_8
XIEN rd dwl_en_n vdd 0 dec_inv
XSG rd pre_n dwl_en_n 0 0 0 sae_wl sae sae_n vdd 0 sae_gen
XCLSAE_WL sae_wl 0 cparasitic c=80f

* slices and replica, set at the start with the precharge off
XCOL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 0 sae sae_n q0 bl0 blb0 vdd 0 colslice
XLQ0 qload0 q0 vddio 0 sg13g2_buf_1
CLQ0 q0 0 10f
XCOL1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 0 sae sae_n q1 bl1 blb1 vdd 0 colslice
XLQ1 qload1 q1 vddio 0 sg13g2_buf_1
CLQ1 q1 0 10f
XCOL2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 0 sae sae_n q2 bl2 blb2 vdd 0 colslice
XLQ2 qload2 q2 vddio 0 sg13g2_buf_1
CLQ2 q2 0 10f
XCOL3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 0 sae sae_n q3 bl3 blb3 vdd 0 colslice
XLQ3 qload3 q3 vddio 0 sg13g2_buf_1
CLQ3 q3 0 10f
XCOL4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 0 sae sae_n q4 bl4 blb4 vdd 0 colslice
XLQ4 qload4 q4 vddio 0 sg13g2_buf_1
CLQ4 q4 0 10f
XCOL5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 0 sae sae_n q5 bl5 blb5 vdd 0 colslice
XLQ5 qload5 q5 vddio 0 sg13g2_buf_1
CLQ5 q5 0 10f

* the other 10 columns on the enables
XCLPRE_N pre_n 0 cparasitic c=77.5f
XCLSAE sae 0 cparasitic c=127.4f
XCLSAE_N sae_n 0 cparasitic c=150.2f

.ic v(bl0)=0.3375 v(blb0)=0.2625
.ic v(xcol0.xsa_ql)=0 v(xcol0.xsa_qb)={vdd}
.ic v(bl1)=0.2625 v(blb1)=0.3375
.ic v(xcol1.xsa_ql)={vdd} v(xcol1.xsa_qb)=0
.ic v(bl2)=0.4875 v(blb2)=0.4125
.ic v(xcol2.xsa_ql)=0 v(xcol2.xsa_qb)={vdd}
.ic v(bl3)=0.4125 v(blb3)=0.4875
.ic v(xcol3.xsa_ql)={vdd} v(xcol3.xsa_qb)=0
.ic v(bl4)=0.6375 v(blb4)=0.5625
.ic v(xcol4.xsa_ql)=0 v(xcol4.xsa_qb)={vdd}
.ic v(bl5)=0.5625 v(blb5)=0.6375
.ic v(xcol5.xsa_ql)={vdd} v(xcol5.xsa_qb)=0
.ic v(xsg.rbl)={vdd}

.option method=gear reltol=1e-3
.tran 0.03n 16n
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(vdd)
.control
run
meas tran vddnow find v(vdd) at=2n
let reads_correct = 0
meas tran qs0 find v(q0) at=5.0n
meas tran qe0 find v(q0) at=15.0n
if (qs0 > 0.8*vddnow) & (qe0 > 0.8*vddnow)
  let reads_correct = reads_correct + 1
end
meas tran qs1 find v(q1) at=5.0n
meas tran qe1 find v(q1) at=15.0n
if (qs1 < 0.2*vddnow) & (qe1 < 0.2*vddnow)
  let reads_correct = reads_correct + 1
end
meas tran qs2 find v(q2) at=5.0n
meas tran qe2 find v(q2) at=15.0n
if (qs2 > 0.8*vddnow) & (qe2 > 0.8*vddnow)
  let reads_correct = reads_correct + 1
end
meas tran qs3 find v(q3) at=5.0n
meas tran qe3 find v(q3) at=15.0n
if (qs3 < 0.2*vddnow) & (qe3 < 0.2*vddnow)
  let reads_correct = reads_correct + 1
end
meas tran qs4 find v(q4) at=5.0n
meas tran qe4 find v(q4) at=15.0n
if (qs4 > 0.8*vddnow) & (qe4 > 0.8*vddnow)
  let reads_correct = reads_correct + 1
end
meas tran qs5 find v(q5) at=5.0n
meas tran qe5 find v(q5) at=15.0n
if (qs5 < 0.2*vddnow) & (qe5 < 0.2*vddnow)
  let reads_correct = reads_correct + 1
end
print reads_correct
.endc
.end
