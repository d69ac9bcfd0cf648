v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NAND3/NOR3 dynamic sense amplifier} -460 -300 0 0 0.6 0.6 {}
T {NAND3 pair} -80 -200 0 0 0.5 0.5 {}
T {NOR3 pair} -80 600 0 0 0.5 0.5 {}
T {opposing input, small and long
to limit offset at the handover} 30 40 0 0 0.2 0.2 {}
T {cross-coupled pull-up, 4/0.2, strong,
so the stage regenerates at ss with
bitlines at VDD. At 2.8/0.4 its share
halved, but near the trip point the
outputs hung until SAE fell} 330 40 0 0 0.2 0.2 {}
T {precharges the output, small,
so SAE kicks little charge onto
the output as it rises} 630 40 0 0 0.2 0.2 {}
T {cross-coupled, regeneration. Next to
the output, so it waits until the input
below has set the split; 3.2 um2 for the
offset with the bitlines at VDD, where
it shares the budget with the input} 160 175 0 0 0.2 0.2 {}
T {input, 1.2 um2, long enough to stay
in saturation while the tail current
splits between the two sides} 160 315 0 0 0.2 0.2 {}
T {no precharge of the inner nodes. They
recharge through the stack while SAE is
low, so the clock and cross-coupled
devices never race the input at SAE} 640 215 0 0 0.2 0.2 {}
T {opposing input, small and long
to limit offset at the handover} 1030 40 0 0 0.2 0.2 {}
T {cross-coupled pull-up, 4/0.2, strong,
so the stage regenerates at ss with
bitlines at VDD. At 2.8/0.4 its share
halved, but near the trip point the
outputs hung until SAE fell} 1330 40 0 0 0.2 0.2 {}
T {precharges the output, small,
so SAE kicks little charge onto
the output as it rises} 1630 40 0 0 0.2 0.2 {}
T {cross-coupled, regeneration. Next to
the output, so it waits until the input
below has set the split; 3.2 um2 for the
offset with the bitlines at VDD, where
it shares the budget with the input} 1160 175 0 0 0.2 0.2 {}
T {input, 1.2 um2, long enough to stay
in saturation while the tail current
splits between the two sides} 1160 315 0 0 0.2 0.2 {}
T {no precharge of the inner nodes. They
recharge through the stack while SAE is
low, so the clock and cross-coupled
devices never race the input at SAE} 1640 215 0 0 0.2 0.2 {}
T {clock device at VDD} 160 735 0 0 0.2 0.2 {}
T {cross-coupled, regeneration} 160 875 0 0 0.2 0.2 {}
T {input next to the output,
1 um2 for 2.2 mV a device} 160 1015 0 0 0.2 0.2 {}
T {holds the node under the input
at ground while SAE_N is high} 640 975 0 0 0.2 0.2 {}
T {opposing input, small and long
to limit offset at the handover} 30 1265 0 0 0.2 0.2 {}
T {cross-coupled pull-down, weak and
long, so its threshold hardly sets
when regeneration starts} 330 1265 0 0 0.2 0.2 {}
T {holds the output low
while SAE_N is high} 630 1265 0 0 0.2 0.2 {}
T {clock device at VDD} 1160 735 0 0 0.2 0.2 {}
T {cross-coupled, regeneration} 1160 875 0 0 0.2 0.2 {}
T {input next to the output,
1 um2 for 2.2 mV a device} 1160 1015 0 0 0.2 0.2 {}
T {holds the node under the input
at ground while SAE_N is high} 1640 975 0 0 0.2 0.2 {}
T {opposing input, small and long
to limit offset at the handover} 1030 1265 0 0 0.2 0.2 {}
T {cross-coupled pull-down, weak and
long, so its threshold hardly sets
when regeneration starts} 1330 1265 0 0 0.2 0.2 {}
T {holds the output low
while SAE_N is high} 1630 1265 0 0 0.2 0.2 {}
T {Stage output inverters} -80 1360 0 0 0.5 0.5 {}
T {SR latch} -80 2270 0 0 0.5 0.5 {}
T {Q buffer} 1920 2500 0 0 0.5 0.5 {}
T {stage output inverter, skewed up.
Only its rising output times the read} 110 1480 0 0 0.2 0.2 {}
T {stage output inverter, 1.5 times
minimum, for the wire to the latch} 110 1640 0 0 0.2 0.2 {}
T {stage output inverter, skewed up.
Only its rising output times the read} 610 1480 0 0 0.2 0.2 {}
T {stage output inverter, 1.5 times
minimum, for the wire to the latch} 610 1640 0 0 0.2 0.2 {}
T {stage output inverter, 1.5 times
minimum, for the wire to the latch} 1110 1480 0 0 0.2 0.2 {}
T {stage output inverter, skewed down.
Only its falling output times the read} 1110 1640 0 0 0.2 0.2 {}
T {stage output inverter, 1.5 times
minimum, for the wire to the latch} 1610 1480 0 0 0.2 0.2 {}
T {stage output inverter, skewed down.
Only its falling output times the read} 1610 1640 0 0 0.2 0.2 {}
T {three PMOS in series into the latch
node's wire. Q falling is the slower read} 30 2480 0 0 0.2 0.2 {}
T {three PMOS in series into the latch
node's wire. Q falling is the slower read} 330 2480 0 0 0.2 0.2 {}
T {three PMOS in series into the latch
node's wire. Q falling is the slower read} 30 2680 0 0 0.2 0.2 {}
T {three PMOS in series into the latch
node's wire. Q falling is the slower read} 330 2680 0 0 0.2 0.2 {}
T {three PMOS in series into the latch
node's wire. Q falling is the slower read} 30 2880 0 0 0.2 0.2 {}
T {set or reset counts only while the stage's
other output is high. Two in series into
the latch node's wire} 30 3070 0 0 0.2 0.2 {}
T {set or reset counts only while the stage's
other output is high. Two in series into
the latch node's wire} 30 3210 0 0 0.2 0.2 {}
T {set or reset counts only while the stage's
other output is high. Two in series into
the latch node's wire} 330 3070 0 0 0.2 0.2 {}
T {set or reset counts only while the stage's
other output is high. Two in series into
the latch node's wire} 330 3210 0 0 0.2 0.2 {}
T {weak latch feedback} 630 3070 0 0 0.2 0.2 {}
T {three PMOS in series into the latch
node's wire. Q falling is the slower read} 1030 2480 0 0 0.2 0.2 {}
T {three PMOS in series into the latch
node's wire. Q falling is the slower read} 1330 2480 0 0 0.2 0.2 {}
T {three PMOS in series into the latch
node's wire. Q falling is the slower read} 1030 2680 0 0 0.2 0.2 {}
T {three PMOS in series into the latch
node's wire. Q falling is the slower read} 1330 2680 0 0 0.2 0.2 {}
T {three PMOS in series into the latch
node's wire. Q falling is the slower read} 1030 2880 0 0 0.2 0.2 {}
T {set or reset counts only while the stage's
other output is high. Two in series into
the latch node's wire} 1030 3070 0 0 0.2 0.2 {}
T {set or reset counts only while the stage's
other output is high. Two in series into
the latch node's wire} 1030 3210 0 0 0.2 0.2 {}
T {set or reset counts only while the stage's
other output is high. Two in series into
the latch node's wire} 1330 3070 0 0 0.2 0.2 {}
T {set or reset counts only while the stage's
other output is high. Two in series into
the latch node's wire} 1330 3210 0 0 0.2 0.2 {}
T {weak latch feedback} 1630 3070 0 0 0.2 0.2 {}
T {Q buffer, drives a kit
buffer input and 10 fF} 2110 2620 0 0 0.2 0.2 {}
T {Q buffer, drives a kit
buffer input and 10 fF} 2110 2780 0 0 0.2 0.2 {}
T {clock device at ground, shared by both
NAND3 gates, so its threshold is common
and the inputs steer one tail current.
It carries no offset, so it is short and
narrow to keep the load on SAE small} 160 455 0 0 0.2 0.2 {}
T {true polarity for the latch, so
no latch gate loads a stage output} 110 1880 0 0 0.2 0.2 {}
T {same size as the stage output
inverter, drives two latch gates} 110 2040 0 0 0.2 0.2 {}
T {true polarity for the latch, so
no latch gate loads a stage output} 610 1880 0 0 0.2 0.2 {}
T {same size as the stage output
inverter, drives two latch gates} 610 2040 0 0 0.2 0.2 {}
T {true polarity for the latch, so
no latch gate loads a stage output} 1110 1880 0 0 0.2 0.2 {}
T {same size as the stage output
inverter, drives two latch gates} 1110 2040 0 0 0.2 0.2 {}
T {true polarity for the latch, so
no latch gate loads a stage output} 1610 1880 0 0 0.2 0.2 {}
T {same size as the stage output
inverter, drives two latch gates} 1610 2040 0 0 0.2 0.2 {}
N 20 -70 20 0 {}
N 20 30 20 90 {}
N -40 0 -20 0 {}
N 320 -70 320 0 {}
N 320 30 320 90 {}
N 260 0 280 0 {}
N 620 -70 620 0 {}
N 620 30 620 90 {}
N 560 0 580 0 {}
N 20 -70 320 -70 {}
N 320 -70 620 -70 {}
N 20 90 320 90 {}
N 320 90 620 90 {}
N 620 90 700 90 {}
N 20 90 20 160 {}
N 20 190 100 190 {}
N -40 190 -20 190 {}
N 20 220 20 300 {}
N 20 330 100 330 {}
N -40 330 -20 330 {}
N 20 360 20 400 {}
N 520 160 520 230 {}
N 460 230 480 230 {}
N 20 260 520 260 {}
N 1020 -70 1020 0 {}
N 1020 30 1020 90 {}
N 960 0 980 0 {}
N 1320 -70 1320 0 {}
N 1320 30 1320 90 {}
N 1260 0 1280 0 {}
N 1620 -70 1620 0 {}
N 1620 30 1620 90 {}
N 1560 0 1580 0 {}
N 1020 -70 1320 -70 {}
N 1320 -70 1620 -70 {}
N 1020 90 1320 90 {}
N 1320 90 1620 90 {}
N 1620 90 1700 90 {}
N 1020 90 1020 160 {}
N 1020 190 1100 190 {}
N 960 190 980 190 {}
N 1020 220 1020 300 {}
N 1020 330 1100 330 {}
N 960 330 980 330 {}
N 1020 360 1020 400 {}
N 1520 160 1520 230 {}
N 1460 230 1480 230 {}
N 1020 260 1520 260 {}
N 20 690 20 720 {}
N 20 750 100 750 {}
N -40 750 -20 750 {}
N 20 780 20 860 {}
N 20 890 100 890 {}
N -40 890 -20 890 {}
N 20 920 20 1000 {}
N 20 1030 100 1030 {}
N -40 1030 -20 1030 {}
N 20 1060 20 1120 {}
N 20 960 520 960 {}
N 520 990 520 1060 {}
N 460 990 480 990 {}
N 20 1120 320 1120 {}
N 320 1120 620 1120 {}
N 620 1120 700 1120 {}
N 20 1120 20 1190 {}
N 20 1220 20 1330 {}
N -40 1220 -20 1220 {}
N 320 1120 320 1190 {}
N 320 1220 320 1330 {}
N 260 1220 280 1220 {}
N 620 1120 620 1190 {}
N 620 1220 620 1330 {}
N 560 1220 580 1220 {}
N 20 1330 320 1330 {}
N 320 1330 620 1330 {}
N 1020 690 1020 720 {}
N 1020 750 1100 750 {}
N 960 750 980 750 {}
N 1020 780 1020 860 {}
N 1020 890 1100 890 {}
N 960 890 980 890 {}
N 1020 920 1020 1000 {}
N 1020 1030 1100 1030 {}
N 960 1030 980 1030 {}
N 1020 1060 1020 1120 {}
N 1020 960 1520 960 {}
N 1520 990 1520 1060 {}
N 1460 990 1480 990 {}
N 1020 1120 1320 1120 {}
N 1320 1120 1620 1120 {}
N 1620 1120 1700 1120 {}
N 1020 1120 1020 1190 {}
N 1020 1220 1020 1330 {}
N 960 1220 980 1220 {}
N 1320 1120 1320 1190 {}
N 1320 1220 1320 1330 {}
N 1260 1220 1280 1220 {}
N 1620 1120 1620 1190 {}
N 1620 1220 1620 1330 {}
N 1560 1220 1580 1220 {}
N 1020 1330 1320 1330 {}
N 1320 1330 1620 1330 {}
N 20 1440 20 1500 {}
N 20 1660 20 1720 {}
N 20 1530 20 1580 {}
N 20 1580 20 1630 {}
N 20 1580 80 1580 {}
N -40 1500 -20 1500 {}
N -40 1500 -40 1580 {}
N -40 1580 -40 1660 {}
N -40 1660 -20 1660 {}
N -60 1580 -40 1580 {}
N 520 1440 520 1500 {}
N 520 1660 520 1720 {}
N 520 1530 520 1580 {}
N 520 1580 520 1630 {}
N 520 1580 580 1580 {}
N 460 1500 480 1500 {}
N 460 1500 460 1580 {}
N 460 1580 460 1660 {}
N 460 1660 480 1660 {}
N 440 1580 460 1580 {}
N 1020 1440 1020 1500 {}
N 1020 1660 1020 1720 {}
N 1020 1530 1020 1580 {}
N 1020 1580 1020 1630 {}
N 1020 1580 1080 1580 {}
N 960 1500 980 1500 {}
N 960 1500 960 1580 {}
N 960 1580 960 1660 {}
N 960 1660 980 1660 {}
N 940 1580 960 1580 {}
N 1520 1440 1520 1500 {}
N 1520 1660 1520 1720 {}
N 1520 1530 1520 1580 {}
N 1520 1580 1520 1630 {}
N 1520 1580 1580 1580 {}
N 1460 1500 1480 1500 {}
N 1460 1500 1460 1580 {}
N 1460 1580 1460 1660 {}
N 1460 1660 1480 1660 {}
N 1440 1580 1460 1580 {}
N 20 2370 20 2440 {}
N 320 2370 320 2440 {}
N 20 2370 320 2370 {}
N 20 2470 20 2530 {}
N 320 2470 320 2530 {}
N 20 2530 320 2530 {}
N 320 2530 380 2530 {}
N 20 2530 20 2610 {}
N 320 2530 320 2610 {}
N 20 2640 100 2640 {}
N 320 2640 400 2640 {}
N 20 2670 20 2730 {}
N 320 2670 320 2730 {}
N 20 2730 320 2730 {}
N 320 2730 380 2730 {}
N 20 2730 20 2810 {}
N 20 2840 100 2840 {}
N 20 2870 20 2930 {}
N 20 2930 320 2930 {}
N 320 2930 620 2930 {}
N 620 2930 700 2930 {}
N 20 2930 20 3000 {}
N 320 2930 320 3000 {}
N 620 2930 620 3000 {}
N 20 3030 100 3030 {}
N 20 3060 20 3140 {}
N 20 3170 20 3270 {}
N 320 3030 400 3030 {}
N 320 3060 320 3140 {}
N 320 3170 320 3270 {}
N 620 3030 620 3270 {}
N 20 3270 320 3270 {}
N 320 3270 620 3270 {}
N -40 2440 -20 2440 {}
N 260 2440 280 2440 {}
N -40 2640 -20 2640 {}
N 260 2640 280 2640 {}
N -40 2840 -20 2840 {}
N -40 3030 -20 3030 {}
N -40 3170 -20 3170 {}
N 260 3030 280 3030 {}
N 260 3170 280 3170 {}
N 560 3030 580 3030 {}
N 1020 2370 1020 2440 {}
N 1320 2370 1320 2440 {}
N 1020 2370 1320 2370 {}
N 1020 2470 1020 2530 {}
N 1320 2470 1320 2530 {}
N 1020 2530 1320 2530 {}
N 1320 2530 1380 2530 {}
N 1020 2530 1020 2610 {}
N 1320 2530 1320 2610 {}
N 1020 2640 1100 2640 {}
N 1320 2640 1400 2640 {}
N 1020 2670 1020 2730 {}
N 1320 2670 1320 2730 {}
N 1020 2730 1320 2730 {}
N 1320 2730 1380 2730 {}
N 1020 2730 1020 2810 {}
N 1020 2840 1100 2840 {}
N 1020 2870 1020 2930 {}
N 1020 2930 1320 2930 {}
N 1320 2930 1620 2930 {}
N 1620 2930 1700 2930 {}
N 1020 2930 1020 3000 {}
N 1320 2930 1320 3000 {}
N 1620 2930 1620 3000 {}
N 1020 3030 1100 3030 {}
N 1020 3060 1020 3140 {}
N 1020 3170 1020 3270 {}
N 1320 3030 1400 3030 {}
N 1320 3060 1320 3140 {}
N 1320 3170 1320 3270 {}
N 1620 3030 1620 3270 {}
N 1020 3270 1320 3270 {}
N 1320 3270 1620 3270 {}
N 960 2440 980 2440 {}
N 1260 2440 1280 2440 {}
N 960 2640 980 2640 {}
N 1260 2640 1280 2640 {}
N 960 2840 980 2840 {}
N 960 3030 980 3030 {}
N 960 3170 980 3170 {}
N 1260 3030 1280 3030 {}
N 1260 3170 1280 3170 {}
N 1560 3030 1580 3030 {}
N 2020 2580 2020 2640 {}
N 2020 2800 2020 2860 {}
N 2020 2670 2020 2720 {}
N 2020 2720 2020 2770 {}
N 2020 2720 2080 2720 {}
N 1960 2640 1980 2640 {}
N 1960 2640 1960 2720 {}
N 1960 2720 1960 2800 {}
N 1960 2800 1980 2800 {}
N 1940 2720 1960 2720 {}
N 20 1840 20 1900 {}
N 20 2060 20 2120 {}
N 20 1930 20 1980 {}
N 20 1980 20 2030 {}
N 20 1980 80 1980 {}
N -40 1900 -20 1900 {}
N -40 1900 -40 1980 {}
N -40 1980 -40 2060 {}
N -40 2060 -20 2060 {}
N -60 1980 -40 1980 {}
N 520 1840 520 1900 {}
N 520 2060 520 2120 {}
N 520 1930 520 1980 {}
N 520 1980 520 2030 {}
N 520 1980 580 1980 {}
N 460 1900 480 1900 {}
N 460 1900 460 1980 {}
N 460 1980 460 2060 {}
N 460 2060 480 2060 {}
N 440 1980 460 1980 {}
N 1020 1840 1020 1900 {}
N 1020 2060 1020 2120 {}
N 1020 1930 1020 1980 {}
N 1020 1980 1020 2030 {}
N 1020 1980 1080 1980 {}
N 960 1900 980 1900 {}
N 960 1900 960 1980 {}
N 960 1980 960 2060 {}
N 960 2060 980 2060 {}
N 940 1980 960 1980 {}
N 1520 1840 1520 1900 {}
N 1520 2060 1520 2120 {}
N 1520 1930 1520 1980 {}
N 1520 1980 1520 2030 {}
N 1520 1980 1580 1980 {}
N 1460 1900 1480 1900 {}
N 1460 1900 1460 1980 {}
N 1460 1980 1460 2060 {}
N 1460 2060 1480 2060 {}
N 1440 1980 1460 1980 {}
N 20 400 20 440 {}
N 20 470 100 470 {}
N -40 470 -20 470 {}
N 20 500 20 530 {}
N 20 400 520 400 {}
N 520 300 520 370 {}
N 460 370 480 370 {}
N 1020 400 1020 440 {}
N 1020 470 1100 470 {}
N 960 470 980 470 {}
N 1020 500 1020 530 {}
N 1020 400 1520 400 {}
N 1520 300 1520 370 {}
N 1460 370 1480 370 {}
C {ipin.sym} -380 -200 0 0 {name=p1 lab=BL}
C {ipin.sym} -380 -170 0 0 {name=p2 lab=BLB}
C {ipin.sym} -380 -140 0 0 {name=p3 lab=SAE}
C {ipin.sym} -380 -110 0 0 {name=p4 lab=SAE_N}
C {opin.sym} -380 -80 0 0 {name=p5 lab=Q}
C {iopin.sym} -380 -50 0 0 {name=p6 lab=VDD}
C {iopin.sym} -380 -20 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=PA1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=BL}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=PB1 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 0 0 0 {name=l2 sig_type=std_logic lab=N2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=PC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 0 0 0 {name=l3 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 20 -70 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 90 2 0 {name=l5 sig_type=std_logic lab=N1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 190 0 0 {name=B1 l=0.4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 190 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 190 0 0 {name=l7 sig_type=std_logic lab=N2}
C {lab_pin.sym} 20 260 0 0 {name=l8 sig_type=std_logic lab=B1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 330 0 0 {name=A1 l=0.6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 330 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 330 0 0 {name=l10 sig_type=std_logic lab=BL}
C {lab_pin.sym} 520 160 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 230 0 0 {name=l16 sig_type=std_logic lab=SAE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=PA2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 0 0 0 {name=l17 sig_type=std_logic lab=BLB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=PB2 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=N1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=PC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 0 0 0 {name=l19 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1020 -70 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 90 2 0 {name=l21 sig_type=std_logic lab=N2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 190 0 0 {name=B2 l=0.4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 190 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 190 0 0 {name=l23 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1020 260 0 0 {name=l24 sig_type=std_logic lab=B2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 330 0 0 {name=A2 l=0.6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 330 2 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 330 0 0 {name=l26 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 1520 160 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 230 0 0 {name=l32 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 20 690 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=QC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 750 2 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 750 0 0 {name=l35 sig_type=std_logic lab=SAE_N}
C {lab_pin.sym} 20 820 0 0 {name=l36 sig_type=std_logic lab=F1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 890 0 0 {name=QB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 890 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 890 0 0 {name=l38 sig_type=std_logic lab=P2}
C {lab_pin.sym} 20 960 0 0 {name=l39 sig_type=std_logic lab=E1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1030 0 0 {name=QA1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 1030 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 1030 0 0 {name=l41 sig_type=std_logic lab=BL}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 990 0 0 {name=NR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1060 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 990 0 0 {name=l43 sig_type=std_logic lab=SAE_N}
C {lab_pin.sym} 700 1120 2 0 {name=l44 sig_type=std_logic lab=P1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1220 0 0 {name=MA1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 1220 0 0 {name=l45 sig_type=std_logic lab=BL}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1220 0 0 {name=MB1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1220 0 0 {name=l46 sig_type=std_logic lab=P2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1220 0 0 {name=MC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 1220 0 0 {name=l47 sig_type=std_logic lab=SAE_N}
C {lab_pin.sym} 20 1330 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 690 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 750 0 0 {name=QC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 750 2 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 750 0 0 {name=l51 sig_type=std_logic lab=SAE_N}
C {lab_pin.sym} 1020 820 0 0 {name=l52 sig_type=std_logic lab=F2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 890 0 0 {name=QB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 890 2 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 890 0 0 {name=l54 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1020 960 0 0 {name=l55 sig_type=std_logic lab=E2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1030 0 0 {name=QA2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1030 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 1030 0 0 {name=l57 sig_type=std_logic lab=BLB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 990 0 0 {name=NR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1060 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 990 0 0 {name=l59 sig_type=std_logic lab=SAE_N}
C {lab_pin.sym} 1700 1120 2 0 {name=l60 sig_type=std_logic lab=P2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1220 0 0 {name=MA2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1220 0 0 {name=l61 sig_type=std_logic lab=BLB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1220 0 0 {name=MB2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1220 0 0 {name=l62 sig_type=std_logic lab=P1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1220 0 0 {name=MC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1220 0 0 {name=l63 sig_type=std_logic lab=SAE_N}
C {lab_pin.sym} 1020 1330 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=IN1P l=0.13u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1660 0 0 {name=IN1N l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1440 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1720 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 1580 2 0 {name=l67 sig_type=std_logic lab=N1B}
C {lab_pin.sym} -60 1580 0 0 {name=l68 sig_type=std_logic lab=N1}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1500 0 0 {name=IN2P l=0.13u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1660 0 0 {name=IN2N l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1440 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1720 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1580 2 0 {name=l71 sig_type=std_logic lab=N2B}
C {lab_pin.sym} 440 1580 0 0 {name=l72 sig_type=std_logic lab=N2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=IP1P l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1660 0 0 {name=IP1N l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1440 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1720 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 1580 2 0 {name=l75 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 940 1580 0 0 {name=l76 sig_type=std_logic lab=P1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=IP2P l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1660 0 0 {name=IP2N l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1440 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1720 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1580 2 0 {name=l79 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1440 1580 0 0 {name=l80 sig_type=std_logic lab=P2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2440 0 0 {name=T1A l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2440 0 0 {name=T1B l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2640 0 0 {name=T2A l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2640 0 0 {name=T2B l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2840 0 0 {name=TQ l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3030 0 0 {name=S1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3170 0 0 {name=S1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3030 0 0 {name=S2A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3170 0 0 {name=S2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3030 0 0 {name=SQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 2530 2 0 {name=l82 sig_type=std_logic lab=T1}
C {lab_pin.sym} 100 2640 2 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 2640 2 0 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 2730 2 0 {name=l85 sig_type=std_logic lab=T2}
C {lab_pin.sym} 100 2840 2 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 2930 2 0 {name=l87 sig_type=std_logic lab=QB}
C {lab_pin.sym} 100 3030 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3100 0 0 {name=l89 sig_type=std_logic lab=S1}
C {lab_pin.sym} 400 3030 2 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 3100 0 0 {name=l91 sig_type=std_logic lab=S2}
C {lab_pin.sym} 20 3270 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 2440 0 0 {name=l93 sig_type=std_logic lab=N1B}
C {lab_pin.sym} 260 2440 0 0 {name=l94 sig_type=std_logic lab=N2T}
C {lab_pin.sym} -40 2640 0 0 {name=l95 sig_type=std_logic lab=P2T}
C {lab_pin.sym} 260 2640 0 0 {name=l96 sig_type=std_logic lab=P1B}
C {lab_pin.sym} -40 2840 0 0 {name=l97 sig_type=std_logic lab=QL}
C {lab_pin.sym} -40 3030 0 0 {name=l98 sig_type=std_logic lab=N1B}
C {lab_pin.sym} -40 3170 0 0 {name=l99 sig_type=std_logic lab=N2T}
C {lab_pin.sym} 260 3030 0 0 {name=l100 sig_type=std_logic lab=P2T}
C {lab_pin.sym} 260 3170 0 0 {name=l101 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 560 3030 0 0 {name=l102 sig_type=std_logic lab=QL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2440 0 0 {name=U1A l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2440 0 0 {name=U1B l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2640 0 0 {name=U2A l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2640 0 0 {name=U2B l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2840 0 0 {name=UQ l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3030 0 0 {name=R1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3170 0 0 {name=R1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3030 0 0 {name=R2A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3170 0 0 {name=R2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3030 0 0 {name=RQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 2530 2 0 {name=l104 sig_type=std_logic lab=U1}
C {lab_pin.sym} 1100 2640 2 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 2640 2 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 2730 2 0 {name=l107 sig_type=std_logic lab=U2}
C {lab_pin.sym} 1100 2840 2 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 2930 2 0 {name=l109 sig_type=std_logic lab=QL}
C {lab_pin.sym} 1100 3030 2 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 3100 0 0 {name=l111 sig_type=std_logic lab=R1}
C {lab_pin.sym} 1400 3030 2 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 3100 0 0 {name=l113 sig_type=std_logic lab=R2}
C {lab_pin.sym} 1020 3270 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 2440 0 0 {name=l115 sig_type=std_logic lab=N2B}
C {lab_pin.sym} 1260 2440 0 0 {name=l116 sig_type=std_logic lab=N1T}
C {lab_pin.sym} 960 2640 0 0 {name=l117 sig_type=std_logic lab=P1T}
C {lab_pin.sym} 1260 2640 0 0 {name=l118 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 960 2840 0 0 {name=l119 sig_type=std_logic lab=QB}
C {lab_pin.sym} 960 3030 0 0 {name=l120 sig_type=std_logic lab=N2B}
C {lab_pin.sym} 960 3170 0 0 {name=l121 sig_type=std_logic lab=N1T}
C {lab_pin.sym} 1260 3030 0 0 {name=l122 sig_type=std_logic lab=P1T}
C {lab_pin.sym} 1260 3170 0 0 {name=l123 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1560 3030 0 0 {name=l124 sig_type=std_logic lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2640 0 0 {name=OP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2800 0 0 {name=ON l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2580 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 2860 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 2720 2 0 {name=l127 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1940 2720 0 0 {name=l128 sig_type=std_logic lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=IN1TP l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2060 0 0 {name=IN1TN l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1840 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2120 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 1980 2 0 {name=l136 sig_type=std_logic lab=N1T}
C {lab_pin.sym} -60 1980 0 0 {name=l137 sig_type=std_logic lab=N1B}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1900 0 0 {name=IN2TP l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2060 0 0 {name=IN2TN l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1840 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 2120 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1980 2 0 {name=l140 sig_type=std_logic lab=N2T}
C {lab_pin.sym} 440 1980 0 0 {name=l141 sig_type=std_logic lab=N2B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1900 0 0 {name=IP1TP l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2060 0 0 {name=IP1TN l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1840 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 2120 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 1980 2 0 {name=l144 sig_type=std_logic lab=P1T}
C {lab_pin.sym} 940 1980 0 0 {name=l145 sig_type=std_logic lab=P1B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1900 0 0 {name=IP2TP l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2060 0 0 {name=IP2TN l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1840 0 0 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 2120 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1980 2 0 {name=l148 sig_type=std_logic lab=P2T}
C {lab_pin.sym} 1440 1980 0 0 {name=l149 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 20 400 0 0 {name=l151 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 470 0 0 {name=C1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 470 2 0 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 470 0 0 {name=l153 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 20 530 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 300 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 370 0 0 {name=l156 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1020 400 0 0 {name=l157 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1100 470 2 0 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 470 0 0 {name=l159 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1020 530 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 300 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 370 0 0 {name=l162 sig_type=std_logic lab=SAE}
