v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wordline driver} -460 -300 0 0 0.5 0.5 {}
T {NOR3 of select, enable and SAE,
small, so that EN_N and SAE
carry little gate load} 60 -20 0 0 0.2 0.2 {}
T {0.5 um for select and enable,
4 um for SAE, which
starts the close} 60 510 0 0 0.2 0.2 {}
T {12u PMOS for the close into the
wider output NMOS, NMOS at 3u
for the rise} 960 -60 0 0 0.2 0.2 {}
T {output stage, 8u in four fingers
for a 10 to 90% wordline rise of
about 50 ps at tt into sixteen
cells and the wire} 1260 -60 0 0 0.2 0.2 {}
T {16u, so the far wordline falls
through 50% 70 ps after SAE_WL
at tt} 1260 520 0 0 0.2 0.2 {}
C {ipin.sym} -380 -240 0 0 {name=p1 lab=SEL_N}
C {ipin.sym} -380 -210 0 0 {name=p2 lab=EN_N}
C {ipin.sym} -380 -180 0 0 {name=p3 lab=SAE}
C {opin.sym} -380 -150 0 0 {name=p4 lab=WL}
C {iopin.sym} -380 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -380 -90 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=PS l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SEL_N}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=P1}
N 20 0 60 0 {}
C {lab_pin.sym} 60 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=PE l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l5 sig_type=std_logic lab=P1}
C {lab_pin.sym} -20 140 0 0 {name=l6 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 20 170 0 0 {name=l7 sig_type=std_logic lab=P2}
N 20 140 60 140 {}
C {lab_pin.sym} 60 140 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=PA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l9 sig_type=std_logic lab=P2}
C {lab_pin.sym} -20 280 0 0 {name=l10 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 20 310 0 0 {name=l11 sig_type=std_logic lab=X}
N 20 280 60 280 {}
C {lab_pin.sym} 60 280 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 470 0 0 {name=NS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 440 0 0 {name=l13 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 470 0 0 {name=l14 sig_type=std_logic lab=SEL_N}
C {lab_pin.sym} 20 500 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 20 470 60 470 {}
C {lab_pin.sym} 60 470 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 470 0 0 {name=NE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 440 0 0 {name=l17 sig_type=std_logic lab=X}
C {lab_pin.sym} 280 470 0 0 {name=l18 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 320 500 0 0 {name=l19 sig_type=std_logic lab=VSS}
N 320 470 360 470 {}
C {lab_pin.sym} 360 470 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 470 0 0 {name=NA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 440 0 0 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 580 470 0 0 {name=l22 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 620 500 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 620 470 660 470 {}
C {lab_pin.sym} 660 470 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=PX l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=X}
C {lab_pin.sym} 920 30 0 0 {name=l27 sig_type=std_logic lab=XB}
N 920 0 960 0 {}
C {lab_pin.sym} 960 0 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 470 0 0 {name=NX l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 440 0 0 {name=l29 sig_type=std_logic lab=XB}
C {lab_pin.sym} 880 470 0 0 {name=l30 sig_type=std_logic lab=X}
C {lab_pin.sym} 920 500 0 0 {name=l31 sig_type=std_logic lab=VSS}
N 920 470 960 470 {}
C {lab_pin.sym} 960 470 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=PW l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l34 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1220 30 0 0 {name=l35 sig_type=std_logic lab=WL}
N 1220 0 1260 0 {}
C {lab_pin.sym} 1260 0 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 470 0 0 {name=NW l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 440 0 0 {name=l37 sig_type=std_logic lab=WL}
C {lab_pin.sym} 1180 470 0 0 {name=l38 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1220 500 0 0 {name=l39 sig_type=std_logic lab=VSS}
N 1220 470 1260 470 {}
C {lab_pin.sym} 1260 470 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 470 0 0 {name=ND l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 440 0 0 {name=l41 sig_type=std_logic lab=WL}
C {lab_pin.sym} 1480 470 0 0 {name=l42 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1520 500 0 0 {name=l43 sig_type=std_logic lab=VSS}
N 1520 470 1560 470 {}
C {lab_pin.sym} 1560 470 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {4u pulls the wordline down as
SAE rises, two stages ahead of the
output NMOS. It fights the 8u PMOS
only until XB rises, and took 25 mV
off the code 0 split at tt} 1560 520 0 0 0.2 0.2 {}
