v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica bitline detector} -440 -320 0 0 0.5 0.5 {}
T {12 um pull-up in three fingers
lifts the threshold, so DET rises
28 ps after the replica bitline's
mid-rail point at tt} -90 -100 0 0 0.2 0.2 {}
T {weak pull-down} -90 60 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -80 0 0 {name=P l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 80 0 0 {name=N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -140 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 140 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 0 2 0 {name=l3 sig_type=std_logic lab=Y}
C {lab_pin.sym} -260 0 0 0 {name=l4 sig_type=std_logic lab=A}
