v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wordline driver} -460 -300 0 0 0.5 0.5 {}
T {three in series, wide for a
sharp wordline edge, so the
split grows evenly with the code} 170 -20 0 0 0.2 0.2 {}
T {enable, same width
as the other two} 170 120 0 0 0.2 0.2 {}
T {SAE device
on the output} 170 260 0 0 0.2 0.2 {}
T {deselect pull-down} 30 510 0 0 0.2 0.2 {}
T {closes the row at
the end of a write} 330 510 0 0 0.2 0.2 {}
T {SAE closes the
row in one gate} 630 510 0 0 0.2 0.2 {}
N 20 -60 20 0 {}
N 20 30 20 110 {}
N 20 140 100 140 {}
N 20 170 20 250 {}
N 20 280 100 280 {}
N 20 310 20 370 {}
N -40 0 -20 0 {}
N -40 140 -20 140 {}
N -40 280 -20 280 {}
N 20 370 320 370 {}
N 320 370 620 370 {}
N 620 370 700 370 {}
N 20 370 20 440 {}
N 320 370 320 440 {}
N 620 370 620 440 {}
N 20 470 20 580 {}
N 320 470 320 580 {}
N 620 470 620 580 {}
N 20 580 320 580 {}
N 320 580 620 580 {}
N -40 470 -20 470 {}
N 260 470 280 470 {}
N 560 470 580 470 {}
C {ipin.sym} -380 -240 0 0 {name=p1 lab=SEL_N}
C {ipin.sym} -380 -210 0 0 {name=p2 lab=EN_N}
C {ipin.sym} -380 -180 0 0 {name=p3 lab=SAE}
C {opin.sym} -380 -150 0 0 {name=p4 lab=WL}
C {iopin.sym} -380 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -380 -90 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=PS l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=PE l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=PA l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 70 0 0 {name=l2 sig_type=std_logic lab=P1}
C {lab_pin.sym} 100 140 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 210 0 0 {name=l4 sig_type=std_logic lab=P2}
C {lab_pin.sym} 100 280 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 0 0 0 {name=l6 sig_type=std_logic lab=SEL_N}
C {lab_pin.sym} -40 140 0 0 {name=l7 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} -40 280 0 0 {name=l8 sig_type=std_logic lab=SAE}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 470 0 0 {name=NS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 470 0 0 {name=NE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 470 0 0 {name=NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 370 2 0 {name=l9 sig_type=std_logic lab=WL}
C {lab_pin.sym} 20 580 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 470 0 0 {name=l11 sig_type=std_logic lab=SEL_N}
C {lab_pin.sym} 260 470 0 0 {name=l12 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 560 470 0 0 {name=l13 sig_type=std_logic lab=SAE}
