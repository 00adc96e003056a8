v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Rail divider} -200 -1060 0 0 0.5 0.5 {}
C {iopin.sym} -200 -900 0 0 {name=p1 lab=RAIL}
C {opin.sym} -200 -860 0 0 {name=p2 lab=TAP}
C {iopin.sym} -200 -820 0 0 {name=p3 lab=VSS}
T {Upper string} -60 -920 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -800 0 0 {name=R1
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -830 0 1 {name=l4 lab=RAIL}
C {lab_pin.sym} 0 -770 0 0 {name=l5 lab=upper1}
C {lab_pin.sym} -20 -800 0 0 {name=l6 lab=VSS}
T {8.5 kOhm unit, wide for ratio matching} 110 -805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -690 0 0 {name=R2
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -720 0 1 {name=l7 lab=upper1}
C {lab_pin.sym} 0 -660 0 0 {name=l8 lab=upper2}
C {lab_pin.sym} -20 -690 0 0 {name=l9 lab=VSS}
T {same unit} 110 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -580 0 0 {name=R3
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -610 0 1 {name=l10 lab=upper2}
C {lab_pin.sym} 0 -550 0 0 {name=l11 lab=upper3}
C {lab_pin.sym} -20 -580 0 0 {name=l12 lab=VSS}
T {same unit} 110 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -470 0 0 {name=R4
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -500 0 1 {name=l13 lab=upper3}
C {lab_pin.sym} 0 -440 0 0 {name=l14 lab=upper4}
C {lab_pin.sym} -20 -470 0 0 {name=l15 lab=VSS}
T {same unit} 110 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -360 0 0 {name=R5
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -390 0 1 {name=l16 lab=upper4}
C {lab_pin.sym} 0 -330 0 0 {name=l17 lab=upper5}
C {lab_pin.sym} -20 -360 0 0 {name=l18 lab=VSS}
T {same unit} 110 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -250 0 0 {name=R6
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -280 0 1 {name=l19 lab=upper5}
C {lab_pin.sym} 0 -220 0 0 {name=l20 lab=upper6}
C {lab_pin.sym} -20 -250 0 0 {name=l21 lab=VSS}
T {same unit} 110 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -140 0 0 {name=R7
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -170 0 1 {name=l22 lab=upper6}
C {lab_pin.sym} 0 -110 0 0 {name=l23 lab=upper7}
C {lab_pin.sym} -20 -140 0 0 {name=l24 lab=VSS}
T {same unit} 110 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -30 0 0 {name=R8
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -60 0 1 {name=l25 lab=upper7}
C {lab_pin.sym} 0 0 0 0 {name=l26 lab=TAP}
C {lab_pin.sym} -20 -30 0 0 {name=l27 lab=VSS}
T {same unit} 110 -35 0 0 0.2 0.2 {}
T {Lower string} 390 -920 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 450 -800 0 0 {name=R9
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 450 -830 0 1 {name=l28 lab=TAP}
C {lab_pin.sym} 450 -770 0 0 {name=l29 lab=lower1}
C {lab_pin.sym} 430 -800 0 0 {name=l30 lab=VSS}
T {8.5 kOhm unit, wide for ratio matching} 560 -805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 -690 0 0 {name=R10
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 450 -720 0 1 {name=l31 lab=lower1}
C {lab_pin.sym} 450 -660 0 0 {name=l32 lab=lower2}
C {lab_pin.sym} 430 -690 0 0 {name=l33 lab=VSS}
T {same unit} 560 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 -580 0 0 {name=R11
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 450 -610 0 1 {name=l34 lab=lower2}
C {lab_pin.sym} 450 -550 0 0 {name=l35 lab=lower3}
C {lab_pin.sym} 430 -580 0 0 {name=l36 lab=VSS}
T {same unit} 560 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 -470 0 0 {name=R12
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 450 -500 0 1 {name=l37 lab=lower3}
C {lab_pin.sym} 450 -440 0 0 {name=l38 lab=lower4}
C {lab_pin.sym} 430 -470 0 0 {name=l39 lab=VSS}
T {same unit} 560 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 -360 0 0 {name=R13
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 450 -390 0 1 {name=l40 lab=lower4}
C {lab_pin.sym} 450 -330 0 0 {name=l41 lab=lower5}
C {lab_pin.sym} 430 -360 0 0 {name=l42 lab=VSS}
T {same unit} 560 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 -250 0 0 {name=R14
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 450 -280 0 1 {name=l43 lab=lower5}
C {lab_pin.sym} 450 -220 0 0 {name=l44 lab=lower6}
C {lab_pin.sym} 430 -250 0 0 {name=l45 lab=VSS}
T {same unit} 560 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 -140 0 0 {name=R15
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 450 -170 0 1 {name=l46 lab=lower6}
C {lab_pin.sym} 450 -110 0 0 {name=l47 lab=lower7}
C {lab_pin.sym} 430 -140 0 0 {name=l48 lab=VSS}
T {same unit} 560 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 -30 0 0 {name=R16
W=2
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 450 -60 0 1 {name=l49 lab=lower7}
C {lab_pin.sym} 450 0 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 430 -30 0 0 {name=l51 lab=VSS}
T {same unit} 560 -35 0 0 0.2 0.2 {}
T {Bridges} 840 -920 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -780 0 0 {name=C1 model=cap_mim_m3_1 W=37.7 L=37.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -810 0 1 {name=l52 lab=TAP}
C {lab_pin.sym} 900 -750 0 1 {name=l53 lab=RAIL}
T {lower bridge plus INP's load, hold capacitor included, and string poly} 1010 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -560 0 0 {name=C2 model=cap_mim_m3_1 W=27.5 L=27.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -590 0 1 {name=l54 lab=TAP}
C {lab_pin.sym} 900 -530 0 1 {name=l55 lab=VSS}
T {bulk of TAP capacitance, against kickback} 1010 -565 0 0 0.2 0.2 {}
T {C1 exceeds C2 by the load that INP puts on TAP (the mux switches, the mux's 1 pF hold capacitor and the
clocked input pair) plus the string poly, so a rail step lands at RAIL/2 at once. About 1 pF of the
difference is the hold capacitor and about 0.3 pF the rest, of which the pair's gates are about 0.15 pF with
60 units of 0.42 x 0.6 um a side. A smaller pair or hold capacitor needs a smaller C1; each 1 um of its side
is about 0.15 pF and moves the ratio by about 2.7 %. It was tuned with the extracted core clocking (37.7 um; at
38.1 um the ratio was 0.5 to 1.4 % high on the input network bench at tt, ss and ff). The mux's REFN network copies C1 and C2, so
resize all four together.} 840 -440 0 0 0.25 0.25 {}
