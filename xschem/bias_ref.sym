v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=PB dir=out}
T {@symname} -55 -45 0 0 0.2 0.2 {}
T {@name} 65 -65 0 0 0.2 0.2 {}
T {VDD} 3 -48 0 0 0.15 0.15 {}
T {VSS} 3 35 0 0 0.15 0.15 {}
T {EN} -55 -5 0 0 0.15 0.15 {}
T {PB} 40 -5 0 0 0.15 0.15 {}
