v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=SEL_N dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN_N dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=SAE dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=WL dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {SEL_N} -55 -46 0 0 0.2 0.2 {}
T {EN_N} -55 -6 0 0 0.2 0.2 {}
T {SAE} -55 34 0 0 0.2 0.2 {}
T {WL} 55 -6 0 1 0.2 0.2 {}
T {VDD} -10 -55 0 0 0.2 0.2 {}
T {VSS} -10 45 0 0 0.2 0.2 {}
T {@symname} -60 -90 0 0 0.25 0.25 {}
T {@name} 65 -90 0 0 0.25 0.25 {}
