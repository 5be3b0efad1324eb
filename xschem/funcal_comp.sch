v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 100 0 0 {name=p1 lab=INP}
C {ipin.sym} 40 140 0 0 {name=p2 lab=INN}
C {ipin.sym} 40 180 0 0 {name=p3 lab=CLK}
C {ipin.sym} 40 220 0 0 {name=p4 lab=PD}
C {ipin.sym} 40 260 0 0 {name=p5 lab=T0}
C {ipin.sym} 40 300 0 0 {name=p6 lab=T1}
C {ipin.sym} 40 340 0 0 {name=p7 lab=T2}
C {ipin.sym} 40 380 0 0 {name=p8 lab=T3}
C {ipin.sym} 40 420 0 0 {name=p9 lab=T4}
C {ipin.sym} 40 460 0 0 {name=p10 lab=T5}
C {ipin.sym} 40 500 0 0 {name=p11 lab=VBP}
C {ipin.sym} 40 540 0 0 {name=p12 lab=VBN}
C {opin.sym} 40 580 0 0 {name=p13 lab=OUT}
C {iopin.sym} 40 620 0 0 {name=p14 lab=VDD}
C {iopin.sym} 40 660 0 0 {name=p15 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M1[9:0] W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 100 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 220 130 0 1 {name=l2 lab=tail}
C {lab_pin.sym} 220 70 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VDD}
T {ten bias units for about 10 ua} 240 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 100 0 0 {name=M2 W=60.0 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 100 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 580 130 0 1 {name=l6 lab=cp}
C {lab_pin.sym} 580 70 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 580 100 0 1 {name=l8 lab=VDD}
T {wide for weak inversion gm, 30 um2 for about 2.8 mv offset sigma} 600 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 100 0 0 {name=M3 W=60.0 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 100 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 940 130 0 1 {name=l10 lab=cn}
C {lab_pin.sym} 940 70 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 940 100 0 1 {name=l12 lab=VDD}
T {matches m2} 960 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 100 0 0 {name=M7 W=6.0 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 100 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 1300 130 0 1 {name=l14 lab=xp}
C {lab_pin.sym} 1300 70 0 1 {name=l15 lab=cp}
C {lab_pin.sym} 1300 100 0 1 {name=l16 lab=cp}
T {cascode, gate at ground, source near 0.5 v} 1320 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 100 0 0 {name=M8 W=6.0 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 100 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 1660 130 0 1 {name=l18 lab=xn}
C {lab_pin.sym} 1660 70 0 1 {name=l19 lab=cn}
C {lab_pin.sym} 1660 100 0 1 {name=l20 lab=cn}
T {matches m7} 1680 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 100 0 0 {name=R1 W=0.69 L=420.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 70 0 1 {name=l21 lab=xp}
C {lab_pin.sym} 2000 130 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1980 100 0 0 {name=l23 lab=VSS}
T {about 200 kohm, gain about gm r} 2030 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 320 0 0 {name=R2 W=0.69 L=420.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 290 0 1 {name=l24 lab=xn}
C {lab_pin.sym} 200 350 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 180 320 0 0 {name=l26 lab=VSS}
T {matches r1} 230 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 320 0 0 {name=C1 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 290 0 1 {name=l27 lab=xp}
C {lab_pin.sym} 560 350 0 1 {name=l28 lab=VSS}
T {about 40 ff, swamps the latch kickback and the trim's switched load} 590 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 320 0 0 {name=C2 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l29 lab=xn}
C {lab_pin.sym} 920 350 0 1 {name=l30 lab=VSS}
T {matches c1} 950 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 320 0 0 {name=M97 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 320 0 0 {name=l31 lab=VBP}
C {lab_pin.sym} 1300 350 0 1 {name=l32 lab=bleed}
C {lab_pin.sym} 1300 290 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1300 320 0 1 {name=l34 lab=VDD}
T {one bias unit, the bleed reference} 1320 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 320 0 0 {name=M99 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 320 0 0 {name=l35 lab=bleed}
C {lab_pin.sym} 1660 290 0 1 {name=l36 lab=bleed}
C {lab_pin.sym} 1660 350 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1660 320 0 1 {name=l38 lab=VSS}
T {bleed diode, low impedance so kickback settles in ns} 1680 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 320 0 0 {name=M5 W=11.0 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 320 0 0 {name=l39 lab=bleed}
C {lab_pin.sym} 2020 290 0 1 {name=l40 lab=xp}
C {lab_pin.sym} 2020 350 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 2020 320 0 1 {name=l42 lab=VSS}
T {2.75 diodes, bleeds about 55 percent of the pair current so r can be large} 2040 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=M6 W=11.0 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 540 0 0 {name=l43 lab=bleed}
C {lab_pin.sym} 220 510 0 1 {name=l44 lab=xn}
C {lab_pin.sym} 220 570 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 220 540 0 1 {name=l46 lab=VSS}
T {matches m5} 240 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 540 0 0 {name=M4 W=0.42 L=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 540 0 0 {name=l47 lab=VBN}
C {lab_pin.sym} 580 510 0 1 {name=l48 lab=xp}
C {lab_pin.sym} 580 570 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 580 540 0 1 {name=l50 lab=VSS}
T {half-step unit, centres code 32} 600 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 540 0 0 {name=M10 W=0.42 L=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 540 0 0 {name=l51 lab=VBN}
C {lab_pin.sym} 940 510 0 1 {name=l52 lab=d0}
C {lab_pin.sym} 940 570 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 940 540 0 1 {name=l54 lab=VSS}
T {1 trim unit, about 0.25 mv each at the input} 960 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 540 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 540 0 0 {name=l55 lab=T0}
C {lab_pin.sym} 1300 510 0 1 {name=l56 lab=xn}
C {lab_pin.sym} 1300 570 0 1 {name=l57 lab=d0}
C {lab_pin.sym} 1300 540 0 1 {name=l58 lab=VSS}
T {steering switch, minimum} 1320 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 540 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 540 0 0 {name=l59 lab=tb0}
C {lab_pin.sym} 1660 510 0 1 {name=l60 lab=xp}
C {lab_pin.sym} 1660 570 0 1 {name=l61 lab=d0}
C {lab_pin.sym} 1660 540 0 1 {name=l62 lab=VSS}
T {steering switch, minimum} 1680 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 540 0 0 {name=M40 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 540 0 0 {name=l63 lab=T0}
C {lab_pin.sym} 2020 570 0 1 {name=l64 lab=tb0}
C {lab_pin.sym} 2020 510 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2020 540 0 1 {name=l66 lab=VDD}
T {bit inverter, long for low leakage} 2040 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 760 0 0 {name=M50 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 760 0 0 {name=l67 lab=T0}
C {lab_pin.sym} 220 730 0 1 {name=l68 lab=tb0}
C {lab_pin.sym} 220 790 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 220 760 0 1 {name=l70 lab=VSS}
T {bit inverter, long for low leakage} 240 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 760 0 0 {name=M11[1:0] W=0.42 L=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 760 0 0 {name=l71 lab=VBN}
C {lab_pin.sym} 580 730 0 1 {name=l72 lab=d1}
C {lab_pin.sym} 580 790 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 580 760 0 1 {name=l74 lab=VSS}
T {bit 1, 2 units} 600 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 760 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 760 0 0 {name=l75 lab=T1}
C {lab_pin.sym} 940 730 0 1 {name=l76 lab=xn}
C {lab_pin.sym} 940 790 0 1 {name=l77 lab=d1}
C {lab_pin.sym} 940 760 0 1 {name=l78 lab=VSS}
T {steering switch, minimum} 960 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 760 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 760 0 0 {name=l79 lab=tb1}
C {lab_pin.sym} 1300 730 0 1 {name=l80 lab=xp}
C {lab_pin.sym} 1300 790 0 1 {name=l81 lab=d1}
C {lab_pin.sym} 1300 760 0 1 {name=l82 lab=VSS}
T {steering switch, minimum} 1320 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 760 0 0 {name=M41 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 760 0 0 {name=l83 lab=T1}
C {lab_pin.sym} 1660 790 0 1 {name=l84 lab=tb1}
C {lab_pin.sym} 1660 730 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1660 760 0 1 {name=l86 lab=VDD}
T {bit inverter, long for low leakage} 1680 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 760 0 0 {name=M51 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 760 0 0 {name=l87 lab=T1}
C {lab_pin.sym} 2020 730 0 1 {name=l88 lab=tb1}
C {lab_pin.sym} 2020 790 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 2020 760 0 1 {name=l90 lab=VSS}
T {bit inverter, long for low leakage} 2040 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 980 0 0 {name=M12[3:0] W=0.42 L=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 980 0 0 {name=l91 lab=VBN}
C {lab_pin.sym} 220 950 0 1 {name=l92 lab=d2}
C {lab_pin.sym} 220 1010 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 220 980 0 1 {name=l94 lab=VSS}
T {bit 2, 4 units} 240 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 980 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 980 0 0 {name=l95 lab=T2}
C {lab_pin.sym} 580 950 0 1 {name=l96 lab=xn}
C {lab_pin.sym} 580 1010 0 1 {name=l97 lab=d2}
C {lab_pin.sym} 580 980 0 1 {name=l98 lab=VSS}
T {steering switch, minimum} 600 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 980 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 980 0 0 {name=l99 lab=tb2}
C {lab_pin.sym} 940 950 0 1 {name=l100 lab=xp}
C {lab_pin.sym} 940 1010 0 1 {name=l101 lab=d2}
C {lab_pin.sym} 940 980 0 1 {name=l102 lab=VSS}
T {steering switch, minimum} 960 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 980 0 0 {name=M42 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 980 0 0 {name=l103 lab=T2}
C {lab_pin.sym} 1300 1010 0 1 {name=l104 lab=tb2}
C {lab_pin.sym} 1300 950 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1300 980 0 1 {name=l106 lab=VDD}
T {bit inverter, long for low leakage} 1320 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 980 0 0 {name=M52 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 980 0 0 {name=l107 lab=T2}
C {lab_pin.sym} 1660 950 0 1 {name=l108 lab=tb2}
C {lab_pin.sym} 1660 1010 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1660 980 0 1 {name=l110 lab=VSS}
T {bit inverter, long for low leakage} 1680 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 980 0 0 {name=M13[7:0] W=0.42 L=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 980 0 0 {name=l111 lab=VBN}
C {lab_pin.sym} 2020 950 0 1 {name=l112 lab=d3}
C {lab_pin.sym} 2020 1010 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 2020 980 0 1 {name=l114 lab=VSS}
T {bit 3, 8 units} 2040 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 1200 0 0 {name=l115 lab=T3}
C {lab_pin.sym} 220 1170 0 1 {name=l116 lab=xn}
C {lab_pin.sym} 220 1230 0 1 {name=l117 lab=d3}
C {lab_pin.sym} 220 1200 0 1 {name=l118 lab=VSS}
T {steering switch, minimum} 240 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1200 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1200 0 0 {name=l119 lab=tb3}
C {lab_pin.sym} 580 1170 0 1 {name=l120 lab=xp}
C {lab_pin.sym} 580 1230 0 1 {name=l121 lab=d3}
C {lab_pin.sym} 580 1200 0 1 {name=l122 lab=VSS}
T {steering switch, minimum} 600 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1200 0 0 {name=M43 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 1200 0 0 {name=l123 lab=T3}
C {lab_pin.sym} 940 1230 0 1 {name=l124 lab=tb3}
C {lab_pin.sym} 940 1170 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 940 1200 0 1 {name=l126 lab=VDD}
T {bit inverter, long for low leakage} 960 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1200 0 0 {name=M53 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 1200 0 0 {name=l127 lab=T3}
C {lab_pin.sym} 1300 1170 0 1 {name=l128 lab=tb3}
C {lab_pin.sym} 1300 1230 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 1300 1200 0 1 {name=l130 lab=VSS}
T {bit inverter, long for low leakage} 1320 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1200 0 0 {name=M14[15:0] W=0.42 L=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1200 0 0 {name=l131 lab=VBN}
C {lab_pin.sym} 1660 1170 0 1 {name=l132 lab=d4}
C {lab_pin.sym} 1660 1230 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 1660 1200 0 1 {name=l134 lab=VSS}
T {bit 4, 16 units} 1680 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 1200 0 0 {name=l135 lab=T4}
C {lab_pin.sym} 2020 1170 0 1 {name=l136 lab=xn}
C {lab_pin.sym} 2020 1230 0 1 {name=l137 lab=d4}
C {lab_pin.sym} 2020 1200 0 1 {name=l138 lab=VSS}
T {steering switch, minimum} 2040 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1420 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 1420 0 0 {name=l139 lab=tb4}
C {lab_pin.sym} 220 1390 0 1 {name=l140 lab=xp}
C {lab_pin.sym} 220 1450 0 1 {name=l141 lab=d4}
C {lab_pin.sym} 220 1420 0 1 {name=l142 lab=VSS}
T {steering switch, minimum} 240 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1420 0 0 {name=M44 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1420 0 0 {name=l143 lab=T4}
C {lab_pin.sym} 580 1450 0 1 {name=l144 lab=tb4}
C {lab_pin.sym} 580 1390 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 580 1420 0 1 {name=l146 lab=VDD}
T {bit inverter, long for low leakage} 600 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1420 0 0 {name=M54 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 1420 0 0 {name=l147 lab=T4}
C {lab_pin.sym} 940 1390 0 1 {name=l148 lab=tb4}
C {lab_pin.sym} 940 1450 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 940 1420 0 1 {name=l150 lab=VSS}
T {bit inverter, long for low leakage} 960 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1420 0 0 {name=M15[31:0] W=0.42 L=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 1420 0 0 {name=l151 lab=VBN}
C {lab_pin.sym} 1300 1390 0 1 {name=l152 lab=d5}
C {lab_pin.sym} 1300 1450 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 1300 1420 0 1 {name=l154 lab=VSS}
T {bit 5, 32 units} 1320 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1420 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1420 0 0 {name=l155 lab=T5}
C {lab_pin.sym} 1660 1390 0 1 {name=l156 lab=xn}
C {lab_pin.sym} 1660 1450 0 1 {name=l157 lab=d5}
C {lab_pin.sym} 1660 1420 0 1 {name=l158 lab=VSS}
T {steering switch, minimum} 1680 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1420 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 1420 0 0 {name=l159 lab=tb5}
C {lab_pin.sym} 2020 1390 0 1 {name=l160 lab=xp}
C {lab_pin.sym} 2020 1450 0 1 {name=l161 lab=d5}
C {lab_pin.sym} 2020 1420 0 1 {name=l162 lab=VSS}
T {steering switch, minimum} 2040 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1640 0 0 {name=M45 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 1640 0 0 {name=l163 lab=T5}
C {lab_pin.sym} 220 1670 0 1 {name=l164 lab=tb5}
C {lab_pin.sym} 220 1610 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 220 1640 0 1 {name=l166 lab=VDD}
T {bit inverter, long for low leakage} 240 1595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1640 0 0 {name=M55 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1640 0 0 {name=l167 lab=T5}
C {lab_pin.sym} 580 1610 0 1 {name=l168 lab=tb5}
C {lab_pin.sym} 580 1670 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 580 1640 0 1 {name=l170 lab=VSS}
T {bit inverter, long for low leakage} 600 1595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1640 0 0 {name=M60 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 1640 0 0 {name=l171 lab=ckb}
C {lab_pin.sym} 940 1670 0 1 {name=l172 lab=ltail}
C {lab_pin.sym} 940 1610 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 940 1640 0 1 {name=l174 lab=VDD}
T {latch tail, fast enough at ss} 960 1595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1640 0 0 {name=M61 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 1640 0 0 {name=l175 lab=xn}
C {lab_pin.sym} 1300 1670 0 1 {name=l176 lab=dp}
C {lab_pin.sym} 1300 1610 0 1 {name=l177 lab=ltail}
C {lab_pin.sym} 1300 1640 0 1 {name=l178 lab=VDD}
T {latch input, small to limit kickback; its offset is divided by the preamp gain} 1320 1595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1640 0 0 {name=M62 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1640 0 0 {name=l179 lab=xp}
C {lab_pin.sym} 1660 1670 0 1 {name=l180 lab=dn}
C {lab_pin.sym} 1660 1610 0 1 {name=l181 lab=ltail}
C {lab_pin.sym} 1660 1640 0 1 {name=l182 lab=VDD}
T {matches m61} 1680 1595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1640 0 0 {name=M63 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 1640 0 0 {name=l183 lab=op}
C {lab_pin.sym} 2020 1670 0 1 {name=l184 lab=on}
C {lab_pin.sym} 2020 1610 0 1 {name=l185 lab=dp}
C {lab_pin.sym} 2020 1640 0 1 {name=l186 lab=VDD}
T {cross-coupled pair} 2040 1595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1860 0 0 {name=M64 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 1860 0 0 {name=l187 lab=on}
C {lab_pin.sym} 220 1890 0 1 {name=l188 lab=op}
C {lab_pin.sym} 220 1830 0 1 {name=l189 lab=dn}
C {lab_pin.sym} 220 1860 0 1 {name=l190 lab=VDD}
T {matches m63} 240 1815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1860 0 0 {name=M65 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1860 0 0 {name=l191 lab=op}
C {lab_pin.sym} 580 1830 0 1 {name=l192 lab=on}
C {lab_pin.sym} 580 1890 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 580 1860 0 1 {name=l194 lab=VSS}
T {cross-coupled pair} 600 1815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1860 0 0 {name=M66 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 1860 0 0 {name=l195 lab=on}
C {lab_pin.sym} 940 1830 0 1 {name=l196 lab=op}
C {lab_pin.sym} 940 1890 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 940 1860 0 1 {name=l198 lab=VSS}
T {matches m65} 960 1815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1860 0 0 {name=M67 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 1860 0 0 {name=l199 lab=ckb}
C {lab_pin.sym} 1300 1830 0 1 {name=l200 lab=op}
C {lab_pin.sym} 1300 1890 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 1300 1860 0 1 {name=l202 lab=VSS}
T {reset, minimum} 1320 1815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1860 0 0 {name=M68 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1860 0 0 {name=l203 lab=ckb}
C {lab_pin.sym} 1660 1830 0 1 {name=l204 lab=on}
C {lab_pin.sym} 1660 1890 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 1660 1860 0 1 {name=l206 lab=VSS}
T {reset, minimum} 1680 1815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1860 0 0 {name=M69 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 1860 0 0 {name=l207 lab=ckb}
C {lab_pin.sym} 2020 1830 0 1 {name=l208 lab=dp}
C {lab_pin.sym} 2020 1890 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 2020 1860 0 1 {name=l210 lab=VSS}
T {reset, minimum} 2040 1815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2080 0 0 {name=M70 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 2080 0 0 {name=l211 lab=ckb}
C {lab_pin.sym} 220 2050 0 1 {name=l212 lab=dn}
C {lab_pin.sym} 220 2110 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 220 2080 0 1 {name=l214 lab=VSS}
T {reset, minimum} 240 2035 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2080 0 0 {name=M71 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 2080 0 0 {name=l215 lab=CLK}
C {lab_pin.sym} 580 2110 0 1 {name=l216 lab=ckb}
C {lab_pin.sym} 580 2050 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 580 2080 0 1 {name=l218 lab=VDD}
T {clock gate, nand of clk and pdb} 600 2035 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 2080 0 0 {name=M72 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 2080 0 0 {name=l219 lab=pdb}
C {lab_pin.sym} 940 2110 0 1 {name=l220 lab=ckb}
C {lab_pin.sym} 940 2050 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 940 2080 0 1 {name=l222 lab=VDD}
T {clock gate, minimum} 960 2035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2080 0 0 {name=M73 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 2080 0 0 {name=l223 lab=CLK}
C {lab_pin.sym} 1300 2050 0 1 {name=l224 lab=ckb}
C {lab_pin.sym} 1300 2110 0 1 {name=l225 lab=gate}
C {lab_pin.sym} 1300 2080 0 1 {name=l226 lab=VSS}
T {clock gate, minimum} 1320 2035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2080 0 0 {name=M74 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 2080 0 0 {name=l227 lab=pdb}
C {lab_pin.sym} 1660 2050 0 1 {name=l228 lab=gate}
C {lab_pin.sym} 1660 2110 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 1660 2080 0 1 {name=l230 lab=VSS}
T {clock gate, minimum} 1680 2035 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2080 0 0 {name=M75 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 2080 0 0 {name=l231 lab=op}
C {lab_pin.sym} 2020 2110 0 1 {name=l232 lab=opb}
C {lab_pin.sym} 2020 2050 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 2020 2080 0 1 {name=l234 lab=VDD}
T {isolates the latch from the sr state, minimum} 2040 2035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2300 0 0 {name=M76 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 2300 0 0 {name=l235 lab=op}
C {lab_pin.sym} 220 2270 0 1 {name=l236 lab=opb}
C {lab_pin.sym} 220 2330 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 220 2300 0 1 {name=l238 lab=VSS}
T {isolating inverter, minimum} 240 2255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2300 0 0 {name=M77 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 2300 0 0 {name=l239 lab=on}
C {lab_pin.sym} 580 2330 0 1 {name=l240 lab=onb}
C {lab_pin.sym} 580 2270 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 580 2300 0 1 {name=l242 lab=VDD}
T {isolating inverter, minimum} 600 2255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 2300 0 0 {name=M78 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 2300 0 0 {name=l243 lab=on}
C {lab_pin.sym} 940 2270 0 1 {name=l244 lab=onb}
C {lab_pin.sym} 940 2330 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 940 2300 0 1 {name=l246 lab=VSS}
T {isolating inverter, minimum} 960 2255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2300 0 0 {name=M79 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 2300 0 0 {name=l247 lab=opb}
C {lab_pin.sym} 1300 2330 0 1 {name=l248 lab=q}
C {lab_pin.sym} 1300 2270 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 1300 2300 0 1 {name=l250 lab=VDD}
T {sr latch, minimum} 1320 2255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 2300 0 0 {name=M80 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 2300 0 0 {name=l251 lab=qb}
C {lab_pin.sym} 1660 2330 0 1 {name=l252 lab=q}
C {lab_pin.sym} 1660 2270 0 1 {name=l253 lab=VDD}
C {lab_pin.sym} 1660 2300 0 1 {name=l254 lab=VDD}
T {sr latch, minimum} 1680 2255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2300 0 0 {name=M81 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 2300 0 0 {name=l255 lab=opb}
C {lab_pin.sym} 2020 2270 0 1 {name=l256 lab=q}
C {lab_pin.sym} 2020 2330 0 1 {name=l257 lab=nandp}
C {lab_pin.sym} 2020 2300 0 1 {name=l258 lab=VSS}
T {sr latch, stacked pair at twice the width} 2040 2255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2520 0 0 {name=M82 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 2520 0 0 {name=l259 lab=qb}
C {lab_pin.sym} 220 2490 0 1 {name=l260 lab=nandp}
C {lab_pin.sym} 220 2550 0 1 {name=l261 lab=VSS}
C {lab_pin.sym} 220 2520 0 1 {name=l262 lab=VSS}
T {sr latch, stacked pair at twice the width} 240 2475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2520 0 0 {name=M83 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 2520 0 0 {name=l263 lab=onb}
C {lab_pin.sym} 580 2550 0 1 {name=l264 lab=qb}
C {lab_pin.sym} 580 2490 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 580 2520 0 1 {name=l266 lab=VDD}
T {sr latch, minimum} 600 2475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 2520 0 0 {name=M84 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 2520 0 0 {name=l267 lab=q}
C {lab_pin.sym} 940 2550 0 1 {name=l268 lab=qb}
C {lab_pin.sym} 940 2490 0 1 {name=l269 lab=VDD}
C {lab_pin.sym} 940 2520 0 1 {name=l270 lab=VDD}
T {sr latch, minimum} 960 2475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2520 0 0 {name=M85 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 2520 0 0 {name=l271 lab=onb}
C {lab_pin.sym} 1300 2490 0 1 {name=l272 lab=qb}
C {lab_pin.sym} 1300 2550 0 1 {name=l273 lab=nandn}
C {lab_pin.sym} 1300 2520 0 1 {name=l274 lab=VSS}
T {sr latch, stacked pair at twice the width} 1320 2475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2520 0 0 {name=M86 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 2520 0 0 {name=l275 lab=q}
C {lab_pin.sym} 1660 2490 0 1 {name=l276 lab=nandn}
C {lab_pin.sym} 1660 2550 0 1 {name=l277 lab=VSS}
C {lab_pin.sym} 1660 2520 0 1 {name=l278 lab=VSS}
T {sr latch, stacked pair at twice the width} 1680 2475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2520 0 0 {name=M87 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 2520 0 0 {name=l279 lab=q}
C {lab_pin.sym} 2020 2550 0 1 {name=l280 lab=qn}
C {lab_pin.sym} 2020 2490 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 2020 2520 0 1 {name=l282 lab=VDD}
T {output buffer, minimum first stage} 2040 2475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2740 0 0 {name=M88 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 2740 0 0 {name=l283 lab=q}
C {lab_pin.sym} 220 2710 0 1 {name=l284 lab=qn}
C {lab_pin.sym} 220 2770 0 1 {name=l285 lab=VSS}
C {lab_pin.sym} 220 2740 0 1 {name=l286 lab=VSS}
T {output buffer, minimum first stage} 240 2695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2740 0 0 {name=M89 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 2740 0 0 {name=l287 lab=qn}
C {lab_pin.sym} 580 2770 0 1 {name=l288 lab=OUT}
C {lab_pin.sym} 580 2710 0 1 {name=l289 lab=VDD}
C {lab_pin.sym} 580 2740 0 1 {name=l290 lab=VDD}
T {drives the kit buffer and wire} 600 2695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 2740 0 0 {name=M94 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 2740 0 0 {name=l291 lab=qn}
C {lab_pin.sym} 940 2710 0 1 {name=l292 lab=OUT}
C {lab_pin.sym} 940 2770 0 1 {name=l293 lab=VSS}
C {lab_pin.sym} 940 2740 0 1 {name=l294 lab=VSS}
T {drives the kit buffer and wire} 960 2695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2740 0 0 {name=M95 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 2740 0 0 {name=l295 lab=qb}
C {lab_pin.sym} 1300 2770 0 1 {name=l296 lab=qbn}
C {lab_pin.sym} 1300 2710 0 1 {name=l297 lab=VDD}
C {lab_pin.sym} 1300 2740 0 1 {name=l298 lab=VDD}
T {dummy load, balances q and qb} 1320 2695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2740 0 0 {name=M96 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 2740 0 0 {name=l299 lab=qb}
C {lab_pin.sym} 1660 2710 0 1 {name=l300 lab=qbn}
C {lab_pin.sym} 1660 2770 0 1 {name=l301 lab=VSS}
C {lab_pin.sym} 1660 2740 0 1 {name=l302 lab=VSS}
T {dummy load, balances q and qb} 1680 2695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2740 0 0 {name=M90 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 2740 0 0 {name=l303 lab=PD}
C {lab_pin.sym} 2020 2770 0 1 {name=l304 lab=pdb}
C {lab_pin.sym} 2020 2710 0 1 {name=l305 lab=VDD}
C {lab_pin.sym} 2020 2740 0 1 {name=l306 lab=VDD}
T {pd inverter, long for low leakage} 2040 2695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2960 0 0 {name=M91 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 2960 0 0 {name=l307 lab=PD}
C {lab_pin.sym} 220 2930 0 1 {name=l308 lab=pdb}
C {lab_pin.sym} 220 2990 0 1 {name=l309 lab=VSS}
C {lab_pin.sym} 220 2960 0 1 {name=l310 lab=VSS}
T {pd inverter, long for low leakage} 240 2915 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2960 0 0 {name=M92 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 2960 0 0 {name=l311 lab=pdb}
C {lab_pin.sym} 580 2990 0 1 {name=l312 lab=VBP}
C {lab_pin.sym} 580 2930 0 1 {name=l313 lab=VDD}
C {lab_pin.sym} 580 2960 0 1 {name=l314 lab=VDD}
T {holds the tail off in power-down} 600 2915 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 2960 0 0 {name=M93 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 2960 0 0 {name=l315 lab=PD}
C {lab_pin.sym} 940 2930 0 1 {name=l316 lab=VBN}
C {lab_pin.sym} 940 2990 0 1 {name=l317 lab=VSS}
C {lab_pin.sym} 940 2960 0 1 {name=l318 lab=VSS}
T {holds the trim off in power-down} 960 2915 0 0 0.2 0.2 {}
