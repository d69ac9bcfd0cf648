cycles bench (written by benches/make_decks.py)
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
VWE we_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 40.000n {vdd} 40.100n {0} 80.000n {0} 80.100n {vdd} 120.000n {vdd} 120.100n {0} 160.000n {0} 160.100n {vdd} 200.000n {vdd} 200.100n {0} 240.000n {0} 240.100n {vdd} 280.000n {vdd} 280.100n {0} 320.000n {0} 320.100n {vdd} 360.000n {vdd} 360.100n {0} 400.000n {0} 400.100n {vdd} 440.000n {vdd} 440.100n {0} 480.000n {0} 480.100n {vdd} 520.000n {vdd} 520.100n {0} 560.000n {0} 560.100n {vdd} 600.000n {vdd} 600.100n {0} 640.000n {0} 640.100n {vdd} 680.000n {vdd} 680.100n {0} 720.000n {0} 720.100n {vdd} 760.000n {vdd} 760.100n {0} 800.000n {0} 800.100n {vdd} 840.000n {vdd} 840.100n {0} 880.000n {0} 880.100n {vdd} 920.000n {vdd} 920.100n {0} 960.000n {0} 960.100n {vdd} 1000.000n {vdd} 1000.100n {0} 1040.000n {0} 1040.100n {vdd} 1080.000n {vdd} 1080.100n {0} 1120.000n {0} 1120.100n {vdd} 1160.000n {vdd} 1160.100n {0} 1200.000n {0} 1200.100n {vdd} 1240.000n {vdd} 1240.100n {0} 1280.000n {0} 1280.100n {vdd} 1320.000n {vdd} 1320.100n {0} 1360.000n {0} 1360.100n {vdd} 1400.000n {vdd} 1400.100n {0} 1440.000n {0} 1440.100n {vdd} 1480.000n {vdd} 1480.100n {0} 1520.000n {0} 1520.100n {vdd} 1560.000n {vdd} 1560.100n {0})
XBWE we we_src vddio 0 sg13g2_buf_1
VA0 a0_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 40.000n {0} 40.100n {vdd} 60.000n {vdd} 60.100n {0} 80.000n {0} 80.100n {vdd} 100.000n {vdd} 100.100n {0} 120.000n {0} 120.100n {vdd} 140.000n {vdd} 140.100n {0} 160.000n {0} 160.100n {vdd} 180.000n {vdd} 180.100n {0} 200.000n {0} 200.100n {vdd} 220.000n {vdd} 220.100n {0} 240.000n {0} 240.100n {vdd} 260.000n {vdd} 260.100n {0} 280.000n {0} 280.100n {vdd} 300.000n {vdd} 300.100n {0} 320.000n {0} 320.100n {vdd} 340.000n {vdd} 340.100n {0} 360.000n {0} 360.100n {vdd} 380.000n {vdd} 380.100n {0} 400.000n {0} 400.100n {vdd} 420.000n {vdd} 420.100n {0} 440.000n {0} 440.100n {vdd} 460.000n {vdd} 460.100n {0} 480.000n {0} 480.100n {vdd} 500.000n {vdd} 500.100n {0} 520.000n {0} 520.100n {vdd} 540.000n {vdd} 540.100n {0} 560.000n {0} 560.100n {vdd} 580.000n {vdd} 580.100n {0} 600.000n {0} 600.100n {vdd} 620.000n {vdd} 620.100n {0} 640.000n {0} 640.100n {vdd} 660.000n {vdd} 660.100n {0} 680.000n {0} 680.100n {vdd} 700.000n {vdd} 700.100n {0} 720.000n {0} 720.100n {vdd} 740.000n {vdd} 740.100n {0} 760.000n {0} 760.100n {vdd} 780.000n {vdd} 780.100n {0} 800.000n {0} 800.100n {vdd} 820.000n {vdd} 820.100n {0} 840.000n {0} 840.100n {vdd} 860.000n {vdd} 860.100n {0} 880.000n {0} 880.100n {vdd} 900.000n {vdd} 900.100n {0} 920.000n {0} 920.100n {vdd} 940.000n {vdd} 940.100n {0} 960.000n {0} 960.100n {vdd} 980.000n {vdd} 980.100n {0} 1000.000n {0} 1000.100n {vdd} 1020.000n {vdd} 1020.100n {0} 1040.000n {0} 1040.100n {vdd} 1060.000n {vdd} 1060.100n {0} 1080.000n {0} 1080.100n {vdd} 1100.000n {vdd} 1100.100n {0} 1120.000n {0} 1120.100n {vdd} 1140.000n {vdd} 1140.100n {0} 1160.000n {0} 1160.100n {vdd} 1180.000n {vdd} 1180.100n {0} 1200.000n {0} 1200.100n {vdd} 1220.000n {vdd} 1220.100n {0} 1240.000n {0} 1240.100n {vdd} 1260.000n {vdd} 1260.100n {0} 1280.000n {0} 1280.100n {vdd} 1300.000n {vdd} 1300.100n {0} 1320.000n {0} 1320.100n {vdd} 1340.000n {vdd} 1340.100n {0} 1360.000n {0} 1360.100n {vdd} 1380.000n {vdd} 1380.100n {0} 1400.000n {0} 1400.100n {vdd} 1420.000n {vdd} 1420.100n {0} 1440.000n {0} 1440.100n {vdd} 1460.000n {vdd} 1460.100n {0} 1480.000n {0} 1480.100n {vdd} 1500.000n {vdd} 1500.100n {0} 1520.000n {0} 1520.100n {vdd} 1540.000n {vdd} 1540.100n {0} 1560.000n {0} 1560.100n {vdd} 1580.000n {vdd} 1580.100n {0})
XBA0 a0 a0_src vddio 0 sg13g2_buf_1
VA1 a1_src 0 pwl(0 0 1.000n {0} 1.100n {vdd})
XBA1 a1 a1_src vddio 0 sg13g2_buf_1
VA2 a2_src 0 pwl(0 0 1.000n {0} 1.100n {vdd})
XBA2 a2 a2_src vddio 0 sg13g2_buf_1
VA3 a3_src 0 pwl(0 0 1.000n {0} 1.100n {vdd})
XBA3 a3 a3_src vddio 0 sg13g2_buf_1
VD0 d0_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 40.000n {0} 40.100n {vdd} 60.000n {vdd} 60.100n {0} 100.000n {0} 100.100n {vdd} 120.000n {vdd} 120.100n {0} 140.000n {0} 140.100n {vdd} 180.000n {vdd} 180.100n {0} 200.000n {0} 200.100n {vdd} 220.000n {vdd} 220.100n {0} 260.000n {0} 260.100n {vdd} 280.000n {vdd} 280.100n {0} 300.000n {0} 300.100n {vdd} 340.000n {vdd} 340.100n {0} 360.000n {0} 360.100n {vdd} 380.000n {vdd} 380.100n {0} 420.000n {0} 420.100n {vdd} 440.000n {vdd} 440.100n {0} 460.000n {0} 460.100n {vdd} 500.000n {vdd} 500.100n {0} 520.000n {0} 520.100n {vdd} 540.000n {vdd} 540.100n {0} 580.000n {0} 580.100n {vdd} 600.000n {vdd} 600.100n {0} 620.000n {0} 620.100n {vdd} 660.000n {vdd} 660.100n {0} 680.000n {0} 680.100n {vdd} 700.000n {vdd} 700.100n {0} 740.000n {0} 740.100n {vdd} 760.000n {vdd} 760.100n {0} 780.000n {0} 780.100n {vdd} 820.000n {vdd} 820.100n {0} 840.000n {0} 840.100n {vdd} 860.000n {vdd} 860.100n {0} 900.000n {0} 900.100n {vdd} 920.000n {vdd} 920.100n {0} 940.000n {0} 940.100n {vdd} 980.000n {vdd} 980.100n {0} 1000.000n {0} 1000.100n {vdd} 1020.000n {vdd} 1020.100n {0} 1060.000n {0} 1060.100n {vdd} 1080.000n {vdd} 1080.100n {0} 1100.000n {0} 1100.100n {vdd} 1140.000n {vdd} 1140.100n {0} 1160.000n {0} 1160.100n {vdd} 1180.000n {vdd} 1180.100n {0} 1220.000n {0} 1220.100n {vdd} 1240.000n {vdd} 1240.100n {0} 1260.000n {0} 1260.100n {vdd} 1300.000n {vdd} 1300.100n {0} 1320.000n {0} 1320.100n {vdd} 1340.000n {vdd} 1340.100n {0} 1380.000n {0} 1380.100n {vdd} 1400.000n {vdd} 1400.100n {0} 1420.000n {0} 1420.100n {vdd} 1460.000n {vdd} 1460.100n {0} 1480.000n {0} 1480.100n {vdd} 1500.000n {vdd} 1500.100n {0} 1540.000n {0} 1540.100n {vdd} 1560.000n {vdd} 1560.100n {0} 1580.000n {0} 1580.100n {vdd})
XBD0 d0 d0_src vddio 0 sg13g2_buf_1
VD1 d1_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 40.000n {0} 40.100n {vdd} 60.000n {vdd} 60.100n {0} 100.000n {0} 100.100n {vdd} 120.000n {vdd} 120.100n {0} 140.000n {0} 140.100n {vdd} 180.000n {vdd} 180.100n {0} 200.000n {0} 200.100n {vdd} 220.000n {vdd} 220.100n {0} 260.000n {0} 260.100n {vdd} 280.000n {vdd} 280.100n {0} 300.000n {0} 300.100n {vdd} 340.000n {vdd} 340.100n {0} 360.000n {0} 360.100n {vdd} 380.000n {vdd} 380.100n {0} 420.000n {0} 420.100n {vdd} 440.000n {vdd} 440.100n {0} 460.000n {0} 460.100n {vdd} 500.000n {vdd} 500.100n {0} 520.000n {0} 520.100n {vdd} 540.000n {vdd} 540.100n {0} 580.000n {0} 580.100n {vdd} 600.000n {vdd} 600.100n {0} 620.000n {0} 620.100n {vdd} 660.000n {vdd} 660.100n {0} 680.000n {0} 680.100n {vdd} 700.000n {vdd} 700.100n {0} 740.000n {0} 740.100n {vdd} 760.000n {vdd} 760.100n {0} 780.000n {0} 780.100n {vdd} 820.000n {vdd} 820.100n {0} 840.000n {0} 840.100n {vdd} 860.000n {vdd} 860.100n {0} 900.000n {0} 900.100n {vdd} 920.000n {vdd} 920.100n {0} 940.000n {0} 940.100n {vdd} 980.000n {vdd} 980.100n {0} 1000.000n {0} 1000.100n {vdd} 1020.000n {vdd} 1020.100n {0} 1060.000n {0} 1060.100n {vdd} 1080.000n {vdd} 1080.100n {0} 1100.000n {0} 1100.100n {vdd} 1140.000n {vdd} 1140.100n {0} 1160.000n {0} 1160.100n {vdd} 1180.000n {vdd} 1180.100n {0} 1220.000n {0} 1220.100n {vdd} 1240.000n {vdd} 1240.100n {0} 1260.000n {0} 1260.100n {vdd} 1300.000n {vdd} 1300.100n {0} 1320.000n {0} 1320.100n {vdd} 1340.000n {vdd} 1340.100n {0} 1380.000n {0} 1380.100n {vdd} 1400.000n {vdd} 1400.100n {0} 1420.000n {0} 1420.100n {vdd} 1460.000n {vdd} 1460.100n {0} 1480.000n {0} 1480.100n {vdd} 1500.000n {vdd} 1500.100n {0} 1540.000n {0} 1540.100n {vdd} 1560.000n {vdd} 1560.100n {0} 1580.000n {0} 1580.100n {vdd})
XBD1 d1 d1_src vddio 0 sg13g2_buf_1
VD2 d2_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 40.000n {0} 40.100n {vdd} 60.000n {vdd} 60.100n {0} 100.000n {0} 100.100n {vdd} 120.000n {vdd} 120.100n {0} 140.000n {0} 140.100n {vdd} 180.000n {vdd} 180.100n {0} 200.000n {0} 200.100n {vdd} 220.000n {vdd} 220.100n {0} 260.000n {0} 260.100n {vdd} 280.000n {vdd} 280.100n {0} 300.000n {0} 300.100n {vdd} 340.000n {vdd} 340.100n {0} 360.000n {0} 360.100n {vdd} 380.000n {vdd} 380.100n {0} 420.000n {0} 420.100n {vdd} 440.000n {vdd} 440.100n {0} 460.000n {0} 460.100n {vdd} 500.000n {vdd} 500.100n {0} 520.000n {0} 520.100n {vdd} 540.000n {vdd} 540.100n {0} 580.000n {0} 580.100n {vdd} 600.000n {vdd} 600.100n {0} 620.000n {0} 620.100n {vdd} 660.000n {vdd} 660.100n {0} 680.000n {0} 680.100n {vdd} 700.000n {vdd} 700.100n {0} 740.000n {0} 740.100n {vdd} 760.000n {vdd} 760.100n {0} 780.000n {0} 780.100n {vdd} 820.000n {vdd} 820.100n {0} 840.000n {0} 840.100n {vdd} 860.000n {vdd} 860.100n {0} 900.000n {0} 900.100n {vdd} 920.000n {vdd} 920.100n {0} 940.000n {0} 940.100n {vdd} 980.000n {vdd} 980.100n {0} 1000.000n {0} 1000.100n {vdd} 1020.000n {vdd} 1020.100n {0} 1060.000n {0} 1060.100n {vdd} 1080.000n {vdd} 1080.100n {0} 1100.000n {0} 1100.100n {vdd} 1140.000n {vdd} 1140.100n {0} 1160.000n {0} 1160.100n {vdd} 1180.000n {vdd} 1180.100n {0} 1220.000n {0} 1220.100n {vdd} 1240.000n {vdd} 1240.100n {0} 1260.000n {0} 1260.100n {vdd} 1300.000n {vdd} 1300.100n {0} 1320.000n {0} 1320.100n {vdd} 1340.000n {vdd} 1340.100n {0} 1380.000n {0} 1380.100n {vdd} 1400.000n {vdd} 1400.100n {0} 1420.000n {0} 1420.100n {vdd} 1460.000n {vdd} 1460.100n {0} 1480.000n {0} 1480.100n {vdd} 1500.000n {vdd} 1500.100n {0} 1540.000n {0} 1540.100n {vdd} 1560.000n {vdd} 1560.100n {0} 1580.000n {0} 1580.100n {vdd})
XBD2 d2 d2_src vddio 0 sg13g2_buf_1
VD3 d3_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 40.000n {0} 40.100n {vdd} 60.000n {vdd} 60.100n {0} 100.000n {0} 100.100n {vdd} 120.000n {vdd} 120.100n {0} 140.000n {0} 140.100n {vdd} 180.000n {vdd} 180.100n {0} 200.000n {0} 200.100n {vdd} 220.000n {vdd} 220.100n {0} 260.000n {0} 260.100n {vdd} 280.000n {vdd} 280.100n {0} 300.000n {0} 300.100n {vdd} 340.000n {vdd} 340.100n {0} 360.000n {0} 360.100n {vdd} 380.000n {vdd} 380.100n {0} 420.000n {0} 420.100n {vdd} 440.000n {vdd} 440.100n {0} 460.000n {0} 460.100n {vdd} 500.000n {vdd} 500.100n {0} 520.000n {0} 520.100n {vdd} 540.000n {vdd} 540.100n {0} 580.000n {0} 580.100n {vdd} 600.000n {vdd} 600.100n {0} 620.000n {0} 620.100n {vdd} 660.000n {vdd} 660.100n {0} 680.000n {0} 680.100n {vdd} 700.000n {vdd} 700.100n {0} 740.000n {0} 740.100n {vdd} 760.000n {vdd} 760.100n {0} 780.000n {0} 780.100n {vdd} 820.000n {vdd} 820.100n {0} 840.000n {0} 840.100n {vdd} 860.000n {vdd} 860.100n {0} 900.000n {0} 900.100n {vdd} 920.000n {vdd} 920.100n {0} 940.000n {0} 940.100n {vdd} 980.000n {vdd} 980.100n {0} 1000.000n {0} 1000.100n {vdd} 1020.000n {vdd} 1020.100n {0} 1060.000n {0} 1060.100n {vdd} 1080.000n {vdd} 1080.100n {0} 1100.000n {0} 1100.100n {vdd} 1140.000n {vdd} 1140.100n {0} 1160.000n {0} 1160.100n {vdd} 1180.000n {vdd} 1180.100n {0} 1220.000n {0} 1220.100n {vdd} 1240.000n {vdd} 1240.100n {0} 1260.000n {0} 1260.100n {vdd} 1300.000n {vdd} 1300.100n {0} 1320.000n {0} 1320.100n {vdd} 1340.000n {vdd} 1340.100n {0} 1380.000n {0} 1380.100n {vdd} 1400.000n {vdd} 1400.100n {0} 1420.000n {0} 1420.100n {vdd} 1460.000n {vdd} 1460.100n {0} 1480.000n {0} 1480.100n {vdd} 1500.000n {vdd} 1500.100n {0} 1540.000n {0} 1540.100n {vdd} 1560.000n {vdd} 1560.100n {0} 1580.000n {0} 1580.100n {vdd})
XBD3 d3 d3_src vddio 0 sg13g2_buf_1
VD4 d4_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 40.000n {0} 40.100n {vdd} 60.000n {vdd} 60.100n {0} 100.000n {0} 100.100n {vdd} 120.000n {vdd} 120.100n {0} 140.000n {0} 140.100n {vdd} 180.000n {vdd} 180.100n {0} 200.000n {0} 200.100n {vdd} 220.000n {vdd} 220.100n {0} 260.000n {0} 260.100n {vdd} 280.000n {vdd} 280.100n {0} 300.000n {0} 300.100n {vdd} 340.000n {vdd} 340.100n {0} 360.000n {0} 360.100n {vdd} 380.000n {vdd} 380.100n {0} 420.000n {0} 420.100n {vdd} 440.000n {vdd} 440.100n {0} 460.000n {0} 460.100n {vdd} 500.000n {vdd} 500.100n {0} 520.000n {0} 520.100n {vdd} 540.000n {vdd} 540.100n {0} 580.000n {0} 580.100n {vdd} 600.000n {vdd} 600.100n {0} 620.000n {0} 620.100n {vdd} 660.000n {vdd} 660.100n {0} 680.000n {0} 680.100n {vdd} 700.000n {vdd} 700.100n {0} 740.000n {0} 740.100n {vdd} 760.000n {vdd} 760.100n {0} 780.000n {0} 780.100n {vdd} 820.000n {vdd} 820.100n {0} 840.000n {0} 840.100n {vdd} 860.000n {vdd} 860.100n {0} 900.000n {0} 900.100n {vdd} 920.000n {vdd} 920.100n {0} 940.000n {0} 940.100n {vdd} 980.000n {vdd} 980.100n {0} 1000.000n {0} 1000.100n {vdd} 1020.000n {vdd} 1020.100n {0} 1060.000n {0} 1060.100n {vdd} 1080.000n {vdd} 1080.100n {0} 1100.000n {0} 1100.100n {vdd} 1140.000n {vdd} 1140.100n {0} 1160.000n {0} 1160.100n {vdd} 1180.000n {vdd} 1180.100n {0} 1220.000n {0} 1220.100n {vdd} 1240.000n {vdd} 1240.100n {0} 1260.000n {0} 1260.100n {vdd} 1300.000n {vdd} 1300.100n {0} 1320.000n {0} 1320.100n {vdd} 1340.000n {vdd} 1340.100n {0} 1380.000n {0} 1380.100n {vdd} 1400.000n {vdd} 1400.100n {0} 1420.000n {0} 1420.100n {vdd} 1460.000n {vdd} 1460.100n {0} 1480.000n {0} 1480.100n {vdd} 1500.000n {vdd} 1500.100n {0} 1540.000n {0} 1540.100n {vdd} 1560.000n {vdd} 1560.100n {0} 1580.000n {0} 1580.100n {vdd})
XBD4 d4 d4_src vddio 0 sg13g2_buf_1
VD5 d5_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 40.000n {0} 40.100n {vdd} 60.000n {vdd} 60.100n {0} 100.000n {0} 100.100n {vdd} 120.000n {vdd} 120.100n {0} 140.000n {0} 140.100n {vdd} 180.000n {vdd} 180.100n {0} 200.000n {0} 200.100n {vdd} 220.000n {vdd} 220.100n {0} 260.000n {0} 260.100n {vdd} 280.000n {vdd} 280.100n {0} 300.000n {0} 300.100n {vdd} 340.000n {vdd} 340.100n {0} 360.000n {0} 360.100n {vdd} 380.000n {vdd} 380.100n {0} 420.000n {0} 420.100n {vdd} 440.000n {vdd} 440.100n {0} 460.000n {0} 460.100n {vdd} 500.000n {vdd} 500.100n {0} 520.000n {0} 520.100n {vdd} 540.000n {vdd} 540.100n {0} 580.000n {0} 580.100n {vdd} 600.000n {vdd} 600.100n {0} 620.000n {0} 620.100n {vdd} 660.000n {vdd} 660.100n {0} 680.000n {0} 680.100n {vdd} 700.000n {vdd} 700.100n {0} 740.000n {0} 740.100n {vdd} 760.000n {vdd} 760.100n {0} 780.000n {0} 780.100n {vdd} 820.000n {vdd} 820.100n {0} 840.000n {0} 840.100n {vdd} 860.000n {vdd} 860.100n {0} 900.000n {0} 900.100n {vdd} 920.000n {vdd} 920.100n {0} 940.000n {0} 940.100n {vdd} 980.000n {vdd} 980.100n {0} 1000.000n {0} 1000.100n {vdd} 1020.000n {vdd} 1020.100n {0} 1060.000n {0} 1060.100n {vdd} 1080.000n {vdd} 1080.100n {0} 1100.000n {0} 1100.100n {vdd} 1140.000n {vdd} 1140.100n {0} 1160.000n {0} 1160.100n {vdd} 1180.000n {vdd} 1180.100n {0} 1220.000n {0} 1220.100n {vdd} 1240.000n {vdd} 1240.100n {0} 1260.000n {0} 1260.100n {vdd} 1300.000n {vdd} 1300.100n {0} 1320.000n {0} 1320.100n {vdd} 1340.000n {vdd} 1340.100n {0} 1380.000n {0} 1380.100n {vdd} 1400.000n {vdd} 1400.100n {0} 1420.000n {0} 1420.100n {vdd} 1460.000n {vdd} 1460.100n {0} 1480.000n {0} 1480.100n {vdd} 1500.000n {vdd} 1500.100n {0} 1540.000n {0} 1540.100n {vdd} 1560.000n {vdd} 1560.100n {0} 1580.000n {0} 1580.100n {vdd})
XBD5 d5 d5_src vddio 0 sg13g2_buf_1
VD6 d6_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 40.000n {0} 40.100n {vdd} 60.000n {vdd} 60.100n {0} 100.000n {0} 100.100n {vdd} 120.000n {vdd} 120.100n {0} 140.000n {0} 140.100n {vdd} 180.000n {vdd} 180.100n {0} 200.000n {0} 200.100n {vdd} 220.000n {vdd} 220.100n {0} 260.000n {0} 260.100n {vdd} 280.000n {vdd} 280.100n {0} 300.000n {0} 300.100n {vdd} 340.000n {vdd} 340.100n {0} 360.000n {0} 360.100n {vdd} 380.000n {vdd} 380.100n {0} 420.000n {0} 420.100n {vdd} 440.000n {vdd} 440.100n {0} 460.000n {0} 460.100n {vdd} 500.000n {vdd} 500.100n {0} 520.000n {0} 520.100n {vdd} 540.000n {vdd} 540.100n {0} 580.000n {0} 580.100n {vdd} 600.000n {vdd} 600.100n {0} 620.000n {0} 620.100n {vdd} 660.000n {vdd} 660.100n {0} 680.000n {0} 680.100n {vdd} 700.000n {vdd} 700.100n {0} 740.000n {0} 740.100n {vdd} 760.000n {vdd} 760.100n {0} 780.000n {0} 780.100n {vdd} 820.000n {vdd} 820.100n {0} 840.000n {0} 840.100n {vdd} 860.000n {vdd} 860.100n {0} 900.000n {0} 900.100n {vdd} 920.000n {vdd} 920.100n {0} 940.000n {0} 940.100n {vdd} 980.000n {vdd} 980.100n {0} 1000.000n {0} 1000.100n {vdd} 1020.000n {vdd} 1020.100n {0} 1060.000n {0} 1060.100n {vdd} 1080.000n {vdd} 1080.100n {0} 1100.000n {0} 1100.100n {vdd} 1140.000n {vdd} 1140.100n {0} 1160.000n {0} 1160.100n {vdd} 1180.000n {vdd} 1180.100n {0} 1220.000n {0} 1220.100n {vdd} 1240.000n {vdd} 1240.100n {0} 1260.000n {0} 1260.100n {vdd} 1300.000n {vdd} 1300.100n {0} 1320.000n {0} 1320.100n {vdd} 1340.000n {vdd} 1340.100n {0} 1380.000n {0} 1380.100n {vdd} 1400.000n {vdd} 1400.100n {0} 1420.000n {0} 1420.100n {vdd} 1460.000n {vdd} 1460.100n {0} 1480.000n {0} 1480.100n {vdd} 1500.000n {vdd} 1500.100n {0} 1540.000n {0} 1540.100n {vdd} 1560.000n {vdd} 1560.100n {0} 1580.000n {0} 1580.100n {vdd})
XBD6 d6 d6_src vddio 0 sg13g2_buf_1
VD7 d7_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 40.000n {0} 40.100n {vdd} 60.000n {vdd} 60.100n {0} 100.000n {0} 100.100n {vdd} 120.000n {vdd} 120.100n {0} 140.000n {0} 140.100n {vdd} 180.000n {vdd} 180.100n {0} 200.000n {0} 200.100n {vdd} 220.000n {vdd} 220.100n {0} 260.000n {0} 260.100n {vdd} 280.000n {vdd} 280.100n {0} 300.000n {0} 300.100n {vdd} 340.000n {vdd} 340.100n {0} 360.000n {0} 360.100n {vdd} 380.000n {vdd} 380.100n {0} 420.000n {0} 420.100n {vdd} 440.000n {vdd} 440.100n {0} 460.000n {0} 460.100n {vdd} 500.000n {vdd} 500.100n {0} 520.000n {0} 520.100n {vdd} 540.000n {vdd} 540.100n {0} 580.000n {0} 580.100n {vdd} 600.000n {vdd} 600.100n {0} 620.000n {0} 620.100n {vdd} 660.000n {vdd} 660.100n {0} 680.000n {0} 680.100n {vdd} 700.000n {vdd} 700.100n {0} 740.000n {0} 740.100n {vdd} 760.000n {vdd} 760.100n {0} 780.000n {0} 780.100n {vdd} 820.000n {vdd} 820.100n {0} 840.000n {0} 840.100n {vdd} 860.000n {vdd} 860.100n {0} 900.000n {0} 900.100n {vdd} 920.000n {vdd} 920.100n {0} 940.000n {0} 940.100n {vdd} 980.000n {vdd} 980.100n {0} 1000.000n {0} 1000.100n {vdd} 1020.000n {vdd} 1020.100n {0} 1060.000n {0} 1060.100n {vdd} 1080.000n {vdd} 1080.100n {0} 1100.000n {0} 1100.100n {vdd} 1140.000n {vdd} 1140.100n {0} 1160.000n {0} 1160.100n {vdd} 1180.000n {vdd} 1180.100n {0} 1220.000n {0} 1220.100n {vdd} 1240.000n {vdd} 1240.100n {0} 1260.000n {0} 1260.100n {vdd} 1300.000n {vdd} 1300.100n {0} 1320.000n {0} 1320.100n {vdd} 1340.000n {vdd} 1340.100n {0} 1380.000n {0} 1380.100n {vdd} 1400.000n {vdd} 1400.100n {0} 1420.000n {0} 1420.100n {vdd} 1460.000n {vdd} 1460.100n {0} 1480.000n {0} 1480.100n {vdd} 1500.000n {vdd} 1500.100n {0} 1540.000n {0} 1540.100n {vdd} 1560.000n {vdd} 1560.100n {0} 1580.000n {0} 1580.100n {vdd})
XBD7 d7 d7_src vddio 0 sg13g2_buf_1
VD8 d8_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 40.000n {0} 40.100n {vdd} 60.000n {vdd} 60.100n {0} 100.000n {0} 100.100n {vdd} 120.000n {vdd} 120.100n {0} 140.000n {0} 140.100n {vdd} 180.000n {vdd} 180.100n {0} 200.000n {0} 200.100n {vdd} 220.000n {vdd} 220.100n {0} 260.000n {0} 260.100n {vdd} 280.000n {vdd} 280.100n {0} 300.000n {0} 300.100n {vdd} 340.000n {vdd} 340.100n {0} 360.000n {0} 360.100n {vdd} 380.000n {vdd} 380.100n {0} 420.000n {0} 420.100n {vdd} 440.000n {vdd} 440.100n {0} 460.000n {0} 460.100n {vdd} 500.000n {vdd} 500.100n {0} 520.000n {0} 520.100n {vdd} 540.000n {vdd} 540.100n {0} 580.000n {0} 580.100n {vdd} 600.000n {vdd} 600.100n {0} 620.000n {0} 620.100n {vdd} 660.000n {vdd} 660.100n {0} 680.000n {0} 680.100n {vdd} 700.000n {vdd} 700.100n {0} 740.000n {0} 740.100n {vdd} 760.000n {vdd} 760.100n {0} 780.000n {0} 780.100n {vdd} 820.000n {vdd} 820.100n {0} 840.000n {0} 840.100n {vdd} 860.000n {vdd} 860.100n {0} 900.000n {0} 900.100n {vdd} 920.000n {vdd} 920.100n {0} 940.000n {0} 940.100n {vdd} 980.000n {vdd} 980.100n {0} 1000.000n {0} 1000.100n {vdd} 1020.000n {vdd} 1020.100n {0} 1060.000n {0} 1060.100n {vdd} 1080.000n {vdd} 1080.100n {0} 1100.000n {0} 1100.100n {vdd} 1140.000n {vdd} 1140.100n {0} 1160.000n {0} 1160.100n {vdd} 1180.000n {vdd} 1180.100n {0} 1220.000n {0} 1220.100n {vdd} 1240.000n {vdd} 1240.100n {0} 1260.000n {0} 1260.100n {vdd} 1300.000n {vdd} 1300.100n {0} 1320.000n {0} 1320.100n {vdd} 1340.000n {vdd} 1340.100n {0} 1380.000n {0} 1380.100n {vdd} 1400.000n {vdd} 1400.100n {0} 1420.000n {0} 1420.100n {vdd} 1460.000n {vdd} 1460.100n {0} 1480.000n {0} 1480.100n {vdd} 1500.000n {vdd} 1500.100n {0} 1540.000n {0} 1540.100n {vdd} 1560.000n {vdd} 1560.100n {0} 1580.000n {0} 1580.100n {vdd})
XBD8 d8 d8_src vddio 0 sg13g2_buf_1
VD9 d9_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 40.000n {0} 40.100n {vdd} 60.000n {vdd} 60.100n {0} 100.000n {0} 100.100n {vdd} 120.000n {vdd} 120.100n {0} 140.000n {0} 140.100n {vdd} 180.000n {vdd} 180.100n {0} 200.000n {0} 200.100n {vdd} 220.000n {vdd} 220.100n {0} 260.000n {0} 260.100n {vdd} 280.000n {vdd} 280.100n {0} 300.000n {0} 300.100n {vdd} 340.000n {vdd} 340.100n {0} 360.000n {0} 360.100n {vdd} 380.000n {vdd} 380.100n {0} 420.000n {0} 420.100n {vdd} 440.000n {vdd} 440.100n {0} 460.000n {0} 460.100n {vdd} 500.000n {vdd} 500.100n {0} 520.000n {0} 520.100n {vdd} 540.000n {vdd} 540.100n {0} 580.000n {0} 580.100n {vdd} 600.000n {vdd} 600.100n {0} 620.000n {0} 620.100n {vdd} 660.000n {vdd} 660.100n {0} 680.000n {0} 680.100n {vdd} 700.000n {vdd} 700.100n {0} 740.000n {0} 740.100n {vdd} 760.000n {vdd} 760.100n {0} 780.000n {0} 780.100n {vdd} 820.000n {vdd} 820.100n {0} 840.000n {0} 840.100n {vdd} 860.000n {vdd} 860.100n {0} 900.000n {0} 900.100n {vdd} 920.000n {vdd} 920.100n {0} 940.000n {0} 940.100n {vdd} 980.000n {vdd} 980.100n {0} 1000.000n {0} 1000.100n {vdd} 1020.000n {vdd} 1020.100n {0} 1060.000n {0} 1060.100n {vdd} 1080.000n {vdd} 1080.100n {0} 1100.000n {0} 1100.100n {vdd} 1140.000n {vdd} 1140.100n {0} 1160.000n {0} 1160.100n {vdd} 1180.000n {vdd} 1180.100n {0} 1220.000n {0} 1220.100n {vdd} 1240.000n {vdd} 1240.100n {0} 1260.000n {0} 1260.100n {vdd} 1300.000n {vdd} 1300.100n {0} 1320.000n {0} 1320.100n {vdd} 1340.000n {vdd} 1340.100n {0} 1380.000n {0} 1380.100n {vdd} 1400.000n {vdd} 1400.100n {0} 1420.000n {0} 1420.100n {vdd} 1460.000n {vdd} 1460.100n {0} 1480.000n {0} 1480.100n {vdd} 1500.000n {vdd} 1500.100n {0} 1540.000n {0} 1540.100n {vdd} 1560.000n {vdd} 1560.100n {0} 1580.000n {0} 1580.100n {vdd})
XBD9 d9 d9_src vddio 0 sg13g2_buf_1
VD10 d10_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 40.000n {0} 40.100n {vdd} 60.000n {vdd} 60.100n {0} 100.000n {0} 100.100n {vdd} 120.000n {vdd} 120.100n {0} 140.000n {0} 140.100n {vdd} 180.000n {vdd} 180.100n {0} 200.000n {0} 200.100n {vdd} 220.000n {vdd} 220.100n {0} 260.000n {0} 260.100n {vdd} 280.000n {vdd} 280.100n {0} 300.000n {0} 300.100n {vdd} 340.000n {vdd} 340.100n {0} 360.000n {0} 360.100n {vdd} 380.000n {vdd} 380.100n {0} 420.000n {0} 420.100n {vdd} 440.000n {vdd} 440.100n {0} 460.000n {0} 460.100n {vdd} 500.000n {vdd} 500.100n {0} 520.000n {0} 520.100n {vdd} 540.000n {vdd} 540.100n {0} 580.000n {0} 580.100n {vdd} 600.000n {vdd} 600.100n {0} 620.000n {0} 620.100n {vdd} 660.000n {vdd} 660.100n {0} 680.000n {0} 680.100n {vdd} 700.000n {vdd} 700.100n {0} 740.000n {0} 740.100n {vdd} 760.000n {vdd} 760.100n {0} 780.000n {0} 780.100n {vdd} 820.000n {vdd} 820.100n {0} 840.000n {0} 840.100n {vdd} 860.000n {vdd} 860.100n {0} 900.000n {0} 900.100n {vdd} 920.000n {vdd} 920.100n {0} 940.000n {0} 940.100n {vdd} 980.000n {vdd} 980.100n {0} 1000.000n {0} 1000.100n {vdd} 1020.000n {vdd} 1020.100n {0} 1060.000n {0} 1060.100n {vdd} 1080.000n {vdd} 1080.100n {0} 1100.000n {0} 1100.100n {vdd} 1140.000n {vdd} 1140.100n {0} 1160.000n {0} 1160.100n {vdd} 1180.000n {vdd} 1180.100n {0} 1220.000n {0} 1220.100n {vdd} 1240.000n {vdd} 1240.100n {0} 1260.000n {0} 1260.100n {vdd} 1300.000n {vdd} 1300.100n {0} 1320.000n {0} 1320.100n {vdd} 1340.000n {vdd} 1340.100n {0} 1380.000n {0} 1380.100n {vdd} 1400.000n {vdd} 1400.100n {0} 1420.000n {0} 1420.100n {vdd} 1460.000n {vdd} 1460.100n {0} 1480.000n {0} 1480.100n {vdd} 1500.000n {vdd} 1500.100n {0} 1540.000n {0} 1540.100n {vdd} 1560.000n {vdd} 1560.100n {0} 1580.000n {0} 1580.100n {vdd})
XBD10 d10 d10_src vddio 0 sg13g2_buf_1
VD11 d11_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 40.000n {0} 40.100n {vdd} 60.000n {vdd} 60.100n {0} 100.000n {0} 100.100n {vdd} 120.000n {vdd} 120.100n {0} 140.000n {0} 140.100n {vdd} 180.000n {vdd} 180.100n {0} 200.000n {0} 200.100n {vdd} 220.000n {vdd} 220.100n {0} 260.000n {0} 260.100n {vdd} 280.000n {vdd} 280.100n {0} 300.000n {0} 300.100n {vdd} 340.000n {vdd} 340.100n {0} 360.000n {0} 360.100n {vdd} 380.000n {vdd} 380.100n {0} 420.000n {0} 420.100n {vdd} 440.000n {vdd} 440.100n {0} 460.000n {0} 460.100n {vdd} 500.000n {vdd} 500.100n {0} 520.000n {0} 520.100n {vdd} 540.000n {vdd} 540.100n {0} 580.000n {0} 580.100n {vdd} 600.000n {vdd} 600.100n {0} 620.000n {0} 620.100n {vdd} 660.000n {vdd} 660.100n {0} 680.000n {0} 680.100n {vdd} 700.000n {vdd} 700.100n {0} 740.000n {0} 740.100n {vdd} 760.000n {vdd} 760.100n {0} 780.000n {0} 780.100n {vdd} 820.000n {vdd} 820.100n {0} 840.000n {0} 840.100n {vdd} 860.000n {vdd} 860.100n {0} 900.000n {0} 900.100n {vdd} 920.000n {vdd} 920.100n {0} 940.000n {0} 940.100n {vdd} 980.000n {vdd} 980.100n {0} 1000.000n {0} 1000.100n {vdd} 1020.000n {vdd} 1020.100n {0} 1060.000n {0} 1060.100n {vdd} 1080.000n {vdd} 1080.100n {0} 1100.000n {0} 1100.100n {vdd} 1140.000n {vdd} 1140.100n {0} 1160.000n {0} 1160.100n {vdd} 1180.000n {vdd} 1180.100n {0} 1220.000n {0} 1220.100n {vdd} 1240.000n {vdd} 1240.100n {0} 1260.000n {0} 1260.100n {vdd} 1300.000n {vdd} 1300.100n {0} 1320.000n {0} 1320.100n {vdd} 1340.000n {vdd} 1340.100n {0} 1380.000n {0} 1380.100n {vdd} 1400.000n {vdd} 1400.100n {0} 1420.000n {0} 1420.100n {vdd} 1460.000n {vdd} 1460.100n {0} 1480.000n {0} 1480.100n {vdd} 1500.000n {vdd} 1500.100n {0} 1540.000n {0} 1540.100n {vdd} 1560.000n {vdd} 1560.100n {0} 1580.000n {0} 1580.100n {vdd})
XBD11 d11 d11_src vddio 0 sg13g2_buf_1
VD12 d12_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 40.000n {0} 40.100n {vdd} 60.000n {vdd} 60.100n {0} 100.000n {0} 100.100n {vdd} 120.000n {vdd} 120.100n {0} 140.000n {0} 140.100n {vdd} 180.000n {vdd} 180.100n {0} 200.000n {0} 200.100n {vdd} 220.000n {vdd} 220.100n {0} 260.000n {0} 260.100n {vdd} 280.000n {vdd} 280.100n {0} 300.000n {0} 300.100n {vdd} 340.000n {vdd} 340.100n {0} 360.000n {0} 360.100n {vdd} 380.000n {vdd} 380.100n {0} 420.000n {0} 420.100n {vdd} 440.000n {vdd} 440.100n {0} 460.000n {0} 460.100n {vdd} 500.000n {vdd} 500.100n {0} 520.000n {0} 520.100n {vdd} 540.000n {vdd} 540.100n {0} 580.000n {0} 580.100n {vdd} 600.000n {vdd} 600.100n {0} 620.000n {0} 620.100n {vdd} 660.000n {vdd} 660.100n {0} 680.000n {0} 680.100n {vdd} 700.000n {vdd} 700.100n {0} 740.000n {0} 740.100n {vdd} 760.000n {vdd} 760.100n {0} 780.000n {0} 780.100n {vdd} 820.000n {vdd} 820.100n {0} 840.000n {0} 840.100n {vdd} 860.000n {vdd} 860.100n {0} 900.000n {0} 900.100n {vdd} 920.000n {vdd} 920.100n {0} 940.000n {0} 940.100n {vdd} 980.000n {vdd} 980.100n {0} 1000.000n {0} 1000.100n {vdd} 1020.000n {vdd} 1020.100n {0} 1060.000n {0} 1060.100n {vdd} 1080.000n {vdd} 1080.100n {0} 1100.000n {0} 1100.100n {vdd} 1140.000n {vdd} 1140.100n {0} 1160.000n {0} 1160.100n {vdd} 1180.000n {vdd} 1180.100n {0} 1220.000n {0} 1220.100n {vdd} 1240.000n {vdd} 1240.100n {0} 1260.000n {0} 1260.100n {vdd} 1300.000n {vdd} 1300.100n {0} 1320.000n {0} 1320.100n {vdd} 1340.000n {vdd} 1340.100n {0} 1380.000n {0} 1380.100n {vdd} 1400.000n {vdd} 1400.100n {0} 1420.000n {0} 1420.100n {vdd} 1460.000n {vdd} 1460.100n {0} 1480.000n {0} 1480.100n {vdd} 1500.000n {vdd} 1500.100n {0} 1540.000n {0} 1540.100n {vdd} 1560.000n {vdd} 1560.100n {0} 1580.000n {0} 1580.100n {vdd})
XBD12 d12 d12_src vddio 0 sg13g2_buf_1
VD13 d13_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 40.000n {0} 40.100n {vdd} 60.000n {vdd} 60.100n {0} 100.000n {0} 100.100n {vdd} 120.000n {vdd} 120.100n {0} 140.000n {0} 140.100n {vdd} 180.000n {vdd} 180.100n {0} 200.000n {0} 200.100n {vdd} 220.000n {vdd} 220.100n {0} 260.000n {0} 260.100n {vdd} 280.000n {vdd} 280.100n {0} 300.000n {0} 300.100n {vdd} 340.000n {vdd} 340.100n {0} 360.000n {0} 360.100n {vdd} 380.000n {vdd} 380.100n {0} 420.000n {0} 420.100n {vdd} 440.000n {vdd} 440.100n {0} 460.000n {0} 460.100n {vdd} 500.000n {vdd} 500.100n {0} 520.000n {0} 520.100n {vdd} 540.000n {vdd} 540.100n {0} 580.000n {0} 580.100n {vdd} 600.000n {vdd} 600.100n {0} 620.000n {0} 620.100n {vdd} 660.000n {vdd} 660.100n {0} 680.000n {0} 680.100n {vdd} 700.000n {vdd} 700.100n {0} 740.000n {0} 740.100n {vdd} 760.000n {vdd} 760.100n {0} 780.000n {0} 780.100n {vdd} 820.000n {vdd} 820.100n {0} 840.000n {0} 840.100n {vdd} 860.000n {vdd} 860.100n {0} 900.000n {0} 900.100n {vdd} 920.000n {vdd} 920.100n {0} 940.000n {0} 940.100n {vdd} 980.000n {vdd} 980.100n {0} 1000.000n {0} 1000.100n {vdd} 1020.000n {vdd} 1020.100n {0} 1060.000n {0} 1060.100n {vdd} 1080.000n {vdd} 1080.100n {0} 1100.000n {0} 1100.100n {vdd} 1140.000n {vdd} 1140.100n {0} 1160.000n {0} 1160.100n {vdd} 1180.000n {vdd} 1180.100n {0} 1220.000n {0} 1220.100n {vdd} 1240.000n {vdd} 1240.100n {0} 1260.000n {0} 1260.100n {vdd} 1300.000n {vdd} 1300.100n {0} 1320.000n {0} 1320.100n {vdd} 1340.000n {vdd} 1340.100n {0} 1380.000n {0} 1380.100n {vdd} 1400.000n {vdd} 1400.100n {0} 1420.000n {0} 1420.100n {vdd} 1460.000n {vdd} 1460.100n {0} 1480.000n {0} 1480.100n {vdd} 1500.000n {vdd} 1500.100n {0} 1540.000n {0} 1540.100n {vdd} 1560.000n {vdd} 1560.100n {0} 1580.000n {0} 1580.100n {vdd})
XBD13 d13 d13_src vddio 0 sg13g2_buf_1
VD14 d14_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 40.000n {0} 40.100n {vdd} 60.000n {vdd} 60.100n {0} 100.000n {0} 100.100n {vdd} 120.000n {vdd} 120.100n {0} 140.000n {0} 140.100n {vdd} 180.000n {vdd} 180.100n {0} 200.000n {0} 200.100n {vdd} 220.000n {vdd} 220.100n {0} 260.000n {0} 260.100n {vdd} 280.000n {vdd} 280.100n {0} 300.000n {0} 300.100n {vdd} 340.000n {vdd} 340.100n {0} 360.000n {0} 360.100n {vdd} 380.000n {vdd} 380.100n {0} 420.000n {0} 420.100n {vdd} 440.000n {vdd} 440.100n {0} 460.000n {0} 460.100n {vdd} 500.000n {vdd} 500.100n {0} 520.000n {0} 520.100n {vdd} 540.000n {vdd} 540.100n {0} 580.000n {0} 580.100n {vdd} 600.000n {vdd} 600.100n {0} 620.000n {0} 620.100n {vdd} 660.000n {vdd} 660.100n {0} 680.000n {0} 680.100n {vdd} 700.000n {vdd} 700.100n {0} 740.000n {0} 740.100n {vdd} 760.000n {vdd} 760.100n {0} 780.000n {0} 780.100n {vdd} 820.000n {vdd} 820.100n {0} 840.000n {0} 840.100n {vdd} 860.000n {vdd} 860.100n {0} 900.000n {0} 900.100n {vdd} 920.000n {vdd} 920.100n {0} 940.000n {0} 940.100n {vdd} 980.000n {vdd} 980.100n {0} 1000.000n {0} 1000.100n {vdd} 1020.000n {vdd} 1020.100n {0} 1060.000n {0} 1060.100n {vdd} 1080.000n {vdd} 1080.100n {0} 1100.000n {0} 1100.100n {vdd} 1140.000n {vdd} 1140.100n {0} 1160.000n {0} 1160.100n {vdd} 1180.000n {vdd} 1180.100n {0} 1220.000n {0} 1220.100n {vdd} 1240.000n {vdd} 1240.100n {0} 1260.000n {0} 1260.100n {vdd} 1300.000n {vdd} 1300.100n {0} 1320.000n {0} 1320.100n {vdd} 1340.000n {vdd} 1340.100n {0} 1380.000n {0} 1380.100n {vdd} 1400.000n {vdd} 1400.100n {0} 1420.000n {0} 1420.100n {vdd} 1460.000n {vdd} 1460.100n {0} 1480.000n {0} 1480.100n {vdd} 1500.000n {vdd} 1500.100n {0} 1540.000n {0} 1540.100n {vdd} 1560.000n {vdd} 1560.100n {0} 1580.000n {0} 1580.100n {vdd})
XBD14 d14 d14_src vddio 0 sg13g2_buf_1
VD15 d15_src 0 pwl(0 0 1.000n {0} 1.100n {vdd} 20.000n {vdd} 20.100n {0} 40.000n {0} 40.100n {vdd} 60.000n {vdd} 60.100n {0} 100.000n {0} 100.100n {vdd} 120.000n {vdd} 120.100n {0} 140.000n {0} 140.100n {vdd} 180.000n {vdd} 180.100n {0} 200.000n {0} 200.100n {vdd} 220.000n {vdd} 220.100n {0} 260.000n {0} 260.100n {vdd} 280.000n {vdd} 280.100n {0} 300.000n {0} 300.100n {vdd} 340.000n {vdd} 340.100n {0} 360.000n {0} 360.100n {vdd} 380.000n {vdd} 380.100n {0} 420.000n {0} 420.100n {vdd} 440.000n {vdd} 440.100n {0} 460.000n {0} 460.100n {vdd} 500.000n {vdd} 500.100n {0} 520.000n {0} 520.100n {vdd} 540.000n {vdd} 540.100n {0} 580.000n {0} 580.100n {vdd} 600.000n {vdd} 600.100n {0} 620.000n {0} 620.100n {vdd} 660.000n {vdd} 660.100n {0} 680.000n {0} 680.100n {vdd} 700.000n {vdd} 700.100n {0} 740.000n {0} 740.100n {vdd} 760.000n {vdd} 760.100n {0} 780.000n {0} 780.100n {vdd} 820.000n {vdd} 820.100n {0} 840.000n {0} 840.100n {vdd} 860.000n {vdd} 860.100n {0} 900.000n {0} 900.100n {vdd} 920.000n {vdd} 920.100n {0} 940.000n {0} 940.100n {vdd} 980.000n {vdd} 980.100n {0} 1000.000n {0} 1000.100n {vdd} 1020.000n {vdd} 1020.100n {0} 1060.000n {0} 1060.100n {vdd} 1080.000n {vdd} 1080.100n {0} 1100.000n {0} 1100.100n {vdd} 1140.000n {vdd} 1140.100n {0} 1160.000n {0} 1160.100n {vdd} 1180.000n {vdd} 1180.100n {0} 1220.000n {0} 1220.100n {vdd} 1240.000n {vdd} 1240.100n {0} 1260.000n {0} 1260.100n {vdd} 1300.000n {vdd} 1300.100n {0} 1320.000n {0} 1320.100n {vdd} 1340.000n {vdd} 1340.100n {0} 1380.000n {0} 1380.100n {vdd} 1400.000n {vdd} 1400.100n {0} 1420.000n {0} 1420.100n {vdd} 1460.000n {vdd} 1460.100n {0} 1480.000n {0} 1480.100n {vdd} 1500.000n {vdd} 1500.100n {0} 1540.000n {0} 1540.100n {vdd} 1560.000n {vdd} 1560.100n {0} 1580.000n {0} 1580.100n {vdd})
XBD15 d15 d15_src vddio 0 sg13g2_buf_1

* trim pins, from the committed table unless a cycle sets its own code
VTRIM0 trim0_src 0 {trim_bit0*vdd}
XBTRIM0 trim0 trim0_src vddio 0 sg13g2_buf_1
VTRIM1 trim1_src 0 {trim_bit1*vdd}
XBTRIM1 trim1 trim1_src vddio 0 sg13g2_buf_1
VTRIM2 trim2_src 0 {trim_bit2*vdd}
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

.save v(q15) v(vdd)
.option method=gear reltol=1e-3
.tran 0.03n 1611.0n uic

.control
run
meas tran vddnow find v(vdd) at=2n
let half = 0.5*vddnow
let reads_correct = 0
meas tran qr2 find v(q15) at=54.000n
meas tran qr3 find v(q15) at=74.000n
if (qr2 > 0.8*vddnow) & (qr3 < 0.2*vddnow)
  let reads_correct = reads_correct + 1
end
meas tran qr6 find v(q15) at=134.000n
meas tran qr7 find v(q15) at=154.000n
if (qr6 < 0.2*vddnow) & (qr7 > 0.8*vddnow)
  let reads_correct = reads_correct + 1
end
meas tran qr10 find v(q15) at=214.000n
meas tran qr11 find v(q15) at=234.000n
if (qr10 > 0.8*vddnow) & (qr11 < 0.2*vddnow)
  let reads_correct = reads_correct + 1
end
meas tran qr14 find v(q15) at=294.000n
meas tran qr15 find v(q15) at=314.000n
if (qr14 < 0.2*vddnow) & (qr15 > 0.8*vddnow)
  let reads_correct = reads_correct + 1
end
meas tran qr18 find v(q15) at=374.000n
meas tran qr19 find v(q15) at=394.000n
if (qr18 > 0.8*vddnow) & (qr19 < 0.2*vddnow)
  let reads_correct = reads_correct + 1
end
meas tran qr22 find v(q15) at=454.000n
meas tran qr23 find v(q15) at=474.000n
if (qr22 < 0.2*vddnow) & (qr23 > 0.8*vddnow)
  let reads_correct = reads_correct + 1
end
meas tran qr26 find v(q15) at=534.000n
meas tran qr27 find v(q15) at=554.000n
if (qr26 > 0.8*vddnow) & (qr27 < 0.2*vddnow)
  let reads_correct = reads_correct + 1
end
meas tran qr30 find v(q15) at=614.000n
meas tran qr31 find v(q15) at=634.000n
if (qr30 < 0.2*vddnow) & (qr31 > 0.8*vddnow)
  let reads_correct = reads_correct + 1
end
meas tran qr34 find v(q15) at=694.000n
meas tran qr35 find v(q15) at=714.000n
if (qr34 > 0.8*vddnow) & (qr35 < 0.2*vddnow)
  let reads_correct = reads_correct + 1
end
meas tran qr38 find v(q15) at=774.000n
meas tran qr39 find v(q15) at=794.000n
if (qr38 < 0.2*vddnow) & (qr39 > 0.8*vddnow)
  let reads_correct = reads_correct + 1
end
meas tran qr42 find v(q15) at=854.000n
meas tran qr43 find v(q15) at=874.000n
if (qr42 > 0.8*vddnow) & (qr43 < 0.2*vddnow)
  let reads_correct = reads_correct + 1
end
meas tran qr46 find v(q15) at=934.000n
meas tran qr47 find v(q15) at=954.000n
if (qr46 < 0.2*vddnow) & (qr47 > 0.8*vddnow)
  let reads_correct = reads_correct + 1
end
meas tran qr50 find v(q15) at=1014.000n
meas tran qr51 find v(q15) at=1034.000n
if (qr50 > 0.8*vddnow) & (qr51 < 0.2*vddnow)
  let reads_correct = reads_correct + 1
end
meas tran qr54 find v(q15) at=1094.000n
meas tran qr55 find v(q15) at=1114.000n
if (qr54 < 0.2*vddnow) & (qr55 > 0.8*vddnow)
  let reads_correct = reads_correct + 1
end
meas tran qr58 find v(q15) at=1174.000n
meas tran qr59 find v(q15) at=1194.000n
if (qr58 > 0.8*vddnow) & (qr59 < 0.2*vddnow)
  let reads_correct = reads_correct + 1
end
meas tran qr62 find v(q15) at=1254.000n
meas tran qr63 find v(q15) at=1274.000n
if (qr62 < 0.2*vddnow) & (qr63 > 0.8*vddnow)
  let reads_correct = reads_correct + 1
end
meas tran qr66 find v(q15) at=1334.000n
meas tran qr67 find v(q15) at=1354.000n
if (qr66 > 0.8*vddnow) & (qr67 < 0.2*vddnow)
  let reads_correct = reads_correct + 1
end
meas tran qr70 find v(q15) at=1414.000n
meas tran qr71 find v(q15) at=1434.000n
if (qr70 < 0.2*vddnow) & (qr71 > 0.8*vddnow)
  let reads_correct = reads_correct + 1
end
meas tran qr74 find v(q15) at=1494.000n
meas tran qr75 find v(q15) at=1514.000n
if (qr74 > 0.8*vddnow) & (qr75 < 0.2*vddnow)
  let reads_correct = reads_correct + 1
end
meas tran qr78 find v(q15) at=1574.000n
meas tran qr79 find v(q15) at=1594.000n
if (qr78 < 0.2*vddnow) & (qr79 > 0.8*vddnow)
  let reads_correct = reads_correct + 1
end
print reads_correct
.endc
.end
