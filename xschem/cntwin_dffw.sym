v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -50 60 -50 60 50 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VDD dir=inout}
T {VDD} -55 -36 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VSS dir=inout}
T {VSS} -55 -16 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=D dir=in}
T {D} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=CK dir=in}
T {CK} -55 24 0 0 0.15 0.15 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=QB dir=out}
T {QB} 55 -36 0 1 0.15 0.15 {}
T {@symname} -55 -72 0 0 0.2 0.2 {}
T {@name} -55 54 0 0 0.2 0.2 {}
