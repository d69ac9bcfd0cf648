v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bitline precharge and equalize} -440 -320 0 0 0.5 0.5 {}
T {restores a 40 fF bitline
within 1 ns at ss} -240 90 0 0 0.2 0.2 {}
T {equalize, half width
is enough between
two bitlines} 60 90 0 0 0.2 0.2 {}
T {restores a 40 fF bitline
within 1 ns at ss} 340 90 0 0 0.2 0.2 {}
N -180 -60 -180 0 {}
N -180 30 -180 60 {}
N -240 0 -220 0 {}
N 120 -60 120 -30 {}
N 120 0 200 0 {}
N 120 30 120 60 {}
N 60 0 80 0 {}
N 420 -60 420 0 {}
N 420 30 420 60 {}
N 360 0 380 0 {}
C {iopin.sym} -420 -260 0 0 {name=p1 lab=BL}
C {iopin.sym} -420 -230 0 0 {name=p2 lab=BLB}
C {ipin.sym} -420 -200 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} -420 -170 0 0 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=PL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -60 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 60 0 0 {name=l2 sig_type=std_logic lab=BL}
C {lab_pin.sym} -240 0 0 0 {name=l3 sig_type=std_logic lab=PRE_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=EQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -60 0 0 {name=l4 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 120 60 0 0 {name=l5 sig_type=std_logic lab=BL}
C {lab_pin.sym} 60 0 0 0 {name=l6 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 200 0 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=PR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -60 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 60 0 0 {name=l9 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 360 0 0 0 {name=l10 sig_type=std_logic lab=PRE_N}
