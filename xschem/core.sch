v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -270 0 0 {name=p2 lab=INN}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=CLK}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=VREF}
C {ipin.sym} -600 -180 0 0 {name=p5 lab=SIGN}
C {ipin.sym} -600 -150 0 0 {name=p6 lab=MAG4}
C {ipin.sym} -600 -120 0 0 {name=p7 lab=MAG3}
C {ipin.sym} -600 -90 0 0 {name=p8 lab=MAG2}
C {ipin.sym} -600 -60 0 0 {name=p9 lab=MAG1}
C {ipin.sym} -600 -30 0 0 {name=p10 lab=MAG0}
C {ipin.sym} -600 0 0 0 {name=p11 lab=HALF}
C {opin.sym} -600 30 0 0 {name=p12 lab=OUTP}
C {opin.sym} -600 60 0 0 {name=p13 lab=OUTN}
C {iopin.sym} -600 90 0 0 {name=p14 lab=VDD}
C {iopin.sym} -600 120 0 0 {name=p15 lab=VSS}
C {comparator.sym} 0 0 0 0 {name=xcmp}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=INP}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=INN}
C {lab_pin.sym} -80 40 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=OUTP}
C {lab_pin.sym} 80 20 0 1 {name=l5 lab=OUTN}
C {lab_pin.sym} 80 40 0 1 {name=l6 lab=DIP}
C {lab_pin.sym} 80 60 0 1 {name=l7 lab=DIN}
C {lab_pin.sym} 80 80 0 1 {name=l8 lab=TAIL}
C {lab_pin.sym} 80 100 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 80 120 0 1 {name=l10 lab=VSS}
C {trim_array.sym} 400 0 0 0 {name=xtrim}
C {lab_pin.sym} 320 0 0 0 {name=l11 lab=VREF}
C {lab_pin.sym} 320 20 0 0 {name=l12 lab=SIGN}
C {lab_pin.sym} 320 40 0 0 {name=l13 lab=MAG4}
C {lab_pin.sym} 320 60 0 0 {name=l14 lab=MAG3}
C {lab_pin.sym} 320 80 0 0 {name=l15 lab=MAG2}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=MAG1}
C {lab_pin.sym} 320 120 0 0 {name=l17 lab=MAG0}
C {lab_pin.sym} 320 140 0 0 {name=l18 lab=HALF}
C {lab_pin.sym} 480 0 0 1 {name=l19 lab=DIP}
C {lab_pin.sym} 480 20 0 1 {name=l20 lab=DIN}
C {lab_pin.sym} 480 40 0 1 {name=l21 lab=TAIL}
C {lab_pin.sym} 480 60 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 480 80 0 1 {name=l23 lab=VSS}
T {Typed out by xschem/core_schematics.py; edit the script, not this sheet} -200 -1200 0 0 0.3 0.3 {}
