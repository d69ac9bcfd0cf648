v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Decoder NAND2} -460 -300 0 0 0.5 0.5 {}
T {same pull-up
as the inverter} 30 40 0 0 0.2 0.2 {}
T {same pull-up
as the inverter} 330 40 0 0 0.2 0.2 {}
T {two in series, twice
the inverter NMOS} 170 170 0 0 0.2 0.2 {}
T {two in series, twice
the inverter NMOS} 170 310 0 0 0.2 0.2 {}
N 20 -70 20 0 {}
N 320 -70 320 0 {}
N 20 -70 320 -70 {}
N 20 30 20 90 {}
N 320 30 320 90 {}
N 20 90 320 90 {}
N 320 90 400 90 {}
N -40 0 -20 0 {}
N 260 0 280 0 {}
N 20 90 20 160 {}
N 20 190 100 190 {}
N 20 220 20 300 {}
N 20 330 20 390 {}
N -40 190 -20 190 {}
N -40 330 -20 330 {}
C {ipin.sym} -380 -240 0 0 {name=p1 lab=A}
C {ipin.sym} -380 -210 0 0 {name=p2 lab=B}
C {opin.sym} -380 -180 0 0 {name=p3 lab=Y}
C {iopin.sym} -380 -150 0 0 {name=p4 lab=VDD}
C {iopin.sym} -380 -120 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 90 2 0 {name=l2 sig_type=std_logic lab=Y}
C {lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 260 0 0 0 {name=l4 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 190 0 0 {name=NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 330 0 0 {name=NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 190 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l6 sig_type=std_logic lab=MID}
C {lab_pin.sym} 20 390 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 190 0 0 {name=l8 sig_type=std_logic lab=A}
C {lab_pin.sym} -40 330 0 0 {name=l9 sig_type=std_logic lab=B}
