v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -50 50 -50 {}
L 4 50 -50 50 50 {}
L 4 50 50 -50 50 {}
L 4 -50 50 -50 -50 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -70 -20 -50 -20 {}
L 4 -70 20 -50 20 {}
L 4 50 -20 70 -20 {}
L 4 50 20 70 20 {}
L 4 -50 -28 -40 -20 {}
L 4 -40 -20 -50 -12 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 -72.5 -22.5 -67.5 -17.5 {name=CK dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=EN dir=in}
B 5 67.5 -22.5 72.5 -17.5 {name=CLK dir=out}
B 5 67.5 17.5 72.5 22.5 {name=CLKB dir=out}
T {@symname} -50 -65 0 0 0.2 0.2 {}
T {@name} 55 -65 0 0 0.2 0.2 {}
T {VDD} 3 -48 0 0 0.15 0.15 {}
T {VSS} 3 38 0 0 0.15 0.15 {}
T {CK} -47 -25 0 0 0.15 0.15 {}
T {EN} -47 15 0 0 0.15 0.15 {}
T {CLK} 47 -25 0 1 0.15 0.15 {}
T {CLKB} 47 15 0 1 0.15 0.15 {}
