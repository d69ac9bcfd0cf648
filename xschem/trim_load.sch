v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica bitline trim load} -460 -300 0 0 0.5 0.5 {}
T {PMOS passes the whole
replica swing near VDD,
1.5 um, so the unit follows RBL
within about 20 ps} -260 90 0 0 0.2 0.2 {}
T {about 15 fF, a quarter of a
trim step (about 50 mV of split
at tt against sixteen replica cells)} 120 90 0 0 0.2 0.2 {}
N -160 -60 -160 -30 {}
N -220 0 -200 0 {}
N -160 30 -160 60 {}
N -160 0 -80 0 {}
N 180 -60 180 -30 {}
N 180 30 180 60 {}
C {iopin.sym} -420 -240 0 0 {name=p1 lab=RBL}
C {ipin.sym} -420 -210 0 0 {name=p2 lab=TRIM_N}
C {iopin.sym} -420 -180 0 0 {name=p3 lab=VDD}
C {iopin.sym} -420 -150 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 0 0 0 {name=SW l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -60 0 0 {name=l1 sig_type=std_logic lab=CAP}
C {lab_pin.sym} -220 0 0 0 {name=l2 sig_type=std_logic lab=TRIM_N}
C {lab_pin.sym} -160 60 0 0 {name=l3 sig_type=std_logic lab=RBL}
C {lab_pin.sym} -80 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 180 0 0 0 {name=C model=cap_cmim w=3.15u l=3.15u m=1 spiceprefix=X}
C {lab_pin.sym} 180 -60 0 0 {name=l5 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 180 60 0 0 {name=l6 sig_type=std_logic lab=VSS}
