v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 -20 -15 -20 15 {}
L 4 -20 -15 10 -15 {}
L 4 -5 15 25 15 {}
L 4 10 -15 10 15 {}
L 4 -5 -15 -5 15 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=out}
T {@symname} -40 -65 0 0 0.2 0.2 {}
T {@name} 45 -65 0 0 0.2 0.2 {}
T {VDD} 3 -48 0 0 0.15 0.15 {}
T {VSS} 3 38 0 0 0.15 0.15 {}
T {IN} -37 -5 0 0 0.15 0.15 {}
T {OUT} 37 -5 0 1 0.15 0.15 {}
