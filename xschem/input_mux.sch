v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Input mux} -200 -1560 0 0 0.5 0.5 {}
C {ipin.sym} -200 -1400 0 0 {name=p1 lab=TAP}
C {ipin.sym} -200 -1360 0 0 {name=p2 lab=VREF}
C {ipin.sym} -200 -1320 0 0 {name=p3 lab=CAL}
C {opin.sym} -200 -1280 0 0 {name=p4 lab=INP}
C {opin.sym} -200 -1240 0 0 {name=p5 lab=INN}
C {iopin.sym} -200 -1200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 -1160 0 0 {name=p7 lab=VSS}
T {CAL inverters} 40 -1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1320 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -1350 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 80 -1320 0 0 {name=l9 lab=CAL}
C {lab_pin.sym} 120 -1290 0 1 {name=l10 lab=CALB}
C {lab_pin.sym} 120 -1320 0 1 {name=l11 lab=VDD}
T {minimum inverter, static load} 210 -1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -1200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -1230 0 1 {name=l12 lab=CALB}
C {lab_pin.sym} 80 -1200 0 0 {name=l13 lab=CAL}
C {lab_pin.sym} 120 -1170 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 120 -1200 0 1 {name=l15 lab=VSS}
T {minimum inverter, static load} 210 -1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 -1320 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 -1350 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 530 -1320 0 0 {name=l17 lab=CALB}
C {lab_pin.sym} 570 -1290 0 1 {name=l18 lab=CALBUF}
C {lab_pin.sym} 570 -1320 0 1 {name=l19 lab=VDD}
T {same as CAL inverter} 660 -1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -1200 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 -1230 0 1 {name=l20 lab=CALBUF}
C {lab_pin.sym} 530 -1200 0 0 {name=l21 lab=CALB}
C {lab_pin.sym} 570 -1170 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 570 -1200 0 1 {name=l23 lab=VSS}
T {same as CAL inverter} 660 -1205 0 0 0.2 0.2 {}
T {INN side copies} 940 -1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1320 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1350 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 980 -1320 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1020 -1290 0 1 {name=l26 lab=TIE_HIGH}
C {lab_pin.sym} 1020 -1320 0 1 {name=l27 lab=VDD}
T {copy of CAL inverter} 1110 -1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1200 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1230 0 1 {name=l28 lab=TIE_HIGH}
C {lab_pin.sym} 980 -1200 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1020 -1170 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1020 -1200 0 1 {name=l31 lab=VSS}
T {copy of CAL inverter} 1110 -1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -1320 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 -1350 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1430 -1320 0 0 {name=l33 lab=TIE_HIGH}
C {lab_pin.sym} 1470 -1290 0 1 {name=l34 lab=TIE_LOW}
C {lab_pin.sym} 1470 -1320 0 1 {name=l35 lab=VDD}
T {copy of CAL inverter} 1560 -1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -1200 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 -1230 0 1 {name=l36 lab=TIE_LOW}
C {lab_pin.sym} 1430 -1200 0 0 {name=l37 lab=TIE_HIGH}
C {lab_pin.sym} 1470 -1170 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1470 -1200 0 1 {name=l39 lab=VSS}
T {copy of CAL inverter} 1560 -1205 0 0 0.2 0.2 {}
T {The INN switches take their gates from a copy of the CAL inverter pair,
so both inputs see the same gate networks behind the switch channels.} 40 -1100 0 0 0.25 0.25 {}
T {TAP to INP} 40 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -860 0 0 {name=M1 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -890 0 1 {name=l40 lab=TAP}
C {lab_pin.sym} 80 -860 0 0 {name=l41 lab=CALB}
C {lab_pin.sym} 120 -830 0 1 {name=l42 lab=INP}
C {lab_pin.sym} 120 -860 0 1 {name=l43 lab=VSS}
T {lvt, 2.5 kOhm at ss and 0.85 V} 210 -865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -740 0 0 {name=M2 L=0.35 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -770 0 1 {name=l44 lab=TAP}
C {lab_pin.sym} 80 -740 0 0 {name=l45 lab=CALBUF}
C {lab_pin.sym} 120 -710 0 1 {name=l46 lab=INP}
C {lab_pin.sym} 120 -740 0 1 {name=l47 lab=VDD}
T {lvt, 2.5 kOhm at ss and 0.85 V} 210 -745 0 0 0.2 0.2 {}
T {VREF branch to INP} 490 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 550 -860 0 0 {name=M3 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 -890 0 1 {name=l48 lab=REFP}
C {lab_pin.sym} 530 -860 0 0 {name=l49 lab=CALBUF}
C {lab_pin.sym} 570 -830 0 1 {name=l50 lab=INP}
C {lab_pin.sym} 570 -860 0 1 {name=l51 lab=VSS}
T {same as TAP switch} 660 -865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 -740 0 0 {name=M4 L=0.35 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 -770 0 1 {name=l52 lab=REFP}
C {lab_pin.sym} 530 -740 0 0 {name=l53 lab=CALB}
C {lab_pin.sym} 570 -710 0 1 {name=l54 lab=INP}
C {lab_pin.sym} 570 -740 0 1 {name=l55 lab=VDD}
T {same as TAP switch} 660 -745 0 0 0.2 0.2 {}
T {VREF branch to INN} 940 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -860 0 0 {name=M5 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -890 0 1 {name=l56 lab=REFN}
C {lab_pin.sym} 980 -860 0 0 {name=l57 lab=TIE_HIGH}
C {lab_pin.sym} 1020 -830 0 1 {name=l58 lab=INN}
C {lab_pin.sym} 1020 -860 0 1 {name=l59 lab=VSS}
T {same as TAP switch} 1110 -865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -740 0 0 {name=M6 L=0.35 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -770 0 1 {name=l60 lab=REFN}
C {lab_pin.sym} 980 -740 0 0 {name=l61 lab=TIE_LOW}
C {lab_pin.sym} 1020 -710 0 1 {name=l62 lab=INN}
C {lab_pin.sym} 1020 -740 0 1 {name=l63 lab=VDD}
T {same as TAP switch} 1110 -745 0 0 0.2 0.2 {}
T {Dummy on INN} 1390 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 -860 0 0 {name=M7 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1470 -890 0 1 {name=l64 lab=REFN}
C {lab_pin.sym} 1430 -860 0 0 {name=l65 lab=TIE_LOW}
C {lab_pin.sym} 1470 -830 0 1 {name=l66 lab=INN}
C {lab_pin.sym} 1470 -860 0 1 {name=l67 lab=VSS}
T {off copy of INP's idle switch} 1560 -865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1450 -740 0 0 {name=M8 L=0.35 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1470 -770 0 1 {name=l68 lab=REFN}
C {lab_pin.sym} 1430 -740 0 0 {name=l69 lab=TIE_HIGH}
C {lab_pin.sym} 1470 -710 0 1 {name=l70 lab=INN}
C {lab_pin.sym} 1470 -740 0 1 {name=l71 lab=VDD}
T {off copy of INP's idle switch} 1560 -745 0 0 0.2 0.2 {}
T {INN branch} 40 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 -500 0 0 {name=R1
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -530 0 1 {name=l72 lab=VREF}
C {lab_pin.sym} 100 -470 0 0 {name=l73 lab=refn1}
C {lab_pin.sym} 80 -500 0 0 {name=l74 lab=VSS}
T {divider unit, four give its Thevenin R} 210 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -390 0 0 {name=R2
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -420 0 1 {name=l75 lab=refn1}
C {lab_pin.sym} 100 -360 0 0 {name=l76 lab=refn2}
C {lab_pin.sym} 80 -390 0 0 {name=l77 lab=VSS}
T {same unit} 210 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -280 0 0 {name=R3
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -310 0 1 {name=l78 lab=refn2}
C {lab_pin.sym} 100 -250 0 0 {name=l79 lab=refn3}
C {lab_pin.sym} 80 -280 0 0 {name=l80 lab=VSS}
T {same unit} 210 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -170 0 0 {name=R4
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -200 0 1 {name=l81 lab=refn3}
C {lab_pin.sym} 100 -140 0 0 {name=l82 lab=REFN}
C {lab_pin.sym} 80 -170 0 0 {name=l83 lab=VSS}
T {same unit} 210 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -440 0 0 {name=C1 model=cap_mim_m3_1 W=29.92 L=29.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -470 0 1 {name=l84 lab=REFN}
C {lab_pin.sym} 500 -410 0 1 {name=l85 lab=VSS}
T {copy of upper divider MIM} 610 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -220 0 0 {name=C2 model=cap_mim_m3_1 W=27.9 L=27.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -250 0 1 {name=l86 lab=REFN}
C {lab_pin.sym} 500 -190 0 1 {name=l87 lab=VSS}
T {lower divider MIM plus poly share} 610 -225 0 0 0.2 0.2 {}
T {INP calibration branch} 940 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -500 0 0 {name=R5
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -530 0 1 {name=l88 lab=VREF}
C {lab_pin.sym} 1000 -470 0 0 {name=l89 lab=refp1}
C {lab_pin.sym} 980 -500 0 0 {name=l90 lab=VSS}
T {divider unit, four give its Thevenin R} 1110 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -390 0 0 {name=R6
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -420 0 1 {name=l91 lab=refp1}
C {lab_pin.sym} 1000 -360 0 0 {name=l92 lab=refp2}
C {lab_pin.sym} 980 -390 0 0 {name=l93 lab=VSS}
T {same unit} 1110 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -280 0 0 {name=R7
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -310 0 1 {name=l94 lab=refp2}
C {lab_pin.sym} 1000 -250 0 0 {name=l95 lab=refp3}
C {lab_pin.sym} 980 -280 0 0 {name=l96 lab=VSS}
T {same unit} 1110 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -170 0 0 {name=R8
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -200 0 1 {name=l97 lab=refp3}
C {lab_pin.sym} 1000 -140 0 0 {name=l98 lab=REFP}
C {lab_pin.sym} 980 -170 0 0 {name=l99 lab=VSS}
T {same unit} 1110 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -440 0 0 {name=C3 model=cap_mim_m3_1 W=29.92 L=29.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -470 0 1 {name=l100 lab=REFP}
C {lab_pin.sym} 1400 -410 0 1 {name=l101 lab=VSS}
T {copy of upper divider MIM} 1510 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -220 0 0 {name=C4 model=cap_mim_m3_1 W=27.9 L=27.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -250 0 1 {name=l102 lab=REFP}
C {lab_pin.sym} 1400 -190 0 1 {name=l103 lab=VSS}
T {lower divider MIM plus poly share} 1510 -225 0 0 0.2 0.2 {}
