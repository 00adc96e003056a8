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
B 5 -82.5 -2.5 -77.5 2.5 {name=INP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=CLK dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUTP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=OUTN dir=out}
B 5 77.5 37.5 82.5 42.5 {name=DIP dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=DIN dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=TAIL dir=inout}
B 5 77.5 97.5 82.5 102.5 {name=VDD dir=inout}
B 5 77.5 117.5 82.5 122.5 {name=VSS dir=inout}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -20 {}
L 4 -80 0 -60 0 {}
T {INP} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {INN} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {CLK} -55 34 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {OUTP} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
T {OUTN} 55 14 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
T {DIP} 55 34 0 1 0.2 0.2 {}
L 4 60 60 80 60 {}
T {DIN} 55 54 0 1 0.2 0.2 {}
L 4 60 80 80 80 {}
T {TAIL} 55 74 0 1 0.2 0.2 {}
L 4 60 100 80 100 {}
T {VDD} 55 94 0 1 0.2 0.2 {}
L 4 60 120 80 120 {}
T {VSS} 55 114 0 1 0.2 0.2 {}
T {@symname} -50 145 0 0 0.25 0.25 {}
T {@name} -50 -40 0 0 0.25 0.25 {}
