v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
T {VDD} -55 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout}
T {VSS} -55 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=D dir=in}
T {D} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=CK dir=in}
T {CK} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=RSTN dir=in}
T {RSTN} -55 34 0 0 0.15 0.15 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=QB dir=out}
T {QB} 55 -46 0 1 0.15 0.15 {}
T {@symname} -55 -82 0 0 0.2 0.2 {}
T {@name} -55 64 0 0 0.2 0.2 {}
