v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Output latch} -200 -860 0 0 0.5 0.5 {}
C {ipin.sym} -200 -700 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -200 -660 0 0 {name=p2 lab=OUTN}
C {opin.sym} -200 -620 0 0 {name=p3 lab=FLAG}
C {iopin.sym} -200 -580 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -540 0 0 {name=p5 lab=VSS}
T {QB = NOR(OUTN, Q)} -60 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -640 0 0 {name=M1 L=0.15 W=2.1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -670 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 80 -640 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} 120 -610 0 1 {name=l8 lab=set_stack}
C {lab_pin.sym} 120 -640 0 1 {name=l9 lab=VDD}
T {as M5, so OUTN loads the core as OUTP does} 210 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -520 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -550 0 1 {name=l10 lab=set_stack}
C {lab_pin.sym} 80 -520 0 0 {name=l11 lab=Q}
C {lab_pin.sym} 120 -490 0 1 {name=l12 lab=QB}
C {lab_pin.sym} 120 -520 0 1 {name=l13 lab=VDD}
T {minimum, QB rise is off the FLAG path} 210 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -360 0 0 {name=M3 L=0.15 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l14 lab=QB}
C {lab_pin.sym} -20 -360 0 0 {name=l15 lab=OUTN}
C {lab_pin.sym} 20 -330 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 20 -360 0 1 {name=l17 lab=VSS}
T {QB falls fast for FLAG rise at ss, as M7 for equal core loads} 110 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -360 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -390 0 1 {name=l18 lab=QB}
C {lab_pin.sym} 430 -360 0 0 {name=l19 lab=Q}
C {lab_pin.sym} 470 -330 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 470 -360 0 1 {name=l21 lab=VSS}
T {minimum keeper} 560 -365 0 0 0.2 0.2 {}
T {Q = NOR(OUTP, QB)} 940 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -640 0 0 {name=M5 L=0.15 W=2.1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -670 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1080 -640 0 0 {name=l23 lab=OUTP}
C {lab_pin.sym} 1120 -610 0 1 {name=l24 lab=reset_stack}
C {lab_pin.sym} 1120 -640 0 1 {name=l25 lab=VDD}
T {with M6, Q rise within the 0.45 ns budget at ss} 1210 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -520 0 0 {name=M6 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -550 0 1 {name=l26 lab=reset_stack}
C {lab_pin.sym} 1080 -520 0 0 {name=l27 lab=QB}
C {lab_pin.sym} 1120 -490 0 1 {name=l28 lab=Q}
C {lab_pin.sym} 1120 -520 0 1 {name=l29 lab=VDD}
T {wider, Q rise leads FLAG rise} 1210 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -360 0 0 {name=M7 L=0.15 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -390 0 1 {name=l30 lab=Q}
C {lab_pin.sym} 980 -360 0 0 {name=l31 lab=OUTP}
C {lab_pin.sym} 1020 -330 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1020 -360 0 1 {name=l33 lab=VSS}
T {Q falls fast for FLAG fall at ss} 1110 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -360 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 -390 0 1 {name=l34 lab=Q}
C {lab_pin.sym} 1430 -360 0 0 {name=l35 lab=QB}
C {lab_pin.sym} 1470 -330 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1470 -360 0 1 {name=l37 lab=VSS}
T {minimum keeper} 1560 -365 0 0 0.2 0.2 {}
T {The feedback input arrives last, so its pull-up sits next to the output.} -60 -240 0 0 0.25 0.25 {}
T {Buffer into FLAG} 1940 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -640 0 0 {name=M9 L=0.15 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -670 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1980 -640 0 0 {name=l39 lab=Q}
C {lab_pin.sym} 2020 -610 0 1 {name=l40 lab=FLAGB}
C {lab_pin.sym} 2020 -640 0 1 {name=l41 lab=VDD}
T {FLAGB rise for FLAG fall at ss} 2110 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -520 0 0 {name=M10 L=0.15 W=1.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -550 0 1 {name=l42 lab=FLAGB}
C {lab_pin.sym} 1980 -520 0 0 {name=l43 lab=Q}
C {lab_pin.sym} 2020 -490 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 2020 -520 0 1 {name=l45 lab=VSS}
T {skewed for FLAG rise at ss} 2110 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -640 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2470 -670 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 2430 -640 0 0 {name=l47 lab=FLAGB}
C {lab_pin.sym} 2470 -610 0 1 {name=l48 lab=FLAG}
C {lab_pin.sym} 2470 -640 0 1 {name=l49 lab=VDD}
T {drives 20 fF, FLAG rise at ss} 2560 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 -520 0 0 {name=M12 L=0.15 W=1.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2470 -550 0 1 {name=l50 lab=FLAG}
C {lab_pin.sym} 2430 -520 0 0 {name=l51 lab=FLAGB}
C {lab_pin.sym} 2470 -490 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 2470 -520 0 1 {name=l53 lab=VSS}
T {FLAG fall at ss} 2560 -525 0 0 0.2 0.2 {}
T {Wire loads} -200 -100 0 0 0.3 0.3 {}
C {capa.sym} -140 0 0 0 {name=Cw_OUTP m=1 value=8f}
C {lab_pin.sym} -140 -30 0 1 {name=l100 lab=OUTP}
C {lab_pin.sym} -140 30 0 1 {name=l101 lab=VSS}
C {capa.sym} 60 0 0 0 {name=Cw_OUTN m=1 value=8f}
C {lab_pin.sym} 60 -30 0 1 {name=l102 lab=OUTN}
C {lab_pin.sym} 60 30 0 1 {name=l103 lab=VSS}
C {capa.sym} 260 0 0 0 {name=Cw_Q m=1 value=2f}
C {lab_pin.sym} 260 -30 0 1 {name=l104 lab=Q}
C {lab_pin.sym} 260 30 0 1 {name=l105 lab=VSS}
C {capa.sym} 460 0 0 0 {name=Cw_QB m=1 value=2f}
C {lab_pin.sym} 460 -30 0 1 {name=l106 lab=QB}
C {lab_pin.sym} 460 30 0 1 {name=l107 lab=VSS}
C {capa.sym} 660 0 0 0 {name=Cw_FLAGB m=1 value=2f}
C {lab_pin.sym} 660 -30 0 1 {name=l108 lab=FLAGB}
C {lab_pin.sym} 660 30 0 1 {name=l109 lab=VSS}
T {wire load estimates: the routes from the core to OUTP and OUTN, and the local nets Q, QB and FLAGB} -200 70 0 0 0.15 0.15 {}
