v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=P}
C {iopin.sym} -400 40 0 0 {name=p2 lab=X}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VREF}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VCM}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {ipin.sym} -400 280 0 0 {name=p8 lab=SMP}
C {ipin.sym} -400 320 0 0 {name=p9 lab=SMPB}
C {ipin.sym} -400 360 0 0 {name=p10 lab=RSTP}
C {ipin.sym} -400 400 0 0 {name=p11 lab=RSTX}
C {ipin.sym} -400 440 0 0 {name=p12 lab=MP0}
C {ipin.sym} -400 480 0 0 {name=p13 lab=MP1}
C {ipin.sym} -400 520 0 0 {name=p14 lab=MP2}
C {ipin.sym} -400 560 0 0 {name=p15 lab=MP3}
C {ipin.sym} -400 600 0 0 {name=p16 lab=MP4}
C {ipin.sym} -400 640 0 0 {name=p17 lab=MN0}
C {ipin.sym} -400 680 0 0 {name=p18 lab=MN1}
C {ipin.sym} -400 720 0 0 {name=p19 lab=MN2}
C {ipin.sym} -400 760 0 0 {name=p20 lab=MN3}
C {ipin.sym} -400 800 0 0 {name=p21 lab=MN4}
C {ipin.sym} -400 840 0 0 {name=p22 lab=LP0}
C {ipin.sym} -400 880 0 0 {name=p23 lab=LP1}
C {ipin.sym} -400 920 0 0 {name=p24 lab=LP2}
C {ipin.sym} -400 960 0 0 {name=p25 lab=LP3}
C {ipin.sym} -400 1000 0 0 {name=p26 lab=LP4}
C {ipin.sym} -400 1040 0 0 {name=p27 lab=LP5}
C {ipin.sym} -400 1080 0 0 {name=p28 lab=LN0}
C {ipin.sym} -400 1120 0 0 {name=p29 lab=LN1}
C {ipin.sym} -400 1160 0 0 {name=p30 lab=LN2}
C {ipin.sym} -400 1200 0 0 {name=p31 lab=LN3}
C {ipin.sym} -400 1240 0 0 {name=p32 lab=LN4}
C {ipin.sym} -400 1280 0 0 {name=p33 lab=LN5}
C {ipin.sym} -400 1320 0 0 {name=p34 lab=CC0}
C {ipin.sym} -400 1360 0 0 {name=p35 lab=CC1}
C {ipin.sym} -400 1400 0 0 {name=p36 lab=CC2}
C {ipin.sym} -400 1440 0 0 {name=p37 lab=CC3}
C {iopin.sym} -400 1480 0 0 {name=p38 lab=BM0}
C {iopin.sym} -400 1520 0 0 {name=p39 lab=BM1}
C {iopin.sym} -400 1560 0 0 {name=p40 lab=BM2}
C {iopin.sym} -400 1600 0 0 {name=p41 lab=BM3}
C {iopin.sym} -400 1640 0 0 {name=p42 lab=BM4}
C {iopin.sym} -400 1680 0 0 {name=p43 lab=BG}
C {iopin.sym} -400 1720 0 0 {name=p44 lab=BL0}
C {iopin.sym} -400 1760 0 0 {name=p45 lab=BL1}
C {iopin.sym} -400 1800 0 0 {name=p46 lab=BL2}
C {iopin.sym} -400 1840 0 0 {name=p47 lab=BL3}
C {iopin.sym} -400 1880 0 0 {name=p48 lab=BL4}
C {iopin.sym} -400 1920 0 0 {name=p49 lab=BL5}
C {iopin.sym} -400 1960 0 0 {name=p50 lab=BC0}
C {iopin.sym} -400 2000 0 0 {name=p51 lab=BC1}
C {iopin.sym} -400 2040 0 0 {name=p52 lab=BC2}
C {iopin.sym} -400 2080 0 0 {name=p53 lab=BC3}
T {msb array and switches} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CM4[15:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=P}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=BM4}
T {16 unit c, 3x3 um mim, one instance each} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MSN4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 0 0 0 {name=l3 lab=SMP}
C {lab_pin.sym} 320 -30 2 0 {name=l4 lab=VS}
C {lab_pin.sym} 320 30 2 0 {name=l5 lab=BM4}
C {lab_pin.sym} 320 0 2 0 {name=l6 lab=VSS}
T {lvt for mid-scale at ss -40 c; scaled with 16 c} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=MSP4 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 200 0 0 {name=l7 lab=SMPB}
C {lab_pin.sym} 320 230 2 0 {name=l8 lab=BM4}
C {lab_pin.sym} 320 170 2 0 {name=l9 lab=VS}
C {lab_pin.sym} 320 200 2 0 {name=l10 lab=VDD}
T {lvt, about 2x the nmos for the weaker pmos; scaled with 16 c} 360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MRM4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 0 0 0 {name=l11 lab=MP4}
C {lab_pin.sym} 920 30 2 0 {name=l12 lab=BM4}
C {lab_pin.sym} 920 -30 2 0 {name=l13 lab=VREF}
C {lab_pin.sym} 920 0 2 0 {name=l14 lab=VDD}
T {lvt, only 1.2 v of gate drive; scaled with 16 c} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MGM4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 200 0 0 {name=l15 lab=MN4}
C {lab_pin.sym} 920 170 2 0 {name=l16 lab=BM4}
C {lab_pin.sym} 920 230 2 0 {name=l17 lab=VSS}
C {lab_pin.sym} 920 200 2 0 {name=l18 lab=VSS}
T {full vdd drive; scaled with 16 c} 960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CM3[7:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l19 lab=P}
C {lab_pin.sym} 1800 30 0 0 {name=l20 lab=BM3}
T {8 unit c, 3x3 um mim, one instance each} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=MSN3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 0 0 0 {name=l21 lab=SMP}
C {lab_pin.sym} 2120 -30 2 0 {name=l22 lab=VS}
C {lab_pin.sym} 2120 30 2 0 {name=l23 lab=BM3}
C {lab_pin.sym} 2120 0 2 0 {name=l24 lab=VSS}
T {lvt for mid-scale at ss -40 c; scaled with 8 c} 2160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 200 0 0 {name=MSP3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 200 0 0 {name=l25 lab=SMPB}
C {lab_pin.sym} 2120 230 2 0 {name=l26 lab=BM3}
C {lab_pin.sym} 2120 170 2 0 {name=l27 lab=VS}
C {lab_pin.sym} 2120 200 2 0 {name=l28 lab=VDD}
T {lvt, about 2x the nmos for the weaker pmos; scaled with 8 c} 2160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 0 0 0 {name=MRM3 W=0.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2680 0 0 0 {name=l29 lab=MP3}
C {lab_pin.sym} 2720 30 2 0 {name=l30 lab=BM3}
C {lab_pin.sym} 2720 -30 2 0 {name=l31 lab=VREF}
C {lab_pin.sym} 2720 0 2 0 {name=l32 lab=VDD}
T {lvt, only 1.2 v of gate drive; scaled with 8 c} 2760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=MGM3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2680 200 0 0 {name=l33 lab=MN3}
C {lab_pin.sym} 2720 170 2 0 {name=l34 lab=BM3}
C {lab_pin.sym} 2720 230 2 0 {name=l35 lab=VSS}
C {lab_pin.sym} 2720 200 2 0 {name=l36 lab=VSS}
T {full vdd drive; scaled with 8 c} 2760 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 0 0 0 {name=CM2[3:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 0 {name=l37 lab=P}
C {lab_pin.sym} 3600 30 0 0 {name=l38 lab=BM2}
T {4 unit c, 3x3 um mim, one instance each} 3560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 0 0 0 {name=MSN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3880 0 0 0 {name=l39 lab=SMP}
C {lab_pin.sym} 3920 -30 2 0 {name=l40 lab=VS}
C {lab_pin.sym} 3920 30 2 0 {name=l41 lab=BM2}
C {lab_pin.sym} 3920 0 2 0 {name=l42 lab=VSS}
T {lvt for mid-scale at ss -40 c; scaled with 4 c} 3960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 200 0 0 {name=MSP2 W=0.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3880 200 0 0 {name=l43 lab=SMPB}
C {lab_pin.sym} 3920 230 2 0 {name=l44 lab=BM2}
C {lab_pin.sym} 3920 170 2 0 {name=l45 lab=VS}
C {lab_pin.sym} 3920 200 2 0 {name=l46 lab=VDD}
T {lvt, about 2x the nmos for the weaker pmos; scaled with 4 c} 3960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 0 0 0 {name=MRM2 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4480 0 0 0 {name=l47 lab=MP2}
C {lab_pin.sym} 4520 30 2 0 {name=l48 lab=BM2}
C {lab_pin.sym} 4520 -30 2 0 {name=l49 lab=VREF}
C {lab_pin.sym} 4520 0 2 0 {name=l50 lab=VDD}
T {lvt, only 1.2 v of gate drive; scaled with 4 c} 4560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 200 0 0 {name=MGM2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4480 200 0 0 {name=l51 lab=MN2}
C {lab_pin.sym} 4520 170 2 0 {name=l52 lab=BM2}
C {lab_pin.sym} 4520 230 2 0 {name=l53 lab=VSS}
C {lab_pin.sym} 4520 200 2 0 {name=l54 lab=VSS}
T {full vdd drive; scaled with 4 c} 4560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 0 0 0 {name=CM1[1:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 5400 -30 0 0 {name=l55 lab=P}
C {lab_pin.sym} 5400 30 0 0 {name=l56 lab=BM1}
T {2 unit c, 3x3 um mim, one instance each} 5360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5700 0 0 0 {name=MSN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5680 0 0 0 {name=l57 lab=SMP}
C {lab_pin.sym} 5720 -30 2 0 {name=l58 lab=VS}
C {lab_pin.sym} 5720 30 2 0 {name=l59 lab=BM1}
C {lab_pin.sym} 5720 0 2 0 {name=l60 lab=VSS}
T {lvt for mid-scale at ss -40 c; minimum} 5760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5700 200 0 0 {name=MSP1 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5680 200 0 0 {name=l61 lab=SMPB}
C {lab_pin.sym} 5720 230 2 0 {name=l62 lab=BM1}
C {lab_pin.sym} 5720 170 2 0 {name=l63 lab=VS}
C {lab_pin.sym} 5720 200 2 0 {name=l64 lab=VDD}
T {lvt, minimum} 5760 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6300 0 0 0 {name=MRM1 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6280 0 0 0 {name=l65 lab=MP1}
C {lab_pin.sym} 6320 30 2 0 {name=l66 lab=BM1}
C {lab_pin.sym} 6320 -30 2 0 {name=l67 lab=VREF}
C {lab_pin.sym} 6320 0 2 0 {name=l68 lab=VDD}
T {lvt, only 1.2 v of gate drive; minimum} 6360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 200 0 0 {name=MGM1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6280 200 0 0 {name=l69 lab=MN1}
C {lab_pin.sym} 6320 170 2 0 {name=l70 lab=BM1}
C {lab_pin.sym} 6320 230 2 0 {name=l71 lab=VSS}
C {lab_pin.sym} 6320 200 2 0 {name=l72 lab=VSS}
T {full vdd drive; minimum} 6360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7200 0 0 0 {name=CM0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 7200 -30 0 0 {name=l73 lab=P}
C {lab_pin.sym} 7200 30 0 0 {name=l74 lab=BM0}
T {1 unit c, 3x3 um mim, one instance each} 7160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7500 0 0 0 {name=MSN0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7480 0 0 0 {name=l75 lab=SMP}
C {lab_pin.sym} 7520 -30 2 0 {name=l76 lab=VS}
C {lab_pin.sym} 7520 30 2 0 {name=l77 lab=BM0}
C {lab_pin.sym} 7520 0 2 0 {name=l78 lab=VSS}
T {lvt for mid-scale at ss -40 c; minimum} 7560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7500 200 0 0 {name=MSP0 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7480 200 0 0 {name=l79 lab=SMPB}
C {lab_pin.sym} 7520 230 2 0 {name=l80 lab=BM0}
C {lab_pin.sym} 7520 170 2 0 {name=l81 lab=VS}
C {lab_pin.sym} 7520 200 2 0 {name=l82 lab=VDD}
T {lvt, minimum} 7560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8100 0 0 0 {name=MRM0 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8080 0 0 0 {name=l83 lab=MP0}
C {lab_pin.sym} 8120 30 2 0 {name=l84 lab=BM0}
C {lab_pin.sym} 8120 -30 2 0 {name=l85 lab=VREF}
C {lab_pin.sym} 8120 0 2 0 {name=l86 lab=VDD}
T {lvt, only 1.2 v of gate drive; minimum} 8160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8100 200 0 0 {name=MGM0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8080 200 0 0 {name=l87 lab=MN0}
C {lab_pin.sym} 8120 170 2 0 {name=l88 lab=BM0}
C {lab_pin.sym} 8120 230 2 0 {name=l89 lab=VSS}
C {lab_pin.sym} 8120 200 2 0 {name=l90 lab=VSS}
T {full vdd drive; minimum} 8160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 9000 0 0 0 {name=CG model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 9000 -30 0 0 {name=l91 lab=P}
C {lab_pin.sym} 9000 30 0 0 {name=l92 lab=BG}
T {gain unit, 3x3 um mim} 8960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 9300 0 0 0 {name=MSNG W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 9280 0 0 0 {name=l93 lab=SMP}
C {lab_pin.sym} 9320 -30 2 0 {name=l94 lab=VS}
C {lab_pin.sym} 9320 30 2 0 {name=l95 lab=BG}
C {lab_pin.sym} 9320 0 2 0 {name=l96 lab=VSS}
T {minimum lvt} 9360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9300 200 0 0 {name=MSPG W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 9280 200 0 0 {name=l97 lab=SMPB}
C {lab_pin.sym} 9320 230 2 0 {name=l98 lab=BG}
C {lab_pin.sym} 9320 170 2 0 {name=l99 lab=VS}
C {lab_pin.sym} 9320 200 2 0 {name=l100 lab=VDD}
T {minimum lvt} 9360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9900 200 0 0 {name=MGG W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 9880 200 0 0 {name=l101 lab=SMPB}
C {lab_pin.sym} 9920 170 2 0 {name=l102 lab=BG}
C {lab_pin.sym} 9920 230 2 0 {name=l103 lab=VSS}
C {lab_pin.sym} 9920 200 2 0 {name=l104 lab=VSS}
T {minimum} 9960 180 0 0 0.2 0.2 {}
T {lsb array and switches} 0 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CT model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l105 lab=X}
C {lab_pin.sym} 0 830 0 0 {name=l106 lab=BL5}
T {termination unit, 3x3 um mim} -40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=MRL5 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 800 0 0 {name=l107 lab=LP5}
C {lab_pin.sym} 320 830 2 0 {name=l108 lab=BL5}
C {lab_pin.sym} 320 770 2 0 {name=l109 lab=VREF}
C {lab_pin.sym} 320 800 2 0 {name=l110 lab=VDD}
T {lvt, only 1.2 v of gate drive; minimum} 360 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MGL5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1000 0 0 {name=l111 lab=LN5}
C {lab_pin.sym} 320 970 2 0 {name=l112 lab=BL5}
C {lab_pin.sym} 320 1030 2 0 {name=l113 lab=VSS}
C {lab_pin.sym} 320 1000 2 0 {name=l114 lab=VSS}
T {full vdd drive; minimum} 360 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=CL4[15:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l115 lab=X}
C {lab_pin.sym} 1200 830 0 0 {name=l116 lab=BL4}
T {16 unit c, 3x3 um mim, one instance each} 1160 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 800 0 0 {name=MRL4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 800 0 0 {name=l117 lab=LP4}
C {lab_pin.sym} 1520 830 2 0 {name=l118 lab=BL4}
C {lab_pin.sym} 1520 770 2 0 {name=l119 lab=VREF}
C {lab_pin.sym} 1520 800 2 0 {name=l120 lab=VDD}
T {lvt, only 1.2 v of gate drive; scaled with 16 c} 1560 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MGL4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 1000 0 0 {name=l121 lab=LN4}
C {lab_pin.sym} 1520 970 2 0 {name=l122 lab=BL4}
C {lab_pin.sym} 1520 1030 2 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1520 1000 2 0 {name=l124 lab=VSS}
T {full vdd drive; scaled with 16 c} 1560 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 800 0 0 {name=CL3[7:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 770 0 0 {name=l125 lab=X}
C {lab_pin.sym} 2400 830 0 0 {name=l126 lab=BL3}
T {8 unit c, 3x3 um mim, one instance each} 2360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 800 0 0 {name=MRL3 W=0.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2680 800 0 0 {name=l127 lab=LP3}
C {lab_pin.sym} 2720 830 2 0 {name=l128 lab=BL3}
C {lab_pin.sym} 2720 770 2 0 {name=l129 lab=VREF}
C {lab_pin.sym} 2720 800 2 0 {name=l130 lab=VDD}
T {lvt, only 1.2 v of gate drive; scaled with 8 c} 2760 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1000 0 0 {name=MGL3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2680 1000 0 0 {name=l131 lab=LN3}
C {lab_pin.sym} 2720 970 2 0 {name=l132 lab=BL3}
C {lab_pin.sym} 2720 1030 2 0 {name=l133 lab=VSS}
C {lab_pin.sym} 2720 1000 2 0 {name=l134 lab=VSS}
T {full vdd drive; scaled with 8 c} 2760 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 800 0 0 {name=CL2[3:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 770 0 0 {name=l135 lab=X}
C {lab_pin.sym} 3600 830 0 0 {name=l136 lab=BL2}
T {4 unit c, 3x3 um mim, one instance each} 3560 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 800 0 0 {name=MRL2 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3880 800 0 0 {name=l137 lab=LP2}
C {lab_pin.sym} 3920 830 2 0 {name=l138 lab=BL2}
C {lab_pin.sym} 3920 770 2 0 {name=l139 lab=VREF}
C {lab_pin.sym} 3920 800 2 0 {name=l140 lab=VDD}
T {lvt, only 1.2 v of gate drive; scaled with 4 c} 3960 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 1000 0 0 {name=MGL2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3880 1000 0 0 {name=l141 lab=LN2}
C {lab_pin.sym} 3920 970 2 0 {name=l142 lab=BL2}
C {lab_pin.sym} 3920 1030 2 0 {name=l143 lab=VSS}
C {lab_pin.sym} 3920 1000 2 0 {name=l144 lab=VSS}
T {full vdd drive; scaled with 4 c} 3960 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 800 0 0 {name=CL1[1:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 770 0 0 {name=l145 lab=X}
C {lab_pin.sym} 4800 830 0 0 {name=l146 lab=BL1}
T {2 unit c, 3x3 um mim, one instance each} 4760 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 800 0 0 {name=MRL1 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5080 800 0 0 {name=l147 lab=LP1}
C {lab_pin.sym} 5120 830 2 0 {name=l148 lab=BL1}
C {lab_pin.sym} 5120 770 2 0 {name=l149 lab=VREF}
C {lab_pin.sym} 5120 800 2 0 {name=l150 lab=VDD}
T {lvt, only 1.2 v of gate drive; minimum} 5160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 1000 0 0 {name=MGL1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5080 1000 0 0 {name=l151 lab=LN1}
C {lab_pin.sym} 5120 970 2 0 {name=l152 lab=BL1}
C {lab_pin.sym} 5120 1030 2 0 {name=l153 lab=VSS}
C {lab_pin.sym} 5120 1000 2 0 {name=l154 lab=VSS}
T {full vdd drive; minimum} 5160 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 800 0 0 {name=CL0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 6000 770 0 0 {name=l155 lab=X}
C {lab_pin.sym} 6000 830 0 0 {name=l156 lab=BL0}
T {1 unit c, 3x3 um mim, one instance each} 5960 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6300 800 0 0 {name=MRL0 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6280 800 0 0 {name=l157 lab=LP0}
C {lab_pin.sym} 6320 830 2 0 {name=l158 lab=BL0}
C {lab_pin.sym} 6320 770 2 0 {name=l159 lab=VREF}
C {lab_pin.sym} 6320 800 2 0 {name=l160 lab=VDD}
T {lvt, only 1.2 v of gate drive; minimum} 6360 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 1000 0 0 {name=MGL0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6280 1000 0 0 {name=l161 lab=LN0}
C {lab_pin.sym} 6320 970 2 0 {name=l162 lab=BL0}
C {lab_pin.sym} 6320 1030 2 0 {name=l163 lab=VSS}
C {lab_pin.sym} 6320 1000 2 0 {name=l164 lab=VSS}
T {full vdd drive; minimum} 6360 980 0 0 0.2 0.2 {}
T {bridge and calibration capacitor} 0 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=CB model=cap_mim_m3_1 W=3.195 L=3.19 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l165 lab=P}
C {lab_pin.sym} 0 1630 0 0 {name=l166 lab=X}
T {9/8 of the unit by the kit formula; bottom plate on x so its parasitic joins cp1} -40 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1600 0 0 {name=CC3[7:0] model=cap_mim_m3_1 W=1.415 L=1.415 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l167 lab=X}
C {lab_pin.sym} 1200 1630 0 0 {name=l168 lab=BC3}
T {8 quarter units, c/4 by the kit formula} 1160 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=MC3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 1600 0 0 {name=l169 lab=CC3}
C {lab_pin.sym} 1520 1570 2 0 {name=l170 lab=BC3}
C {lab_pin.sym} 1520 1630 2 0 {name=l171 lab=VSS}
C {lab_pin.sym} 1520 1600 2 0 {name=l172 lab=VSS}
T {minimum; static during conversion} 1560 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1600 0 0 {name=CC2[3:0] model=cap_mim_m3_1 W=1.415 L=1.415 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 1570 0 0 {name=l173 lab=X}
C {lab_pin.sym} 2400 1630 0 0 {name=l174 lab=BC2}
T {4 quarter units, c/4 by the kit formula} 2360 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1600 0 0 {name=MC2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2680 1600 0 0 {name=l175 lab=CC2}
C {lab_pin.sym} 2720 1570 2 0 {name=l176 lab=BC2}
C {lab_pin.sym} 2720 1630 2 0 {name=l177 lab=VSS}
C {lab_pin.sym} 2720 1600 2 0 {name=l178 lab=VSS}
T {minimum; static during conversion} 2760 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 1600 0 0 {name=CC1[1:0] model=cap_mim_m3_1 W=1.415 L=1.415 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 1570 0 0 {name=l179 lab=X}
C {lab_pin.sym} 3600 1630 0 0 {name=l180 lab=BC1}
T {2 quarter units, c/4 by the kit formula} 3560 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 1600 0 0 {name=MC1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3880 1600 0 0 {name=l181 lab=CC1}
C {lab_pin.sym} 3920 1570 2 0 {name=l182 lab=BC1}
C {lab_pin.sym} 3920 1630 2 0 {name=l183 lab=VSS}
C {lab_pin.sym} 3920 1600 2 0 {name=l184 lab=VSS}
T {minimum; static during conversion} 3960 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 1600 0 0 {name=CC0 model=cap_mim_m3_1 W=1.415 L=1.415 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 1570 0 0 {name=l185 lab=X}
C {lab_pin.sym} 4800 1630 0 0 {name=l186 lab=BC0}
T {1 quarter units, c/4 by the kit formula} 4760 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 1600 0 0 {name=MC0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5080 1600 0 0 {name=l187 lab=CC0}
C {lab_pin.sym} 5120 1570 2 0 {name=l188 lab=BC0}
C {lab_pin.sym} 5120 1630 2 0 {name=l189 lab=VSS}
C {lab_pin.sym} 5120 1600 2 0 {name=l190 lab=VSS}
T {minimum; static during conversion} 5160 1580 0 0 0.2 0.2 {}
T {reset} 0 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MRP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 2200 0 0 {name=l191 lab=RSTP}
C {lab_pin.sym} 20 2170 2 0 {name=l192 lab=P}
C {lab_pin.sym} 20 2230 2 0 {name=l193 lab=VCM}
C {lab_pin.sym} 20 2200 2 0 {name=l194 lab=VSS}
T {minimum: its injection lands on p; standard vt for leakage at 125 c} 60 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2200 0 0 {name=MRX W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 2200 0 0 {name=l195 lab=RSTX}
C {lab_pin.sym} 1220 2170 2 0 {name=l196 lab=X}
C {lab_pin.sym} 1220 2230 2 0 {name=l197 lab=VSS}
C {lab_pin.sym} 1220 2200 2 0 {name=l198 lab=VSS}
T {minimum; full vdd drive} 1260 2180 0 0 0.2 0.2 {}
