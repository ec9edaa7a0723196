v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
L 4 -80 -20 -60 -20 {}
L 7 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=EN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=TRIM[6:0] dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=CLK dir=out}
B 5 77.5 17.5 82.5 22.5 {name=CLKB dir=out}
T {@symname} -60 -85 0 0 0.2 0.2 {}
T {@name} 65 -85 0 0 0.2 0.2 {}
T {VDD} 3 -68 0 0 0.15 0.15 {}
T {VSS} 3 58 0 0 0.15 0.15 {}
T {EN} -57 -25 0 0 0.15 0.15 {}
T {TRIM[6:0]} -57 15 0 0 0.15 0.15 {}
T {CLK} 57 -25 0 1 0.15 0.15 {}
T {CLKB} 57 15 0 1 0.15 0.15 {}
