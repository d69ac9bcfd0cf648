v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver} -800 -500 0 0 0.5 0.5 {}
T {data inverter} -590 -100 0 0 0.2 0.2 {}
T {data inverter} -590 60 0 0 0.2 0.2 {}
T {enable inverter
for the keeper pair} -290 -100 0 0 0.2 0.2 {}
T {enable inverter
for the keeper pair} -290 60 0 0 0.2 0.2 {}
T {keeper enable, off during reads
so the pair cannot amplify} 30 -280 0 0 0.2 0.2 {}
T {cross-coupled keeper holds
the high bitline in a write} 30 -140 0 0 0.2 0.2 {}
T {enable next to the bitline, so no
data-gated node reaches BL in a read} 30 40 0 0 0.2 0.2 {}
T {data device, pulls BL below
0.1 VDD within 0.3 ns at sf} 30 180 0 0 0.2 0.2 {}
T {keeper enable, off during reads
so the pair cannot amplify} 430 -280 0 1 0.2 0.2 {}
T {cross-coupled keeper holds
the high bitline in a write} 430 -140 0 1 0.2 0.2 {}
T {enable next to the bitline, so no
data-gated node reaches BLB in a read} 430 40 0 1 0.2 0.2 {}
T {data device, pulls BLB below
0.1 VDD within 0.3 ns at sf} 430 180 0 1 0.2 0.2 {}
N -680 -140 -680 -80 {}
N -680 80 -680 140 {}
N -680 -50 -680 0 {}
N -680 0 -680 50 {}
N -680 0 -620 0 {}
N -740 -80 -720 -80 {}
N -740 -80 -740 0 {}
N -740 0 -740 80 {}
N -740 80 -720 80 {}
N -760 0 -740 0 {}
N -380 -140 -380 -80 {}
N -380 80 -380 140 {}
N -380 -50 -380 0 {}
N -380 0 -380 50 {}
N -380 0 -320 0 {}
N -440 -80 -420 -80 {}
N -440 -80 -440 0 {}
N -440 0 -440 80 {}
N -440 80 -420 80 {}
N -460 0 -440 0 {}
N 20 -380 20 -320 {}
N 20 -290 20 -210 {}
N 20 -180 100 -180 {}
N 20 -150 20 -30 {}
N 20 0 100 0 {}
N 20 30 20 110 {}
N 20 140 20 200 {}
N -40 -320 -20 -320 {}
N -40 -180 -20 -180 {}
N -40 0 -20 0 {}
N -40 140 -20 140 {}
N 440 -380 440 -320 {}
N 440 -290 440 -210 {}
N 360 -180 440 -180 {}
N 440 -150 440 -30 {}
N 360 0 440 0 {}
N 440 30 440 110 {}
N 440 140 440 200 {}
N 480 -320 500 -320 {}
N 480 -180 500 -180 {}
N 480 0 500 0 {}
N 480 140 500 140 {}
C {iopin.sym} -760 -440 0 0 {name=p1 lab=BL}
C {iopin.sym} -760 -410 0 0 {name=p2 lab=BLB}
C {ipin.sym} -760 -380 0 0 {name=p3 lab=WEN}
C {ipin.sym} -760 -350 0 0 {name=p4 lab=D}
C {iopin.sym} -760 -320 0 0 {name=p5 lab=VDD}
C {iopin.sym} -760 -290 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -80 0 0 {name=IN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 80 0 0 {name=IN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -140 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -680 140 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -620 0 2 0 {name=l3 sig_type=std_logic lab=DB}
C {lab_pin.sym} -760 0 0 0 {name=l4 sig_type=std_logic lab=D}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -80 0 0 {name=IW l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 80 0 0 {name=IW2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -140 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 140 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 0 2 0 {name=l7 sig_type=std_logic lab=WENB}
C {lab_pin.sym} -460 0 0 0 {name=l8 sig_type=std_logic lab=WEN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=NLE l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=NL l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 1 {name=NRE l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 140 0 1 {name=NR l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=PEL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=PXL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -320 0 1 {name=PER l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -180 0 1 {name=PXR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -380 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -250 0 0 {name=l10 sig_type=std_logic lab=PL}
C {lab_pin.sym} 100 -180 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -90 0 0 {name=l12 sig_type=std_logic lab=BL}
C {lab_pin.sym} 100 0 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 70 0 0 {name=l14 sig_type=std_logic lab=NL}
C {lab_pin.sym} 20 200 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 -320 0 0 {name=l16 sig_type=std_logic lab=WENB}
C {lab_pin.sym} -40 -180 0 0 {name=l17 sig_type=std_logic lab=BLB}
C {lab_pin.sym} -40 0 0 0 {name=l18 sig_type=std_logic lab=WEN}
C {lab_pin.sym} -40 140 0 0 {name=l19 sig_type=std_logic lab=DB}
C {lab_pin.sym} 440 -380 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -250 2 0 {name=l21 sig_type=std_logic lab=PR}
C {lab_pin.sym} 360 -180 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -90 2 0 {name=l23 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 360 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 70 2 0 {name=l25 sig_type=std_logic lab=NR}
C {lab_pin.sym} 440 200 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -320 2 0 {name=l27 sig_type=std_logic lab=WENB}
C {lab_pin.sym} 500 -180 2 0 {name=l28 sig_type=std_logic lab=BL}
C {lab_pin.sym} 500 0 2 0 {name=l29 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 500 140 2 0 {name=l30 sig_type=std_logic lab=D}
