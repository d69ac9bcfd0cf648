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
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {A} -55 -6 0 0 0.2 0.2 {}
T {Y} 55 -6 0 1 0.2 0.2 {}
T {VDD} -10 -55 0 0 0.2 0.2 {}
T {VSS} -10 45 0 0 0.2 0.2 {}
T {@symname} -60 -90 0 0 0.25 0.25 {}
T {@name} 65 -90 0 0 0.25 0.25 {}
