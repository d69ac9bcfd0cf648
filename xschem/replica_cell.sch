v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica cell} -640 -360 0 0 0.5 0.5 {}
T {same access device
as the bitcell} -560 90 0 0 0.2 0.2 {}
T {bitcell pull-down, gate held
at VDD so the cell reads 0} -260 90 0 0 0.2 0.2 {}
T {second access gate, drain and
source both on ONE, so it is
only a wordline load} 40 90 0 0 0.2 0.2 {}
T {bitcell pull-up, holds
the unused side high} 340 90 0 0 0.2 0.2 {}
N -460 -60 -460 -30 {}
N -520 0 -500 0 {}
N -460 30 -460 60 {}
N -460 0 -380 0 {}
N -160 -60 -160 -30 {}
N -220 0 -200 0 {}
N -160 30 -160 60 {}
N -160 0 -80 0 {}
N 140 -60 140 -30 {}
N 80 0 100 0 {}
N 140 30 140 60 {}
N 140 0 220 0 {}
N 440 -60 440 -30 {}
N 380 0 400 0 {}
N 440 30 440 60 {}
N 440 0 520 0 {}
C {iopin.sym} -620 -300 0 0 {name=p1 lab=RBL}
C {ipin.sym} -620 -270 0 0 {name=p2 lab=RWL}
C {iopin.sym} -620 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -620 -210 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 0 0 0 {name=AX l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 -60 0 0 {name=l1 sig_type=std_logic lab=RBL}
C {lab_pin.sym} -520 0 0 0 {name=l2 sig_type=std_logic lab=RWL}
C {lab_pin.sym} -460 60 0 0 {name=l3 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} -380 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 0 0 0 {name=PD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 -60 0 0 {name=l5 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} -220 0 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -160 60 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 0 {name=AXB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -60 0 0 {name=l9 sig_type=std_logic lab=ONE}
C {lab_pin.sym} 80 0 0 0 {name=l10 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 140 60 0 0 {name=l11 sig_type=std_logic lab=ONE}
C {lab_pin.sym} 220 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=PU l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -60 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 60 0 0 {name=l15 sig_type=std_logic lab=ONE}
C {lab_pin.sym} 520 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
