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
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -20 -60 -20 {}
L 7 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PB dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=TRIM[6:0] dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=VN dir=out}
B 5 77.5 17.5 82.5 22.5 {name=VP dir=out}
T {@symname} -55 -55 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {VDD} 3 -58 0 0 0.15 0.15 {}
T {VSS} 3 45 0 0 0.15 0.15 {}
T {PB} -55 -25 0 0 0.15 0.15 {}
T {TRIM[6:0]} -55 15 0 0 0.15 0.15 {}
T {VN} 40 -25 0 0 0.15 0.15 {}
T {VP} 40 15 0 0 0.15 0.15 {}
