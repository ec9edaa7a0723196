v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -40 30 -40 {}
L 4 30 -40 30 40 {}
L 4 30 40 -30 40 {}
L 4 -30 40 -30 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -50 0 -30 0 {}
L 4 0 -20 0 20 {}
L 4 -5 10 0 20 {}
L 4 5 10 0 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -52.5 -2.5 -47.5 2.5 {name=PB dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=OUT dir=out}
T {@symname} -30 -55 0 0 0.2 0.2 {}
T {@name} 35 -55 0 0 0.2 0.2 {}
T {VDD} 3 -38 0 0 0.15 0.15 {}
T {PB} -27 -5 0 0 0.15 0.15 {}
T {OUT} 3 25 0 0 0.15 0.15 {}
