Column slice write and read testbench
.include $ROOT/spice/colslice.spice

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* Enables and data from kit buffers with 100 ps source edges. Cells 0 and 15 are written
* with opposite data, read back, written with the other data and read again, 5 ns an operation.
VPRE pre_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 3.8n {vdd} 3.9n 0 5.5n 0 5.6n {vdd} 8.8n {vdd} 8.9n 0
+ 10.5n 0 10.6n {vdd} 13.8n {vdd} 13.9n 0 15.5n 0 15.6n {vdd} 18.8n {vdd} 18.9n 0
+ 20.5n 0 20.6n {vdd} 23.8n {vdd} 23.9n 0 25.5n 0 25.6n {vdd} 28.8n {vdd} 28.9n 0
+ 30.5n 0 30.6n {vdd} 33.8n {vdd} 33.9n 0 35.5n 0 35.6n {vdd} 38.8n {vdd} 38.9n 0)
XBPRE pre_n pre_src vdd vss sg13g2_buf_8
VWL0 wl0_src 0 pwl(0 0 0.7n 0 0.8n {vdd} 2.7n {vdd} 2.8n 0 10.7n 0 10.8n {vdd} 11.9n {vdd} 12n 0
+ 20.7n 0 20.8n {vdd} 22.7n {vdd} 22.8n 0 30.7n 0 30.8n {vdd} 31.9n {vdd} 32n 0)
XBWL0 wl0 wl0_src vdd vss sg13g2_buf_4
VWL15 wl15_src 0 pwl(0 0 5.7n 0 5.8n {vdd} 7.7n {vdd} 7.8n 0 15.7n 0 15.8n {vdd} 16.9n {vdd} 17n 0
+ 25.7n 0 25.8n {vdd} 27.7n {vdd} 27.8n 0 35.7n 0 35.8n {vdd} 36.9n {vdd} 37n 0)
XBWL15 wl15 wl15_src vdd vss sg13g2_buf_4
VWEN wen_src 0 pwl(0 0 0.7n 0 0.8n {vdd} 2.7n {vdd} 2.8n 0 5.7n 0 5.8n {vdd} 7.7n {vdd} 7.8n 0
+ 20.7n 0 20.8n {vdd} 22.7n {vdd} 22.8n 0 25.7n 0 25.8n {vdd} 27.7n {vdd} 27.8n 0)
XBWEN wen wen_src vdd vss sg13g2_buf_4
VD d_src 0 pwl(0 {vdd} 4.9n {vdd} 5n 0 24.9n 0 25n {vdd})
XBD d d_src vdd vss sg13g2_buf_1
VSAE sae_src 0 pwl(0 0 11.5n 0 11.6n {vdd} 13.5n {vdd} 13.6n 0 16.5n 0 16.6n {vdd} 18.5n {vdd} 18.6n 0
+ 31.5n 0 31.6n {vdd} 33.5n {vdd} 33.6n 0 36.5n 0 36.6n {vdd} 38.5n {vdd} 38.6n 0)
XBSAE sae sae_src vdd vss sg13g2_buf_4
VSAEN sae_n_src 0 pwl(0 {vdd} 11.5n {vdd} 11.6n 0 13.5n 0 13.6n {vdd} 16.5n {vdd} 16.6n 0 18.5n 0 18.6n {vdd}
+ 31.5n {vdd} 31.6n 0 33.5n 0 33.6n {vdd} 36.5n {vdd} 36.6n 0 38.5n 0 38.6n {vdd})
XBSAEN sae_n sae_n_src vdd vss sg13g2_buf_4

* slice, with a kit gate as the load on Q
XDUT wl0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15 pre_n wen d sae sae_n q bl blb vdd vss colslice
XLQ q_load q vdd vss sg13g2_buf_1

.option method=gear reltol=1e-4
.tran 10p 40n
.save v(q) v(bl) v(blb) v(vdd)
.control
run
meas tran supply find v(vdd) at=1n
meas tran q_one_first find v(q) at=13.3n
meas tran q_zero_first find v(q) at=18.3n
meas tran q_zero_second find v(q) at=33.3n
meas tran q_one_second find v(q) at=38.3n
let reads_right = (q_one_first gt 0.8*supply) + (q_zero_first lt 0.2*supply)
let reads_right = reads_right + (q_zero_second lt 0.2*supply) + (q_one_second gt 0.8*supply)
print reads_right
.endc
.end
