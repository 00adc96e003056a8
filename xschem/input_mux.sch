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
T {CAL chain} 40 -1420 0 0 0.3 0.3 {}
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
C {lab_pin.sym} 980 -1320 0 0 {name=l18 lab=CALD}
C {lab_pin.sym} 1020 -1290 0 1 {name=l19 lab=CALE}
C {lab_pin.sym} 1020 -1320 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1200 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1230 0 1 {name=l21 lab=CALE}
C {lab_pin.sym} 980 -1200 0 0 {name=l22 lab=CALD}
C {lab_pin.sym} 1020 -1170 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 -1200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1450 -1320 0 0 {name=M17 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1470 -1350 0 1 {name=l25 lab=TAP}
C {lab_pin.sym} 1430 -1320 0 0 {name=l26 lab=CALE}
C {lab_pin.sym} 1470 -1290 0 1 {name=l27 lab=CALF}
C {lab_pin.sym} 1470 -1320 0 1 {name=l28 lab=TAP}
T {lvt, pulls up from TAP near 0.85 V} 1560 -1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -1200 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 -1230 0 1 {name=l29 lab=CALF}
C {lab_pin.sym} 1430 -1200 0 0 {name=l30 lab=CALE}
C {lab_pin.sym} 1470 -1170 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1470 -1200 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -1320 0 0 {name=M19 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -1350 0 1 {name=l33 lab=REFN}
C {lab_pin.sym} 1880 -1320 0 0 {name=l34 lab=CALE}
C {lab_pin.sym} 1920 -1290 0 1 {name=l35 lab=CALG}
C {lab_pin.sym} 1920 -1320 0 1 {name=l36 lab=REFN}
T {copy of M17 on REFN} 2010 -1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1200 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -1230 0 1 {name=l37 lab=CALG}
C {lab_pin.sym} 1880 -1200 0 0 {name=l38 lab=CALE}
C {lab_pin.sym} 1920 -1170 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1920 -1200 0 1 {name=l40 lab=VSS}
T {The PMOS gates of the TAP and REFN switches come from inverters powered by TAP and REFN,
so they sit at their own source and keep those switches open while VDD is low.
CALE, CALF and CALG come two stages after CALB and CALD, so on the way out of
calibration the VREF switches open before the TAP and REFN switches close.} 40 -1110 0 0 0.25 0.25 {}
T {TAP to INP} 40 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -860 0 0 {name=M1 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -890 0 1 {name=l41 lab=TAP}
C {lab_pin.sym} 80 -860 0 0 {name=l42 lab=CALE}
C {lab_pin.sym} 120 -830 0 1 {name=l43 lab=INP}
C {lab_pin.sym} 120 -860 0 1 {name=l44 lab=VSS}
T {lvt, wide so that INP settles on TAP before each decision at ss} 210 -865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -740 0 0 {name=M2 L=0.35 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -770 0 1 {name=l45 lab=TAP}
C {lab_pin.sym} 80 -740 0 0 {name=l46 lab=CALF}
C {lab_pin.sym} 120 -710 0 1 {name=l47 lab=INP}
C {lab_pin.sym} 120 -740 0 1 {name=l48 lab=TAP}
T {lvt, carries the upper TAP range at ss; well on TAP, never on VDD} 210 -745 0 0 0.2 0.2 {}
T {VREF to INP} 40 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -500 0 0 {name=M3 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -530 0 1 {name=l49 lab=VREF}
C {lab_pin.sym} 80 -500 0 0 {name=l50 lab=CALD}
C {lab_pin.sym} 120 -470 0 1 {name=l51 lab=INP}
C {lab_pin.sym} 120 -500 0 1 {name=l52 lab=VSS}
T {same as the TAP switch} 210 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -380 0 0 {name=M4 L=0.35 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -410 0 1 {name=l53 lab=VREF}
C {lab_pin.sym} 80 -380 0 0 {name=l54 lab=CALB}
C {lab_pin.sym} 120 -350 0 1 {name=l55 lab=INP}
C {lab_pin.sym} 120 -380 0 1 {name=l56 lab=VREF}
T {same, well on VREF} 210 -385 0 0 0.2 0.2 {}
T {REFN to INN} 1040 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -860 0 0 {name=M5 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -890 0 1 {name=l57 lab=REFN}
C {lab_pin.sym} 1080 -860 0 0 {name=l58 lab=CALE}
C {lab_pin.sym} 1120 -830 0 1 {name=l59 lab=INN}
C {lab_pin.sym} 1120 -860 0 1 {name=l60 lab=VSS}
T {copy of M1} 1210 -865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -740 0 0 {name=M6 L=0.35 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -770 0 1 {name=l61 lab=REFN}
C {lab_pin.sym} 1080 -740 0 0 {name=l62 lab=CALG}
C {lab_pin.sym} 1120 -710 0 1 {name=l63 lab=INN}
C {lab_pin.sym} 1120 -740 0 1 {name=l64 lab=REFN}
T {copy of M2, well on REFN} 1210 -745 0 0 0.2 0.2 {}
T {VREF to INN} 1040 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -500 0 0 {name=M7 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 1 {name=l65 lab=VREF}
C {lab_pin.sym} 1080 -500 0 0 {name=l66 lab=CALD}
C {lab_pin.sym} 1120 -470 0 1 {name=l67 lab=INN}
C {lab_pin.sym} 1120 -500 0 1 {name=l68 lab=VSS}
T {copy of M3} 1210 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -380 0 0 {name=M8 L=0.35 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -410 0 1 {name=l69 lab=VREF}
C {lab_pin.sym} 1080 -380 0 0 {name=l70 lab=CALB}
C {lab_pin.sym} 1120 -350 0 1 {name=l71 lab=INN}
C {lab_pin.sym} 1120 -380 0 1 {name=l72 lab=VREF}
T {copy of M4} 1210 -385 0 0 0.2 0.2 {}
T {INP and INN carry the same switches on the same gate nodes. In calibration both sit on VREF.
In normal operation INP sits on TAP and INN on REFN, a copy of TAP's source network, so the
kickback that builds up on TAP after CAL falls builds up on REFN alike. While VDD is low only the
VREF PMOS conduct, so neither TAP nor REFN is tied to VREF.} 40 -250 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2060 -380 0 0 {name=C1 model=cap_mim_m3_1 W=29.9 L=29.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2060 -410 0 1 {name=l85 lab=REFN}
C {lab_pin.sym} 2060 -350 0 1 {name=l86 lab=VSS}
T {copy of the divider's upper MIM} 2170 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2060 -240 0 0 {name=C2 model=cap_mim_m3_1 W=27.5 L=27.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2060 -270 0 1 {name=l87 lab=REFN}
C {lab_pin.sym} 2060 -210 0 1 {name=l88 lab=VSS}
T {copy of the lower MIM; resize both with the divider} 2170 -245 0 0 0.2 0.2 {}
T {Reference reservoir} 2900 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2960 -840 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2960 -870 0 1 {name=l89 lab=VREF}
C {lab_pin.sym} 2960 -810 0 1 {name=l90 lab=VSS}
T {holds VREF still under both inputs' kickback in calibration} 3070 -845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2960 -640 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2960 -670 0 1 {name=l91 lab=VREF}
C {lab_pin.sym} 2960 -610 0 1 {name=l92 lab=VSS}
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
