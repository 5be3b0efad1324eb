v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -320 -320 -100 -320 {lab=VDD}
N -100 -320 440 -320 {lab=VDD}
N 440 -320 680 -320 {lab=VDD}
N 680 -320 1100 -320 {lab=VDD}
N 1100 -320 1380 -320 {lab=VDD}
N 1380 -320 1640 -320 {lab=VDD}
N 1640 -320 1880 -320 {lab=VDD}
N -320 380 -100 380 {lab=VSS}
N -100 380 120 380 {lab=VSS}
N 120 380 440 380 {lab=VSS}
N 440 380 820 380 {lab=VSS}
N 820 380 1100 380 {lab=VSS}
N 1100 380 1380 380 {lab=VSS}
N 1380 380 1880 380 {lab=VSS}
N 1880 380 2160 380 {lab=VSS}
N -100 -220 -20 -220 {lab=VDD}
N -100 160 -20 160 {lab=VSS}
N -100 -320 -100 -250 {lab=VDD}
N -100 190 -100 380 {lab=VSS}
N -180 -220 -140 -220 {lab=PD}
N -180 -220 -180 -20 {lab=PD}
N -180 -20 -180 160 {lab=PD}
N -180 160 -140 160 {lab=PD}
N -320 -20 -180 -20 {lab=PD}
N -100 -190 -100 -20 {lab=pdb}
N -100 -20 -100 130 {lab=pdb}
N -100 -20 -20 -20 {lab=pdb}
N 120 160 180 160 {lab=VSS}
N 440 -220 520 -220 {lab=VDD}
N 400 160 440 160 {lab=VSS}
N 680 -220 760 -220 {lab=VDD}
N 680 -100 760 -100 {lab=VDD}
N 820 160 880 160 {lab=VSS}
N 440 -320 440 -250 {lab=VDD}
N 680 -320 680 -250 {lab=VDD}
N 120 190 120 380 {lab=VSS}
N 440 190 440 380 {lab=VSS}
N 820 190 820 380 {lab=VSS}
N 440 -190 440 -130 {lab=sense}
N 440 -130 440 100 {lab=sense}
N 440 100 440 130 {lab=sense}
N 120 100 120 130 {lab=sense}
N 120 100 440 100 {lab=sense}
N 440 -130 540 -130 {lab=sense}
N 540 -130 600 -130 {lab=sense}
N 600 -220 600 -130 {lab=sense}
N 600 -220 640 -220 {lab=sense}
N 680 -190 680 -160 {lab=kick}
N 680 -160 680 -130 {lab=kick}
N 1060 -220 1100 -220 {lab=VDD}
N 1060 160 1100 160 {lab=VSS}
N 1380 -220 1460 -220 {lab=VDD}
N 1380 160 1460 160 {lab=VSS}
N 1320 290 1360 290 {lab=VSS}
N 1100 -320 1100 -250 {lab=VDD}
N 1380 -320 1380 -250 {lab=VDD}
N 1100 190 1100 380 {lab=VSS}
N 1380 320 1380 380 {lab=VSS}
N 1100 -190 1100 40 {lab=ngate}
N 1100 40 1100 100 {lab=ngate}
N 1100 100 1100 130 {lab=ngate}
N 1100 100 1200 100 {lab=ngate}
N 1200 100 1200 160 {lab=ngate}
N 1140 160 1200 160 {lab=ngate}
N 1200 160 1340 160 {lab=ngate}
N 480 160 520 160 {lab=ngate}
N 520 40 520 160 {lab=ngate}
N 520 40 680 40 {lab=ngate}
N 680 40 820 40 {lab=ngate}
N 820 40 980 40 {lab=ngate}
N 980 40 1100 40 {lab=ngate}
N 680 -70 680 40 {lab=ngate}
N 820 40 820 130 {lab=ngate}
N 1140 -220 1280 -220 {lab=VBP}
N 1280 -220 1340 -220 {lab=VBP}
N 1380 -190 1380 -130 {lab=VBP}
N 1380 -130 1380 130 {lab=VBP}
N 1280 -130 1380 -130 {lab=VBP}
N 1280 -220 1280 -130 {lab=VBP}
N 1380 190 1380 225 {lab=source}
N 1380 225 1380 260 {lab=source}
N 1640 -220 1720 -220 {lab=VDD}
N 1640 -320 1640 -250 {lab=VDD}
N 1640 -190 1640 -130 {lab=VBP}
N 1380 -130 1640 -130 {lab=VBP}
N 1880 -220 1960 -220 {lab=VDD}
N 1800 -220 1840 -220 {lab=VBP}
N 1880 -100 1960 -100 {lab=VDD}
N 1800 -100 1840 -100 {lab=VBP}
N 1880 20 1960 20 {lab=VDD}
N 1800 20 1840 20 {lab=VBP}
N 1880 140 1960 140 {lab=VDD}
N 1800 140 1840 140 {lab=VBP}
N 1880 -320 1880 -250 {lab=VDD}
N 1800 -220 1800 -130 {lab=VBP}
N 1800 -130 1800 -100 {lab=VBP}
N 1800 -100 1800 20 {lab=VBP}
N 1800 20 1800 140 {lab=VBP}
N 1640 -130 1720 -130 {lab=VBP}
N 1720 -130 1800 -130 {lab=VBP}
N 1880 -190 1880 -160 {lab=stack1}
N 1880 -160 1880 -130 {lab=stack1}
N 1880 -70 1880 -40 {lab=stack2}
N 1880 -40 1880 -10 {lab=stack2}
N 1880 50 1880 80 {lab=stack3}
N 1880 80 1880 110 {lab=stack3}
N 1880 260 1960 260 {lab=VSS}
N 2160 260 2240 260 {lab=VSS}
N 1880 290 1880 380 {lab=VSS}
N 2160 290 2160 380 {lab=VSS}
N 1880 170 1880 200 {lab=VBN}
N 1880 200 1880 230 {lab=VBN}
N 1820 200 1880 200 {lab=VBN}
N 1820 200 1820 260 {lab=VBN}
N 1820 260 1840 260 {lab=VBN}
N 1880 200 2160 200 {lab=VBN}
N 2160 200 2160 230 {lab=VBN}
N 2160 200 2360 200 {lab=VBN}
C {ipin.sym} -320 -20 0 0 {name=p1 lab=PD}
C {opin.sym} 2360 -130 0 0 {name=p2 lab=VBP}
C {opin.sym} 2360 200 0 0 {name=p3 lab=VBN}
C {iopin.sym} -320 -320 0 1 {name=p4 lab=VDD}
C {iopin.sym} -320 380 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -220 0 1 {name=M1 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -220 0 0 {name=M2 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1120 160 0 1 {name=M3 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1360 160 0 0 {name=M4[7:0] W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 1380 290 0 0 {name=R1 W=0.69 L=205 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 420 -220 0 0 {name=M5 W=0.5 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 460 160 0 1 {name=M6 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 660 -220 0 0 {name=M7 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 660 -100 0 0 {name=M8 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -220 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=M11 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -120 -220 0 0 {name=M12 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -120 160 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -220 0 0 {name=M14 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -100 0 0 {name=M17 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1860 20 0 0 {name=M18 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1860 140 0 0 {name=M19 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1860 260 0 0 {name=M15[11:0] W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2140 260 0 0 {name=M16 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -220 2 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 160 2 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 -20 2 0 {name=l3 lab=pdb}
C {lab_pin.sym} 180 160 2 0 {name=l4 lab=VSS}
C {lab_pin.sym} 520 -220 2 0 {name=l5 lab=VDD}
C {lab_pin.sym} 400 160 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 760 -220 2 0 {name=l7 lab=VDD}
C {lab_pin.sym} 760 -100 2 0 {name=l8 lab=VDD}
C {lab_pin.sym} 880 160 2 0 {name=l9 lab=VSS}
C {lab_pin.sym} 80 160 0 0 {name=l10 lab=PD}
C {lab_pin.sym} 640 -100 0 0 {name=l11 lab=PD}
C {lab_pin.sym} 780 160 0 0 {name=l12 lab=PD}
C {lab_pin.sym} 400 -220 0 0 {name=l13 lab=VBP}
C {lab_wire.sym} 540 -130 0 0 {name=l14 lab=sense}
C {lab_wire.sym} 680 -160 0 0 {name=l15 lab=kick}
C {lab_pin.sym} 1060 -220 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 1060 160 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 1460 -220 2 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1460 160 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1320 290 0 0 {name=l20 lab=VSS}
C {lab_wire.sym} 980 40 0 0 {name=l21 lab=ngate}
C {lab_wire.sym} 1380 225 0 0 {name=l22 lab=source}
C {lab_pin.sym} 1720 -220 2 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1600 -220 0 0 {name=l24 lab=pdb}
C {lab_pin.sym} 1960 -220 2 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1960 -100 2 0 {name=l26 lab=VDD}
C {lab_pin.sym} 1960 20 2 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1960 140 2 0 {name=l28 lab=VDD}
C {lab_wire.sym} 1720 -130 0 0 {name=l29 lab=VBP}
C {lab_wire.sym} 1880 -160 0 0 {name=l30 lab=stack1}
C {lab_wire.sym} 1880 -40 0 0 {name=l31 lab=stack2}
C {lab_wire.sym} 1880 80 0 0 {name=l32 lab=stack3}
C {lab_pin.sym} 1960 260 2 0 {name=l33 lab=VSS}
C {lab_pin.sym} 2240 260 2 0 {name=l34 lab=VSS}
C {lab_pin.sym} 2120 260 0 0 {name=l35 lab=PD}
T {pd inverter, long for low
leakage} -90 -185 0 0 0.2 0.2 {}
T {pd inverter, long for low
leakage} -90 195 0 0 0.2 0.2 {}
T {arms the kick in power-down} 130 195 0 0 0.2 0.2 {}
T {quarter unit, wins over m6
only when the pmos side
conducts} 450 -185 0 0 0.2 0.2 {}
T {about 1/14 of the core, the
only start-up current once
running} 430 235 0 1 0.2 0.2 {}
T {start-up kick, a few ua into
ngate} 690 -185 0 0 0.2 0.2 {}
T {opens the kick path in
power-down} 690 -65 0 0 0.2 0.2 {}
T {power-down pull-down, long for
low leakage} 830 195 0 0 0.2 0.2 {}
T {mirror unit, same as the tail
unit} 1090 -185 0 1 0.2 0.2 {}
T {diode unit, about 1 ua} 1090 235 0 1 0.2 0.2 {}
T {diode unit, the tail mirrors
it} 1390 -185 0 0 0.2 0.2 {}
T {8 units, so the core current
is about n vt ln 8 / r} 1530 150 0 0 0.2 0.2 {}
T {sets the core current to about
1 ua} 1510 270 0 0 0.2 0.2 {}
T {power-down pull-up, l=0.5 for
low leakage at 125 c} 1650 -185 0 0 0.2 0.2 {}
T {four units in series, a
quarter unit for the trim
reference} 2010 -230 0 0 0.2 0.2 {}
T {second of the four} 2010 -110 0 0 0.2 0.2 {}
T {third of the four} 2010 10 0 0 0.2 0.2 {}
T {last of the four} 2010 130 0 0 0.2 0.2 {}
T {twelve trim units, about 21 na
each} 1890 295 0 0 0.2 0.2 {}
T {power-down pull-down, long for
low leakage} 2170 295 0 0 0.2 0.2 {}
