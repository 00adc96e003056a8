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
C {ipin.sym} -200 -1120 0 0 {name=p8 lab=DONE}
C {ipin.sym} -200 -1080 0 0 {name=p9 lab=RAIL}
T {CAL and DONE chains} 40 -1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1320 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -1350 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -1320 0 0 {name=l2 lab=CAL}
C {lab_pin.sym} 120 -1290 0 1 {name=l3 lab=CALB}
C {lab_pin.sym} 120 -1320 0 1 {name=l4 lab=VDD}
T {minimum inverter} 210 -1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -1200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -1230 0 1 {name=l5 lab=CALB}
C {lab_pin.sym} 80 -1200 0 0 {name=l6 lab=CAL}
C {lab_pin.sym} 120 -1170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 -1200 0 1 {name=l8 lab=VSS}
T {minimum inverter} 210 -1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 -1320 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 -1350 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 530 -1320 0 0 {name=l10 lab=CALB}
C {lab_pin.sym} 570 -1290 0 1 {name=l11 lab=CALD}
C {lab_pin.sym} 570 -1320 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 550 -1200 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 -1230 0 1 {name=l13 lab=CALD}
C {lab_pin.sym} 530 -1200 0 0 {name=l14 lab=CALB}
C {lab_pin.sym} 570 -1170 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 570 -1200 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1320 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1350 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 980 -1320 0 0 {name=l18 lab=DNY}
C {lab_pin.sym} 1020 -1290 0 1 {name=l19 lab=DNE}
C {lab_pin.sym} 1020 -1320 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1200 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1230 0 1 {name=l21 lab=DNE}
C {lab_pin.sym} 980 -1200 0 0 {name=l22 lab=DNY}
C {lab_pin.sym} 1020 -1170 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 -1200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1450 -1320 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 -1350 0 1 {name=l25 lab=RAIL}
C {lab_pin.sym} 1430 -1320 0 0 {name=l26 lab=DNF}
C {lab_pin.sym} 1470 -1290 0 1 {name=l27 lab=DNG}
C {lab_pin.sym} 1470 -1320 0 1 {name=l28 lab=RAIL}
T {lvt, pulls up from TAP near 0.85 V} 1560 -1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -1200 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 -1230 0 1 {name=l29 lab=DNG}
C {lab_pin.sym} 1430 -1200 0 0 {name=l30 lab=DNF}
C {lab_pin.sym} 1470 -1170 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1470 -1200 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -1320 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -1350 0 1 {name=l33 lab=RAIL}
C {lab_pin.sym} 1880 -1320 0 0 {name=l34 lab=DNE}
C {lab_pin.sym} 1920 -1290 0 1 {name=l35 lab=TOPG}
C {lab_pin.sym} 1920 -1320 0 1 {name=l36 lab=RAIL}
T {copy of M17 on REFN} 2010 -1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1200 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -1230 0 1 {name=l37 lab=TOPG}
C {lab_pin.sym} 1880 -1200 0 0 {name=l38 lab=DNE}
C {lab_pin.sym} 1920 -1170 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1920 -1200 0 1 {name=l40 lab=VSS}
T {CAL drives the VREF switches through VON and VONB, which wait for the TAP and REFN switches to open, so
that a reset during operation does not tie TAP to VREF. DONE drives the TAP and REFN switches through
DNB to DNF, six stages, so the hand-over switches open before TAP and REFN close. The PMOS gates of
the TAP, REFN and hand-over switches and of the SEED string's top switch come from inverters powered
by RAIL, so they sit well above each source while open, also while VDD is low.} 40 -1110 0 0 0.25 0.25 {}
T {TAP to INP} 40 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -860 0 0 {name=M1 L=0.15 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -890 0 1 {name=l41 lab=TAP}
C {lab_pin.sym} 80 -860 0 0 {name=l42 lab=DNF}
C {lab_pin.sym} 120 -830 0 1 {name=l43 lab=INP}
C {lab_pin.sym} 120 -860 0 1 {name=l44 lab=VSS}
T {lvt, 32 um so that INP on its 1 pF hold capacitor follows TAP within about 0.35 ns at ss} 210 -865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -740 0 0 {name=M2 L=0.35 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -770 0 1 {name=l45 lab=TAP}
C {lab_pin.sym} 80 -740 0 0 {name=l46 lab=DNG}
C {lab_pin.sym} 120 -710 0 1 {name=l47 lab=INP}
C {lab_pin.sym} 120 -740 0 1 {name=l48 lab=TAP}
T {lvt, carries the upper TAP range at ss; well on TAP, never on VDD; held open with its gate at RAIL,\nabout 0.9 V above TAP, since at its own source it would leak about 1 uA into TAP at ff and 100 C} 210 -745 0 0 0.2 0.2 {}
T {VREF to INP} 40 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -500 0 0 {name=M3 L=0.15 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -530 0 1 {name=l49 lab=VREF}
C {lab_pin.sym} 80 -500 0 0 {name=l50 lab=VON}
C {lab_pin.sym} 120 -470 0 1 {name=l51 lab=INP}
C {lab_pin.sym} 120 -500 0 1 {name=l52 lab=VSS}
T {same as the TAP switch} 210 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -380 0 0 {name=M4 L=0.35 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -410 0 1 {name=l53 lab=VREF}
C {lab_pin.sym} 80 -380 0 0 {name=l54 lab=VONB}
C {lab_pin.sym} 120 -350 0 1 {name=l55 lab=INP}
C {lab_pin.sym} 120 -380 0 1 {name=l56 lab=VREF}
T {same, well on VREF} 210 -385 0 0 0.2 0.2 {}
T {REFN to INN} 1040 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -860 0 0 {name=M5 L=0.15 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -890 0 1 {name=l57 lab=REFN}
C {lab_pin.sym} 1080 -860 0 0 {name=l58 lab=DNF}
C {lab_pin.sym} 1120 -830 0 1 {name=l59 lab=INN}
C {lab_pin.sym} 1120 -860 0 1 {name=l60 lab=VSS}
T {copy of M1} 1210 -865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -740 0 0 {name=M6 L=0.35 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -770 0 1 {name=l61 lab=REFN}
C {lab_pin.sym} 1080 -740 0 0 {name=l62 lab=DNG}
C {lab_pin.sym} 1120 -710 0 1 {name=l63 lab=INN}
C {lab_pin.sym} 1120 -740 0 1 {name=l64 lab=REFN}
T {copy of M2 on the same gate node, well on REFN} 1210 -745 0 0 0.2 0.2 {}
T {VREF to INN} 1040 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -500 0 0 {name=M7 L=0.15 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 1 {name=l65 lab=VREF}
C {lab_pin.sym} 1080 -500 0 0 {name=l66 lab=VON}
C {lab_pin.sym} 1120 -470 0 1 {name=l67 lab=INN}
C {lab_pin.sym} 1120 -500 0 1 {name=l68 lab=VSS}
T {copy of M3} 1210 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -380 0 0 {name=M8 L=0.35 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -410 0 1 {name=l69 lab=VREF}
C {lab_pin.sym} 1080 -380 0 0 {name=l70 lab=VONB}
C {lab_pin.sym} 1120 -350 0 1 {name=l71 lab=INN}
C {lab_pin.sym} 1120 -380 0 1 {name=l72 lab=VREF}
T {copy of M4} 1210 -385 0 0 0.2 0.2 {}
T {INP and INN carry the same switches on the same gate nodes. In calibration (CAL high) both sit on VREF.
In the hand-over (CAL low, DONE low, six clocks) INP is charged from SEED, a copy of RAIL/2 with a reservoir
like VREF's, while INN stays on VREF through the same switches, so that INP brings TAP's own level when it joins TAP and TAP does not take the charge of
INP's node at VREF. In normal operation (DONE high) INP sits on TAP and INN on REFN, a copy of TAP's source
network, so the kickback that builds up on TAP builds up on REFN alike. While VDD is low only the VREF PMOS
conduct, so neither TAP nor REFN is tied to VREF} 40 -250 0 0 0.25 0.25 {}
T {REFN source network} 2000 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2060 -860 0 0 {name=R1
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2060 -890 0 1 {name=l73 lab=VREF}
C {lab_pin.sym} 2060 -830 0 0 {name=l74 lab=refn1}
C {lab_pin.sym} 2040 -860 0 0 {name=l75 lab=VSS}
T {divider unit, four give the divider's Thevenin resistance} 2170 -865 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2060 -750 0 0 {name=R2
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2060 -780 0 1 {name=l76 lab=refn1}
C {lab_pin.sym} 2060 -720 0 0 {name=l77 lab=refn2}
C {lab_pin.sym} 2040 -750 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2060 -640 0 0 {name=R3
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2060 -670 0 1 {name=l79 lab=refn2}
C {lab_pin.sym} 2060 -610 0 0 {name=l80 lab=refn3}
C {lab_pin.sym} 2040 -640 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2060 -530 0 0 {name=R4
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2060 -560 0 1 {name=l82 lab=refn3}
C {lab_pin.sym} 2060 -500 0 0 {name=l83 lab=REFN}
C {lab_pin.sym} 2040 -530 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2060 -380 0 0 {name=C1 model=cap_mim_m3_1 W=37.7 L=37.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2060 -410 0 1 {name=l85 lab=REFN}
C {lab_pin.sym} 2060 -350 0 1 {name=l86 lab=VSS}
T {copy of the divider's upper MIM} 2170 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2060 -240 0 0 {name=C2 model=cap_mim_m3_1 W=27.5 L=27.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2060 -270 0 1 {name=l87 lab=REFN}
C {lab_pin.sym} 2060 -210 0 1 {name=l88 lab=VSS}
T {copy of the lower MIM; resize both with the divider} 2170 -245 0 0 0.2 0.2 {}
T {Reference reservoir} 2900 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2960 -840 0 0 {name=C3 model=cap_mim_m3_1 W=33.2 L=33.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2960 -870 0 1 {name=l89 lab=VREF}
C {lab_pin.sym} 2960 -810 0 1 {name=l90 lab=VSS}
T {holds VREF still under both inputs' kickback in calibration; C3 and C4 match TAP's C1 and C2 within 1 %} 3070 -845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2960 -640 0 0 {name=C4 model=cap_mim_m3_1 W=33.2 L=33.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2960 -670 0 1 {name=l91 lab=VREF}
C {lab_pin.sym} 2960 -610 0 1 {name=l92 lab=VSS}
T {Hold capacitors} 3700 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 -840 0 0 {name=C6 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3760 -870 0 1 {name=l1139 lab=INP}
C {lab_pin.sym} 3760 -810 0 1 {name=l1140 lab=VSS}
T {1 pF: takes the pair's kick inside the switches} 3870 -845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 -640 0 0 {name=C7 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3760 -670 0 1 {name=l1141 lab=INN}
C {lab_pin.sym} 3760 -610 0 1 {name=l1142 lab=VSS}
T {copy of C6} 3870 -645 0 0 0.2 0.2 {}
T {Without them the evaluation kick, about 80 mV behind the switches at ss, passes through the VREF
switches in calibration and through the TAP and REFN switches in normal operation, and the two pairs'
mismatch leaves the calibrated zero up to 7 mV from the normal-mode trip point. 1 pF against the pair's
input capacitance (about 0.2 pF with 52 units of 0.42 x 1 um a side) brings that within 1.5 mV at ss on four
mismatch samples. The 32 um switches pass more of the kick to the sources than 16 um ones did (within 0.9 mV),
so a smaller gap needs a larger C6 and C7 with switches widened in step. A smaller pair kicks less; the
divider's upper MIM and its REFN copy carry C6 and C7.} 3700 -560 0 0 0.2 0.2 {}
T {Wire loads} 2900 -500 0 0 0.3 0.3 {}
C {capa.sym} 2960 -400 0 0 {name=Cw_TAP m=1 value=5f}
C {lab_pin.sym} 2960 -430 0 1 {name=l93 lab=TAP}
C {lab_pin.sym} 2960 -370 0 1 {name=l94 lab=VSS}
C {capa.sym} 3160 -400 0 0 {name=Cw_REFN m=1 value=5f}
C {lab_pin.sym} 3160 -430 0 1 {name=l95 lab=REFN}
C {lab_pin.sym} 3160 -370 0 1 {name=l96 lab=VSS}
C {capa.sym} 3360 -400 0 0 {name=Cw_VREF m=1 value=5f}
C {lab_pin.sym} 3360 -430 0 1 {name=l97 lab=VREF}
C {lab_pin.sym} 3360 -370 0 1 {name=l98 lab=VSS}
T {wire load estimates, equal on TAP and REFN and on the routes to the core's INP and INN} 2900 -330 0 0 0.15 0.15 {}
C {capa.sym} 3560 -400 0 0 {name=Cw_INP m=1 value=8f}
C {lab_pin.sym} 3560 -430 0 1 {name=l99 lab=INP}
C {lab_pin.sym} 3560 -370 0 1 {name=l100 lab=VSS}
C {capa.sym} 3760 -400 0 0 {name=Cw_INN m=1 value=8f}
C {lab_pin.sym} 3760 -430 0 1 {name=l101 lab=INN}
C {lab_pin.sym} 3760 -370 0 1 {name=l102 lab=VSS}
T {DONE chain} 40 -2020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1920 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -1950 0 1 {name=l1001 lab=VDD}
C {lab_pin.sym} 80 -1920 0 0 {name=l1002 lab=DONE}
C {lab_pin.sym} 120 -1890 0 1 {name=l1003 lab=DNB}
C {lab_pin.sym} 120 -1920 0 1 {name=l1004 lab=VDD}
T {minimum inverters; DNB and DND give HO, DNF to DNH come} 210 -1925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -1800 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -1830 0 1 {name=l1005 lab=DNB}
C {lab_pin.sym} 80 -1800 0 0 {name=l1006 lab=DONE}
C {lab_pin.sym} 120 -1770 0 1 {name=l1007 lab=VSS}
C {lab_pin.sym} 120 -1800 0 1 {name=l1008 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 550 -1920 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 -1950 0 1 {name=l1009 lab=VDD}
C {lab_pin.sym} 530 -1920 0 0 {name=l1010 lab=DNB}
C {lab_pin.sym} 570 -1890 0 1 {name=l1011 lab=DND}
C {lab_pin.sym} 570 -1920 0 1 {name=l1012 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 550 -1800 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 -1830 0 1 {name=l1013 lab=DND}
C {lab_pin.sym} 530 -1800 0 0 {name=l1014 lab=DNB}
C {lab_pin.sym} 570 -1770 0 1 {name=l1015 lab=VSS}
C {lab_pin.sym} 570 -1800 0 1 {name=l1016 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1920 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1950 0 1 {name=l1017 lab=VDD}
C {lab_pin.sym} 980 -1920 0 0 {name=l1018 lab=DND}
C {lab_pin.sym} 1020 -1890 0 1 {name=l1019 lab=DNX}
C {lab_pin.sym} 1020 -1920 0 1 {name=l1020 lab=VDD}
T {two more stages, so TAP and REFN close two stages after} 1110 -1925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1800 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1830 0 1 {name=l1021 lab=DNX}
C {lab_pin.sym} 980 -1800 0 0 {name=l1022 lab=DND}
C {lab_pin.sym} 1020 -1770 0 1 {name=l1023 lab=VSS}
C {lab_pin.sym} 1020 -1800 0 1 {name=l1024 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -1920 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 -1950 0 1 {name=l1025 lab=VDD}
C {lab_pin.sym} 1430 -1920 0 0 {name=l1026 lab=DNX}
C {lab_pin.sym} 1470 -1890 0 1 {name=l1027 lab=DNY}
C {lab_pin.sym} 1470 -1920 0 1 {name=l1028 lab=VDD}
T {the hand-over switches open} 1560 -1925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -1800 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 -1830 0 1 {name=l1029 lab=DNY}
C {lab_pin.sym} 1430 -1800 0 0 {name=l1030 lab=DNX}
C {lab_pin.sym} 1470 -1770 0 1 {name=l1031 lab=VSS}
C {lab_pin.sym} 1470 -1800 0 1 {name=l1032 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -1920 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -1950 0 1 {name=l1033 lab=VDD}
C {lab_pin.sym} 1880 -1920 0 0 {name=l1034 lab=DNE}
C {lab_pin.sym} 1920 -1890 0 1 {name=l1035 lab=DNF}
C {lab_pin.sym} 1920 -1920 0 1 {name=l1036 lab=VDD}
T {drives M1 and M5} 2010 -1925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1800 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -1830 0 1 {name=l1037 lab=DNF}
C {lab_pin.sym} 1880 -1800 0 0 {name=l1038 lab=DNE}
C {lab_pin.sym} 1920 -1770 0 1 {name=l1039 lab=VSS}
C {lab_pin.sym} 1920 -1800 0 1 {name=l1040 lab=VSS}
T {Hand-over: CAL low, DONE low} 2400 -2020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -1960 0 0 {name=M27 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -1990 0 1 {name=l1041 lab=VDD}
C {lab_pin.sym} 2440 -1960 0 0 {name=l1042 lab=CALD}
C {lab_pin.sym} 2480 -1930 0 1 {name=l1043 lab=hon}
C {lab_pin.sym} 2480 -1960 0 1 {name=l1044 lab=VDD}
T {NOR of CALD and DND: HO is high only in the hand-over; PMOS 4 um, since two stand in series; NMOS 1 um each, which the series pair about matches in drive} 2570 -1965 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -1840 0 0 {name=M28 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -1870 0 1 {name=l1045 lab=hon}
C {lab_pin.sym} 2440 -1840 0 0 {name=l1046 lab=DND}
C {lab_pin.sym} 2480 -1810 0 1 {name=l1047 lab=HO}
C {lab_pin.sym} 2480 -1840 0 1 {name=l1048 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2460 -1720 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -1750 0 1 {name=l1049 lab=HO}
C {lab_pin.sym} 2440 -1720 0 0 {name=l1050 lab=CALD}
C {lab_pin.sym} 2480 -1690 0 1 {name=l1051 lab=VSS}
C {lab_pin.sym} 2480 -1720 0 1 {name=l1052 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2860 -1720 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 -1750 0 1 {name=l1053 lab=HO}
C {lab_pin.sym} 2840 -1720 0 0 {name=l1054 lab=DND}
C {lab_pin.sym} 2880 -1690 0 1 {name=l1055 lab=VSS}
C {lab_pin.sym} 2880 -1720 0 1 {name=l1056 lab=VSS}
T {VREF switches: CAL high and TAP and REFN open} 40 -2420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -2320 0 0 {name=M48 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -2350 0 1 {name=l1057 lab=VDD}
C {lab_pin.sym} 80 -2320 0 0 {name=l1058 lab=DNF}
C {lab_pin.sym} 120 -2290 0 1 {name=l1059 lab=DNFB}
C {lab_pin.sym} 120 -2320 0 1 {name=l1060 lab=VDD}
T {DNF two stages late: on the way into calibration} 210 -2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -2200 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -2230 0 1 {name=l1061 lab=DNFB}
C {lab_pin.sym} 80 -2200 0 0 {name=l1062 lab=DNF}
C {lab_pin.sym} 120 -2170 0 1 {name=l1063 lab=VSS}
C {lab_pin.sym} 120 -2200 0 1 {name=l1064 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 550 -2320 0 0 {name=M50 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 -2350 0 1 {name=l1065 lab=VDD}
C {lab_pin.sym} 530 -2320 0 0 {name=l1066 lab=DNFB}
C {lab_pin.sym} 570 -2290 0 1 {name=l1067 lab=DNFD}
C {lab_pin.sym} 570 -2320 0 1 {name=l1068 lab=VDD}
T {VON rises after TAP and REFN open} 660 -2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -2200 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 -2230 0 1 {name=l1069 lab=DNFD}
C {lab_pin.sym} 530 -2200 0 0 {name=l1070 lab=DNFB}
C {lab_pin.sym} 570 -2170 0 1 {name=l1071 lab=VSS}
C {lab_pin.sym} 570 -2200 0 1 {name=l1072 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -2360 0 0 {name=M52 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -2390 0 1 {name=l1073 lab=VDD}
C {lab_pin.sym} 980 -2360 0 0 {name=l1074 lab=CALB}
C {lab_pin.sym} 1020 -2330 0 1 {name=l1075 lab=von1}
C {lab_pin.sym} 1020 -2360 0 1 {name=l1076 lab=VDD}
T {NOR of CALB and DNFD: VON is high in calibration only once the TAP and REFN switches are open; PMOS 4 um, since two stand in series; NMOS 1 um each, which the series pair about matches in drive} 1110 -2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -2240 0 0 {name=M53 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -2270 0 1 {name=l1077 lab=von1}
C {lab_pin.sym} 980 -2240 0 0 {name=l1078 lab=DNFD}
C {lab_pin.sym} 1020 -2210 0 1 {name=l1079 lab=VON}
C {lab_pin.sym} 1020 -2240 0 1 {name=l1080 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -2120 0 0 {name=M54 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -2150 0 1 {name=l1081 lab=VON}
C {lab_pin.sym} 980 -2120 0 0 {name=l1082 lab=CALB}
C {lab_pin.sym} 1020 -2090 0 1 {name=l1083 lab=VSS}
C {lab_pin.sym} 1020 -2120 0 1 {name=l1084 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -2120 0 0 {name=M55 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -2150 0 1 {name=l1085 lab=VON}
C {lab_pin.sym} 1380 -2120 0 0 {name=l1086 lab=DNFD}
C {lab_pin.sym} 1420 -2090 0 1 {name=l1087 lab=VSS}
C {lab_pin.sym} 1420 -2120 0 1 {name=l1088 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -2360 0 0 {name=M56 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 -2390 0 1 {name=l1089 lab=VDD}
C {lab_pin.sym} 1830 -2360 0 0 {name=l1090 lab=VON}
C {lab_pin.sym} 1870 -2330 0 1 {name=l1091 lab=VONB}
C {lab_pin.sym} 1870 -2360 0 1 {name=l1092 lab=VDD}
T {drives M4 and M8; low while VDD is low, so those PMOS then conduct} 1960 -2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 -2240 0 0 {name=M57 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 -2270 0 1 {name=l1093 lab=VONB}
C {lab_pin.sym} 1830 -2240 0 0 {name=l1094 lab=VON}
C {lab_pin.sym} 1870 -2210 0 1 {name=l1095 lab=VSS}
C {lab_pin.sym} 1870 -2240 0 1 {name=l1096 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -1960 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -1990 0 1 {name=l1097 lab=RAIL}
C {lab_pin.sym} 3280 -1960 0 0 {name=l1098 lab=HO}
C {lab_pin.sym} 3320 -1930 0 1 {name=l1099 lab=HOR}
C {lab_pin.sym} 3320 -1960 0 1 {name=l1100 lab=RAIL}
T {RAIL-powered like M17: HOR opens M44 and M47 with their gates at RAIL} 3410 -1965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -1840 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -1870 0 1 {name=l1101 lab=HOR}
C {lab_pin.sym} 3280 -1840 0 0 {name=l1102 lab=HO}
C {lab_pin.sym} 3320 -1810 0 1 {name=l1103 lab=VSS}
C {lab_pin.sym} 3320 -1840 0 1 {name=l1104 lab=VSS}
T {Hand-over switches} 2400 -1560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2460 -1460 0 0 {name=M35 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 -1490 0 1 {name=l1105 lab=SEED}
C {lab_pin.sym} 2440 -1460 0 0 {name=l1106 lab=HO}
C {lab_pin.sym} 2480 -1430 0 1 {name=l1107 lab=INP}
C {lab_pin.sym} 2480 -1460 0 1 {name=l1108 lab=VSS}
T {SEED to INP in the hand-over; half of M3, since INP has six clocks to follow SEED} 2570 -1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 -1340 0 0 {name=M44 L=0.35 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 -1370 0 1 {name=l1109 lab=INP}
C {lab_pin.sym} 2440 -1340 0 0 {name=l1110 lab=HOR}
C {lab_pin.sym} 2480 -1310 0 1 {name=l1111 lab=SEED}
C {lab_pin.sym} 2480 -1340 0 1 {name=l1112 lab=RAIL}
T {copy of M4, well on RAIL: SEED falls to VSS after DONE while INP stays near RAIL/2} 2570 -1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2460 -1200 0 0 {name=M36 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 -1230 0 1 {name=l1113 lab=VREF}
C {lab_pin.sym} 2440 -1200 0 0 {name=l1114 lab=HO}
C {lab_pin.sym} 2480 -1170 0 1 {name=l1115 lab=INN}
C {lab_pin.sym} 2480 -1200 0 1 {name=l1116 lab=VSS}
T {copy of M35 on INN: INP and INN take the same charge when HO falls} 2570 -1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 -1080 0 0 {name=M47 L=0.35 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 -1110 0 1 {name=l1117 lab=INN}
C {lab_pin.sym} 2440 -1080 0 0 {name=l1118 lab=HOR}
C {lab_pin.sym} 2480 -1050 0 1 {name=l1119 lab=VREF}
C {lab_pin.sym} 2480 -1080 0 1 {name=l1120 lab=RAIL}
T {copy of M44 on the same gate node, well on RAIL like M44} 2570 -1085 0 0 0.2 0.2 {}
T {SEED: RAIL/2 from its own string while DONE is low} 3300 -1560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3340 -1460 0 0 {name=M37 L=0.15 W=160 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3360 -1490 0 1 {name=l1121 lab=RAIL}
C {lab_pin.sym} 3320 -1460 0 0 {name=l1122 lab=TOPG}
C {lab_pin.sym} 3360 -1430 0 1 {name=l1123 lab=stop}
C {lab_pin.sym} 3360 -1460 0 1 {name=l1124 lab=RAIL}
T {top switch, on until DONE: about 20 Ohm, which the upper units make up by being 1 % shorter, so SEED sits within 1.4 mV of RAIL/2 at DC (tt, ss and ff, rail 1.62 to 1.98 V); after DONE the string is off and SEED sits at VSS} 3450 -1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3360 -1350 0 0 {name=R5
W=8
L=24.75
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3360 -1380 0 1 {name=l1125 lab=stop}
C {lab_pin.sym} 3360 -1320 0 0 {name=l1126 lab=seed1}
C {lab_pin.sym} 3340 -1350 0 0 {name=l1127 lab=VSS}
T {four units of a quarter of the divider unit's resistance, W 8 um for matching: SEED at RAIL/2 behind about 1.1 kOhm. INP's 1 pF hold capacitor takes about 60 mV off SEED when the hand-over starts with the rail at 1.98 V, and SEED must win it back before DONE, about 14 ns later: with C5 the time constant is about 4 ns. The string draws about 0.45 mA from RAIL, in calibration only} 3470 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3360 -1240 0 0 {name=R6
W=8
L=24.75
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3360 -1270 0 1 {name=l1128 lab=seed1}
C {lab_pin.sym} 3360 -1210 0 0 {name=l1129 lab=SEED}
C {lab_pin.sym} 3340 -1240 0 0 {name=l1130 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3360 -1130 0 0 {name=R7
W=8
L=25
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3360 -1160 0 1 {name=l1131 lab=SEED}
C {lab_pin.sym} 3360 -1100 0 0 {name=l1132 lab=seed2}
C {lab_pin.sym} 3340 -1130 0 0 {name=l1133 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3360 -1020 0 0 {name=R8
W=8
L=25
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3360 -1050 0 1 {name=l1134 lab=seed2}
C {lab_pin.sym} 3360 -990 0 0 {name=l1135 lab=VSS}
C {lab_pin.sym} 3340 -1020 0 0 {name=l1136 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3960 -1440 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3960 -1470 0 1 {name=l1137 lab=SEED}
C {lab_pin.sym} 3960 -1410 0 1 {name=l1138 lab=VSS}
T {reservoir: holds SEED under the kickback of the hand-over's decisions} 4070 -1445 0 0 0.2 0.2 {}
