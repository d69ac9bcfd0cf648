v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SAE output driver} -440 -320 0 0 0.5 0.5 {}
T {drives SAE_WL into seventeen row
drivers. Only the rise closes the
rows, so the PMOS is wide and the
gate load on W1 small} -90 -100 0 0 0.2 0.2 {}
T {4u releases SAE_WL while the
precharge refills the replica} -90 60 0 0 0.2 0.2 {}
N -180 -140 -180 -80 {}
N -180 80 -180 140 {}
N -180 -50 -180 0 {}
N -180 0 -180 50 {}
N -180 0 -120 0 {}
N -240 -80 -220 -80 {}
N -240 -80 -240 0 {}
N -240 0 -240 80 {}
N -240 80 -220 80 {}
N -260 0 -240 0 {}
C {ipin.sym} -420 -260 0 0 {name=p1 lab=A}
C {opin.sym} -420 -230 0 0 {name=p2 lab=Y}
C {iopin.sym} -420 -200 0 0 {name=p3 lab=VDD}
C {iopin.sym} -420 -170 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -80 0 0 {name=P l=0.13u w=56u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 80 0 0 {name=N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -140 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 140 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 0 2 0 {name=l3 sig_type=std_logic lab=Y}
C {lab_pin.sym} -260 0 0 0 {name=l4 sig_type=std_logic lab=A}
