v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T bitcell} -640 -360 0 0 0.5 0.5 {}
T {about 40 uA read current} -560 90 0 0 0.2 0.2 {}
T {about 40 uA read current} 400 90 0 0 0.2 0.2 {}
T {weakest pull-up, long L cuts
PMOS leakage 4x at ff, 85 C} -400 -150 0 0 0.2 0.2 {}
T {weakest pull-up, long L cuts
PMOS leakage 4x at ff, 85 C} 260 -150 0 0 0.2 0.2 {}
T {pull-down twice the access
strength for read stability} -400 110 0 0 0.2 0.2 {}
T {pull-down twice the access
strength for read stability} 260 110 0 0 0.2 0.2 {}
N -460 -60 -460 -30 {}
N -520 0 -500 0 {}
N -460 30 -460 60 {}
N -460 0 -380 0 {}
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
N 180 -140 180 -80 {}
N 180 80 180 140 {}
N 180 -50 180 0 {}
N 180 0 180 50 {}
N 120 0 180 0 {}
N 220 -80 240 -80 {}
N 240 -80 240 0 {}
N 240 0 240 80 {}
N 220 80 240 80 {}
N 240 0 260 0 {}
N 460 -60 460 -30 {}
N 500 0 520 0 {}
N 460 30 460 60 {}
N 380 0 460 0 {}
C {iopin.sym} -620 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -620 -270 0 0 {name=p2 lab=BLB}
C {ipin.sym} -620 -240 0 0 {name=p3 lab=WL}
C {iopin.sym} -620 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -620 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 0 0 0 {name=AXL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 -60 0 0 {name=l1 sig_type=std_logic lab=BL}
C {lab_pin.sym} -520 0 0 0 {name=l2 sig_type=std_logic lab=WL}
C {lab_pin.sym} -460 60 0 0 {name=l3 sig_type=std_logic lab=Q}
C {lab_pin.sym} -380 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -80 0 0 {name=PUL l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 80 0 0 {name=PDL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -140 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 140 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 0 2 0 {name=l7 sig_type=std_logic lab=Q}
C {lab_pin.sym} -260 0 0 0 {name=l8 sig_type=std_logic lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -80 0 1 {name=PUR l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 1 {name=PDR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -140 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 140 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 0 0 0 {name=l11 sig_type=std_logic lab=QB}
C {lab_pin.sym} 260 0 2 0 {name=l12 sig_type=std_logic lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 1 {name=AXR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -60 2 0 {name=l13 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 520 0 2 0 {name=l14 sig_type=std_logic lab=WL}
C {lab_pin.sym} 460 60 2 0 {name=l15 sig_type=std_logic lab=QB}
C {lab_pin.sym} 380 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
