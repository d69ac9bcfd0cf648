v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=BL dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=BLB dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=SAE dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=SAE_N dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=Q dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {BL} -75 -46 0 0 0.2 0.2 {}
T {BLB} -75 -26 0 0 0.2 0.2 {}
T {SAE} -75 14 0 0 0.2 0.2 {}
T {SAE_N} -75 34 0 0 0.2 0.2 {}
T {Q} 75 -6 0 1 0.2 0.2 {}
T {VDD} -10 -55 0 0 0.2 0.2 {}
T {VSS} -10 45 0 0 0.2 0.2 {}
T {@symname} -80 -90 0 0 0.25 0.25 {}
T {@name} 85 -90 0 0 0.25 0.25 {}
