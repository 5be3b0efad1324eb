v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 100 0 0 {name=p1 lab=PD}
C {opin.sym} 40 140 0 0 {name=p2 lab=VBP}
C {opin.sym} 40 180 0 0 {name=p3 lab=VBN}
C {iopin.sym} 40 220 0 0 {name=p4 lab=VDD}
C {iopin.sym} 40 260 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M1 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 100 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 220 130 0 1 {name=l2 lab=ngate}
C {lab_pin.sym} 220 70 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VDD}
T {mirror unit, same as the tail unit} 240 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 100 0 0 {name=M2 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 100 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 580 130 0 1 {name=l6 lab=VBP}
C {lab_pin.sym} 580 70 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 580 100 0 1 {name=l8 lab=VDD}
T {diode unit, the tail mirrors it} 600 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 100 0 0 {name=M3 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 100 0 0 {name=l9 lab=ngate}
C {lab_pin.sym} 940 70 0 1 {name=l10 lab=ngate}
C {lab_pin.sym} 940 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 940 100 0 1 {name=l12 lab=VSS}
T {diode unit, about 1 ua} 960 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 100 0 0 {name=M4[7:0] W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 100 0 0 {name=l13 lab=ngate}
C {lab_pin.sym} 1300 70 0 1 {name=l14 lab=VBP}
C {lab_pin.sym} 1300 130 0 1 {name=l15 lab=source}
C {lab_pin.sym} 1300 100 0 1 {name=l16 lab=VSS}
T {8 units, so the core current is about n vt ln 8 / r} 1320 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1640 100 0 0 {name=R1 W=0.69 L=205 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1640 70 0 1 {name=l17 lab=source}
C {lab_pin.sym} 1640 130 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1620 100 0 0 {name=l19 lab=VSS}
T {sets the core current to about 1 ua} 1670 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=M5 W=0.5 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 100 0 0 {name=l20 lab=VBP}
C {lab_pin.sym} 2020 130 0 1 {name=l21 lab=sense}
C {lab_pin.sym} 2020 70 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 2020 100 0 1 {name=l23 lab=VDD}
T {quarter unit, wins over m6 only when the pmos side conducts} 2040 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=M6 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 320 0 0 {name=l24 lab=ngate}
C {lab_pin.sym} 220 290 0 1 {name=l25 lab=sense}
C {lab_pin.sym} 220 350 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 220 320 0 1 {name=l27 lab=VSS}
T {about 1/14 of the core, the only start-up current once running} 240 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 320 0 0 {name=M7 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 320 0 0 {name=l28 lab=sense}
C {lab_pin.sym} 580 350 0 1 {name=l29 lab=kick}
C {lab_pin.sym} 580 290 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 580 320 0 1 {name=l31 lab=VDD}
T {start-up kick, a few ua into ngate} 600 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 320 0 0 {name=M8 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 320 0 0 {name=l32 lab=PD}
C {lab_pin.sym} 940 350 0 1 {name=l33 lab=ngate}
C {lab_pin.sym} 940 290 0 1 {name=l34 lab=kick}
C {lab_pin.sym} 940 320 0 1 {name=l35 lab=VDD}
T {opens the kick path in power-down} 960 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 320 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 320 0 0 {name=l36 lab=PD}
C {lab_pin.sym} 1300 290 0 1 {name=l37 lab=sense}
C {lab_pin.sym} 1300 350 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1300 320 0 1 {name=l39 lab=VSS}
T {arms the kick in power-down} 1320 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 320 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 320 0 0 {name=l40 lab=pdb}
C {lab_pin.sym} 1660 350 0 1 {name=l41 lab=VBP}
C {lab_pin.sym} 1660 290 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1660 320 0 1 {name=l43 lab=VDD}
T {power-down pull-up, l=0.5 for low leakage at 125 c} 1680 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 320 0 0 {name=M11 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 320 0 0 {name=l44 lab=PD}
C {lab_pin.sym} 2020 290 0 1 {name=l45 lab=ngate}
C {lab_pin.sym} 2020 350 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 2020 320 0 1 {name=l47 lab=VSS}
T {power-down pull-down, long for low leakage} 2040 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 540 0 0 {name=M12 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 540 0 0 {name=l48 lab=PD}
C {lab_pin.sym} 220 570 0 1 {name=l49 lab=pdb}
C {lab_pin.sym} 220 510 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 220 540 0 1 {name=l51 lab=VDD}
T {pd inverter, long for low leakage} 240 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 540 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 540 0 0 {name=l52 lab=PD}
C {lab_pin.sym} 580 510 0 1 {name=l53 lab=pdb}
C {lab_pin.sym} 580 570 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 580 540 0 1 {name=l55 lab=VSS}
T {pd inverter, long for low leakage} 600 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 540 0 0 {name=M14 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 540 0 0 {name=l56 lab=VBP}
C {lab_pin.sym} 940 570 0 1 {name=l57 lab=stack1}
C {lab_pin.sym} 940 510 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 940 540 0 1 {name=l59 lab=VDD}
T {four units in series, a quarter unit for the trim reference} 960 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 540 0 0 {name=M17 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 540 0 0 {name=l60 lab=VBP}
C {lab_pin.sym} 1300 570 0 1 {name=l61 lab=stack2}
C {lab_pin.sym} 1300 510 0 1 {name=l62 lab=stack1}
C {lab_pin.sym} 1300 540 0 1 {name=l63 lab=VDD}
T {second of the four} 1320 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 540 0 0 {name=M18 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 540 0 0 {name=l64 lab=VBP}
C {lab_pin.sym} 1660 570 0 1 {name=l65 lab=stack3}
C {lab_pin.sym} 1660 510 0 1 {name=l66 lab=stack2}
C {lab_pin.sym} 1660 540 0 1 {name=l67 lab=VDD}
T {third of the four} 1680 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 540 0 0 {name=M19 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 540 0 0 {name=l68 lab=VBP}
C {lab_pin.sym} 2020 570 0 1 {name=l69 lab=VBN}
C {lab_pin.sym} 2020 510 0 1 {name=l70 lab=stack3}
C {lab_pin.sym} 2020 540 0 1 {name=l71 lab=VDD}
T {last of the four} 2040 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 760 0 0 {name=M15[11:0] W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 760 0 0 {name=l72 lab=VBN}
C {lab_pin.sym} 220 730 0 1 {name=l73 lab=VBN}
C {lab_pin.sym} 220 790 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 220 760 0 1 {name=l75 lab=VSS}
T {twelve trim units, about 21 na each} 240 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 760 0 0 {name=M16 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 760 0 0 {name=l76 lab=PD}
C {lab_pin.sym} 580 730 0 1 {name=l77 lab=VBN}
C {lab_pin.sym} 580 790 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 580 760 0 1 {name=l79 lab=VSS}
T {power-down pull-down, long for low leakage} 600 715 0 0 0.2 0.2 {}
