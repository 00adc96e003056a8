v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 77.5 -2.5 82.5 2.5 {name=DIP dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=DIN dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=TAIL dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=VREF dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=SIGN dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=MAG4 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=MAG3 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=MAG2 dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=MAG1 dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=MAG0 dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=HALF dir=in}
B 5 77.5 57.5 82.5 62.5 {name=VDD dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=VSS dir=inout}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 160 {}
L 4 60 160 -60 160 {}
L 4 -60 160 -60 -20 {}
L 4 -80 0 -60 0 {}
T {VREF} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {SIGN} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {MAG4} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
T {MAG3} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
T {MAG2} -55 74 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
T {MAG1} -55 94 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
T {MAG0} -55 114 0 0 0.2 0.2 {}
L 4 -80 140 -60 140 {}
T {HALF} -55 134 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {DIP} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
T {DIN} 55 14 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
T {TAIL} 55 34 0 1 0.2 0.2 {}
L 4 60 60 80 60 {}
T {VDD} 55 54 0 1 0.2 0.2 {}
L 4 60 80 80 80 {}
T {VSS} 55 74 0 1 0.2 0.2 {}
T {@symname} -50 165 0 0 0.25 0.25 {}
T {@name} -50 -40 0 0 0.25 0.25 {}
