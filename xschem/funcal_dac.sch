v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 5480 860 5520 860 {lab=BC0}
N 5520 790 5520 860 {lab=BC0}
N 5520 860 5660 860 {lab=BC0}
N 5660 860 5660 930 {lab=BC0}
N 5000 860 5040 860 {lab=BC1}
N 5040 790 5040 860 {lab=BC1}
N 5040 860 5180 860 {lab=BC1}
N 5180 860 5180 930 {lab=BC1}
N 4520 860 4560 860 {lab=BC2}
N 4560 790 4560 860 {lab=BC2}
N 4560 860 4700 860 {lab=BC2}
N 4700 860 4700 930 {lab=BC2}
N 4040 860 4080 860 {lab=BC3}
N 4080 790 4080 860 {lab=BC3}
N 4080 860 4220 860 {lab=BC3}
N 4220 860 4220 930 {lab=BC3}
N 5760 100 5800 100 {lab=BG}
N 5800 30 5800 100 {lab=BG}
N 5800 100 5940 100 {lab=BG}
N 5940 100 5940 170 {lab=BG}
N 5940 100 6180 100 {lab=BG}
N 6180 100 6180 170 {lab=BG}
N 6180 100 6420 100 {lab=BG}
N 6420 100 6420 170 {lab=BG}
N 2680 860 2720 860 {lab=BL0}
N 2720 790 2720 860 {lab=BL0}
N 2720 860 2860 860 {lab=BL0}
N 2860 860 2860 930 {lab=BL0}
N 2860 860 3100 860 {lab=BL0}
N 3100 860 3100 930 {lab=BL0}
N 2000 860 2040 860 {lab=BL1}
N 2040 790 2040 860 {lab=BL1}
N 2040 860 2180 860 {lab=BL1}
N 2180 860 2180 930 {lab=BL1}
N 2180 860 2420 860 {lab=BL1}
N 2420 860 2420 930 {lab=BL1}
N 1320 860 1360 860 {lab=BL2}
N 1360 790 1360 860 {lab=BL2}
N 1360 860 1500 860 {lab=BL2}
N 1500 860 1500 930 {lab=BL2}
N 1500 860 1740 860 {lab=BL2}
N 1740 860 1740 930 {lab=BL2}
N 640 860 680 860 {lab=BL3}
N 680 790 680 860 {lab=BL3}
N 680 860 820 860 {lab=BL3}
N 820 860 820 930 {lab=BL3}
N 820 860 1060 860 {lab=BL3}
N 1060 860 1060 930 {lab=BL3}
N -40 860 0 860 {lab=BL4}
N 0 790 0 860 {lab=BL4}
N 0 860 140 860 {lab=BL4}
N 140 860 140 930 {lab=BL4}
N 140 860 380 860 {lab=BL4}
N 380 860 380 930 {lab=BL4}
N 3360 860 3400 860 {lab=BL5}
N 3400 790 3400 860 {lab=BL5}
N 3400 860 3540 860 {lab=BL5}
N 3540 860 3540 930 {lab=BL5}
N 3540 860 3780 860 {lab=BL5}
N 3780 860 3780 930 {lab=BL5}
N 4600 100 4640 100 {lab=BM0}
N 4640 30 4640 100 {lab=BM0}
N 4640 100 4780 100 {lab=BM0}
N 4780 100 4780 170 {lab=BM0}
N 4780 100 5020 100 {lab=BM0}
N 5020 100 5020 170 {lab=BM0}
N 5020 100 5260 100 {lab=BM0}
N 5260 100 5260 170 {lab=BM0}
N 5260 100 5500 100 {lab=BM0}
N 5500 100 5500 170 {lab=BM0}
N 3440 100 3480 100 {lab=BM1}
N 3480 30 3480 100 {lab=BM1}
N 3480 100 3620 100 {lab=BM1}
N 3620 100 3620 170 {lab=BM1}
N 3620 100 3860 100 {lab=BM1}
N 3860 100 3860 170 {lab=BM1}
N 3860 100 4100 100 {lab=BM1}
N 4100 100 4100 170 {lab=BM1}
N 4100 100 4340 100 {lab=BM1}
N 4340 100 4340 170 {lab=BM1}
N 2280 100 2320 100 {lab=BM2}
N 2320 30 2320 100 {lab=BM2}
N 2320 100 2460 100 {lab=BM2}
N 2460 100 2460 170 {lab=BM2}
N 2460 100 2700 100 {lab=BM2}
N 2700 100 2700 170 {lab=BM2}
N 2700 100 2940 100 {lab=BM2}
N 2940 100 2940 170 {lab=BM2}
N 2940 100 3180 100 {lab=BM2}
N 3180 100 3180 170 {lab=BM2}
N 1120 100 1160 100 {lab=BM3}
N 1160 30 1160 100 {lab=BM3}
N 1160 100 1300 100 {lab=BM3}
N 1300 100 1300 170 {lab=BM3}
N 1300 100 1540 100 {lab=BM3}
N 1540 100 1540 170 {lab=BM3}
N 1540 100 1780 100 {lab=BM3}
N 1780 100 1780 170 {lab=BM3}
N 1780 100 2020 100 {lab=BM3}
N 2020 100 2020 170 {lab=BM3}
N -40 100 0 100 {lab=BM4}
N 0 30 0 100 {lab=BM4}
N 0 100 140 100 {lab=BM4}
N 140 100 140 170 {lab=BM4}
N 140 100 380 100 {lab=BM4}
N 380 100 380 170 {lab=BM4}
N 380 100 620 100 {lab=BM4}
N 620 100 620 170 {lab=BM4}
N 620 100 860 100 {lab=BM4}
N 860 100 860 170 {lab=BM4}
N -280 -160 -280 -70 {lab=P}
N -280 -160 0 -160 {lab=P}
N 0 -160 0 -30 {lab=P}
N 0 -160 1160 -160 {lab=P}
N 1160 -160 1160 -30 {lab=P}
N 1160 -160 2320 -160 {lab=P}
N 2320 -160 2320 -30 {lab=P}
N 2320 -160 3480 -160 {lab=P}
N 3480 -160 3480 -30 {lab=P}
N 3480 -160 4640 -160 {lab=P}
N 4640 -160 4640 -30 {lab=P}
N 4640 -160 5800 -160 {lab=P}
N 5800 -160 5800 -30 {lab=P}
N 5800 -160 6700 -160 {lab=P}
N 6700 -160 6700 210 {lab=P}
N 6700 -160 7000 -160 {lab=P}
N -640 40 -280 40 {lab=VCM}
N -280 -10 -280 40 {lab=VCM}
N 140 960 220 960 {lab=VDD}
N 380 200 460 200 {lab=VDD}
N 620 200 700 200 {lab=VDD}
N 820 960 900 960 {lab=VDD}
N 1500 960 1580 960 {lab=VDD}
N 1540 200 1620 200 {lab=VDD}
N 1780 200 1860 200 {lab=VDD}
N 2180 960 2260 960 {lab=VDD}
N 2700 200 2780 200 {lab=VDD}
N 2860 960 2940 960 {lab=VDD}
N 2940 200 3020 200 {lab=VDD}
N 3540 960 3620 960 {lab=VDD}
N 3860 200 3940 200 {lab=VDD}
N 4100 200 4180 200 {lab=VDD}
N 5020 200 5100 200 {lab=VDD}
N 5260 200 5340 200 {lab=VDD}
N 6180 200 6260 200 {lab=VDD}
N -640 360 620 360 {lab=VREF}
N -160 1080 140 1080 {lab=VREF}
N 140 990 140 1080 {lab=VREF}
N 140 1080 820 1080 {lab=VREF}
N 620 230 620 360 {lab=VREF}
N 620 360 1780 360 {lab=VREF}
N 820 990 820 1080 {lab=VREF}
N 820 1080 1500 1080 {lab=VREF}
N 1500 990 1500 1080 {lab=VREF}
N 1500 1080 2180 1080 {lab=VREF}
N 1780 230 1780 360 {lab=VREF}
N 1780 360 2940 360 {lab=VREF}
N 2180 990 2180 1080 {lab=VREF}
N 2180 1080 2860 1080 {lab=VREF}
N 2860 990 2860 1080 {lab=VREF}
N 2860 1080 3540 1080 {lab=VREF}
N 2940 230 2940 360 {lab=VREF}
N 2940 360 4100 360 {lab=VREF}
N 3540 990 3540 1080 {lab=VREF}
N 3540 1080 3580 1080 {lab=VREF}
N 4100 230 4100 360 {lab=VREF}
N 4100 360 5260 360 {lab=VREF}
N 5260 230 5260 360 {lab=VREF}
N 5260 360 5300 360 {lab=VREF}
N -640 320 140 320 {lab=VS}
N 140 230 140 320 {lab=VS}
N 140 320 380 320 {lab=VS}
N 380 230 380 320 {lab=VS}
N 380 320 1300 320 {lab=VS}
N 1300 230 1300 320 {lab=VS}
N 1300 320 1540 320 {lab=VS}
N 1540 230 1540 320 {lab=VS}
N 1540 320 2460 320 {lab=VS}
N 2460 230 2460 320 {lab=VS}
N 2460 320 2700 320 {lab=VS}
N 2700 230 2700 320 {lab=VS}
N 2700 320 3620 320 {lab=VS}
N 3620 230 3620 320 {lab=VS}
N 3620 320 3860 320 {lab=VS}
N 3860 230 3860 320 {lab=VS}
N 3860 320 4780 320 {lab=VS}
N 4780 230 4780 320 {lab=VS}
N 4780 320 5020 320 {lab=VS}
N 5020 230 5020 320 {lab=VS}
N 5020 320 5940 320 {lab=VS}
N 5940 230 5940 320 {lab=VS}
N 5940 320 6180 320 {lab=VS}
N 6180 230 6180 320 {lab=VS}
N 6180 320 6220 320 {lab=VS}
N -640 400 -540 400 {lab=VSS}
N -540 400 -540 1120 {lab=VSS}
N -540 400 860 400 {lab=VSS}
N -540 1120 -280 1120 {lab=VSS}
N -280 -40 -200 -40 {lab=VSS}
N -280 720 -200 720 {lab=VSS}
N -280 750 -280 1120 {lab=VSS}
N -280 1120 380 1120 {lab=VSS}
N 140 200 220 200 {lab=VSS}
N 380 960 460 960 {lab=VSS}
N 380 990 380 1120 {lab=VSS}
N 380 1120 1060 1120 {lab=VSS}
N 860 200 940 200 {lab=VSS}
N 860 230 860 400 {lab=VSS}
N 860 400 2020 400 {lab=VSS}
N 1060 960 1140 960 {lab=VSS}
N 1060 990 1060 1120 {lab=VSS}
N 1060 1120 1740 1120 {lab=VSS}
N 1300 200 1380 200 {lab=VSS}
N 1740 960 1820 960 {lab=VSS}
N 1740 990 1740 1120 {lab=VSS}
N 1740 1120 2420 1120 {lab=VSS}
N 2020 200 2100 200 {lab=VSS}
N 2020 230 2020 400 {lab=VSS}
N 2020 400 3180 400 {lab=VSS}
N 2420 960 2500 960 {lab=VSS}
N 2420 990 2420 1120 {lab=VSS}
N 2420 1120 3100 1120 {lab=VSS}
N 2460 200 2540 200 {lab=VSS}
N 3100 960 3180 960 {lab=VSS}
N 3100 990 3100 1120 {lab=VSS}
N 3100 1120 3780 1120 {lab=VSS}
N 3180 200 3260 200 {lab=VSS}
N 3180 230 3180 400 {lab=VSS}
N 3180 400 4340 400 {lab=VSS}
N 3620 200 3700 200 {lab=VSS}
N 3780 960 3860 960 {lab=VSS}
N 3780 990 3780 1120 {lab=VSS}
N 3780 1120 4220 1120 {lab=VSS}
N 4220 960 4300 960 {lab=VSS}
N 4220 990 4220 1120 {lab=VSS}
N 4220 1120 4700 1120 {lab=VSS}
N 4340 200 4420 200 {lab=VSS}
N 4340 230 4340 400 {lab=VSS}
N 4340 400 5500 400 {lab=VSS}
N 4700 960 4780 960 {lab=VSS}
N 4700 990 4700 1120 {lab=VSS}
N 4700 1120 5180 1120 {lab=VSS}
N 4780 200 4860 200 {lab=VSS}
N 5180 960 5260 960 {lab=VSS}
N 5180 990 5180 1120 {lab=VSS}
N 5180 1120 5660 1120 {lab=VSS}
N 5500 200 5580 200 {lab=VSS}
N 5500 230 5500 400 {lab=VSS}
N 5500 400 6420 400 {lab=VSS}
N 5660 960 5740 960 {lab=VSS}
N 5660 990 5660 1120 {lab=VSS}
N 5660 1120 5700 1120 {lab=VSS}
N 5940 200 6020 200 {lab=VSS}
N 6420 200 6500 200 {lab=VSS}
N 6420 230 6420 400 {lab=VSS}
N 6420 400 6460 400 {lab=VSS}
N -280 600 -280 690 {lab=X}
N -280 600 0 600 {lab=X}
N 0 600 0 730 {lab=X}
N 0 600 680 600 {lab=X}
N 680 600 680 730 {lab=X}
N 680 600 1360 600 {lab=X}
N 1360 600 1360 730 {lab=X}
N 1360 600 2040 600 {lab=X}
N 2040 600 2040 730 {lab=X}
N 2040 600 2720 600 {lab=X}
N 2720 600 2720 730 {lab=X}
N 2720 600 3400 600 {lab=X}
N 3400 600 3400 730 {lab=X}
N 3400 600 4080 600 {lab=X}
N 4080 600 4080 730 {lab=X}
N 4080 600 4560 600 {lab=X}
N 4560 600 4560 730 {lab=X}
N 4560 600 5040 600 {lab=X}
N 5040 600 5040 730 {lab=X}
N 5040 600 5520 600 {lab=X}
N 5520 600 5520 730 {lab=X}
N 5520 600 6700 600 {lab=X}
N 6700 270 6700 600 {lab=X}
N 6700 600 7000 600 {lab=X}
C {iopin.sym} 7000 -160 0 0 {name=p1 lab=P}
C {iopin.sym} 7000 600 0 0 {name=p2 lab=X}
C {iopin.sym} -640 320 0 1 {name=p3 lab=VS}
C {ipin.sym} -640 360 0 0 {name=p4 lab=VREF}
C {ipin.sym} -640 40 0 0 {name=p5 lab=VCM}
C {iopin.sym} -640 -280 0 1 {name=p6 lab=VDD}
C {iopin.sym} -640 400 0 1 {name=p7 lab=VSS}
C {ipin.sym} -900 -240 0 0 {name=p8 lab=SMP}
C {ipin.sym} -900 -200 0 0 {name=p9 lab=SMPB}
C {ipin.sym} -900 -160 0 0 {name=p10 lab=RSTP}
C {ipin.sym} -900 -120 0 0 {name=p11 lab=RSTX}
C {ipin.sym} -900 -80 0 0 {name=p12 lab=MP0}
C {ipin.sym} -900 -40 0 0 {name=p13 lab=MP1}
C {ipin.sym} -900 0 0 0 {name=p14 lab=MP2}
C {ipin.sym} -900 40 0 0 {name=p15 lab=MP3}
C {ipin.sym} -900 80 0 0 {name=p16 lab=MP4}
C {ipin.sym} -900 120 0 0 {name=p17 lab=MN0}
C {ipin.sym} -900 160 0 0 {name=p18 lab=MN1}
C {ipin.sym} -900 200 0 0 {name=p19 lab=MN2}
C {ipin.sym} -900 240 0 0 {name=p20 lab=MN3}
C {ipin.sym} -900 280 0 0 {name=p21 lab=MN4}
C {ipin.sym} -900 320 0 0 {name=p22 lab=LP0}
C {ipin.sym} -900 360 0 0 {name=p23 lab=LP1}
C {ipin.sym} -900 400 0 0 {name=p24 lab=LP2}
C {ipin.sym} -900 440 0 0 {name=p25 lab=LP3}
C {ipin.sym} -900 480 0 0 {name=p26 lab=LP4}
C {ipin.sym} -900 520 0 0 {name=p27 lab=LP5}
C {ipin.sym} -900 560 0 0 {name=p28 lab=LN0}
C {ipin.sym} -900 600 0 0 {name=p29 lab=LN1}
C {ipin.sym} -900 640 0 0 {name=p30 lab=LN2}
C {ipin.sym} -900 680 0 0 {name=p31 lab=LN3}
C {ipin.sym} -900 720 0 0 {name=p32 lab=LN4}
C {ipin.sym} -900 760 0 0 {name=p33 lab=LN5}
C {ipin.sym} -900 800 0 0 {name=p34 lab=CC0}
C {ipin.sym} -900 840 0 0 {name=p35 lab=CC1}
C {ipin.sym} -900 880 0 0 {name=p36 lab=CC2}
C {ipin.sym} -900 920 0 0 {name=p37 lab=CC3}
C {iopin.sym} 4600 100 0 1 {name=p38 lab=BM0}
C {iopin.sym} 3440 100 0 1 {name=p39 lab=BM1}
C {iopin.sym} 2280 100 0 1 {name=p40 lab=BM2}
C {iopin.sym} 1120 100 0 1 {name=p41 lab=BM3}
C {iopin.sym} -40 100 0 1 {name=p42 lab=BM4}
C {iopin.sym} 5760 100 0 1 {name=p43 lab=BG}
C {iopin.sym} 2680 860 0 1 {name=p44 lab=BL0}
C {iopin.sym} 2000 860 0 1 {name=p45 lab=BL1}
C {iopin.sym} 1320 860 0 1 {name=p46 lab=BL2}
C {iopin.sym} 640 860 0 1 {name=p47 lab=BL3}
C {iopin.sym} -40 860 0 1 {name=p48 lab=BL4}
C {iopin.sym} 3360 860 0 1 {name=p49 lab=BL5}
C {iopin.sym} 5480 860 0 1 {name=p50 lab=BC0}
C {iopin.sym} 5000 860 0 1 {name=p51 lab=BC1}
C {iopin.sym} 4520 860 0 1 {name=p52 lab=BC2}
C {iopin.sym} 4040 860 0 1 {name=p53 lab=BC3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CM4[15:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 200 2 1 {name=MSN4 W=40 L=0.15 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 200 2 1 {name=MSP4 W=40 L=0.35 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 2 1 {name=MRM4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=MGM4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 0 0 0 {name=CM3[7:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 200 2 1 {name=MSN3 W=20 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 200 2 1 {name=MSP3 W=20 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 200 2 1 {name=MRM3 W=0.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MGM3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 0 0 0 {name=CM2[3:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2440 200 2 1 {name=MSN2 W=10 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2680 200 2 1 {name=MSP2 W=10 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 200 2 1 {name=MRM2 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3160 200 0 0 {name=MGM2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3480 0 0 0 {name=CM1[1:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 200 2 1 {name=MSN1 W=5 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3840 200 2 1 {name=MSP1 W=5 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4080 200 2 1 {name=MRM1 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 4320 200 0 0 {name=MGM1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4640 0 0 0 {name=CM0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4760 200 2 1 {name=MSN0 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5000 200 2 1 {name=MSP0 W=2.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5240 200 2 1 {name=MRM0 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 5480 200 0 0 {name=MGM0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5800 0 0 0 {name=CG model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5920 200 2 1 {name=MSNG W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6160 200 2 1 {name=MSPG W=2.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 6400 200 0 0 {name=MGG W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 760 0 0 {name=CT model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3520 960 2 1 {name=MRL5 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3760 960 0 0 {name=MGL5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 760 0 0 {name=CL4[15:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 960 2 1 {name=MRL4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 360 960 0 0 {name=MGL4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 760 0 0 {name=CL3[7:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 960 2 1 {name=MRL3 W=0.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1040 960 0 0 {name=MGL3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 760 0 0 {name=CL2[3:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 960 2 1 {name=MRL2 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1720 960 0 0 {name=MGL2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 760 0 0 {name=CL1[1:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 960 2 1 {name=MRL1 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2400 960 0 0 {name=MGL1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 760 0 0 {name=CL0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 960 2 1 {name=MRL0 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3080 960 0 0 {name=MGL0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6700 240 0 0 {name=CB model=cap_mim_m3_1 W=3.195 L=3.19 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4080 760 0 0 {name=CC3[7:0] model=cap_mim_m3_1 W=1.415 L=1.415 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4200 960 0 0 {name=MC3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4560 760 0 0 {name=CC2[3:0] model=cap_mim_m3_1 W=1.415 L=1.415 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4680 960 0 0 {name=MC2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5040 760 0 0 {name=CC1[1:0] model=cap_mim_m3_1 W=1.415 L=1.415 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5160 960 0 0 {name=MC1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5520 760 0 0 {name=CC0 model=cap_mim_m3_1 W=1.415 L=1.415 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5640 960 0 0 {name=MC0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -40 0 0 {name=MRP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -300 720 0 0 {name=MRX W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 100 200 0 0 {name=l1 lab=SMP}
C {lab_pin.sym} 220 200 2 0 {name=l2 lab=VSS}
C {lab_pin.sym} 340 200 0 0 {name=l3 lab=SMPB}
C {lab_pin.sym} 460 200 2 0 {name=l4 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l5 lab=MP4}
C {lab_pin.sym} 700 200 2 0 {name=l6 lab=VDD}
C {lab_pin.sym} 820 200 0 0 {name=l7 lab=MN4}
C {lab_pin.sym} 940 200 2 0 {name=l8 lab=VSS}
C {lab_pin.sym} 1260 200 0 0 {name=l9 lab=SMP}
C {lab_pin.sym} 1380 200 2 0 {name=l10 lab=VSS}
C {lab_pin.sym} 1500 200 0 0 {name=l11 lab=SMPB}
C {lab_pin.sym} 1620 200 2 0 {name=l12 lab=VDD}
C {lab_pin.sym} 1740 200 0 0 {name=l13 lab=MP3}
C {lab_pin.sym} 1860 200 2 0 {name=l14 lab=VDD}
C {lab_pin.sym} 1980 200 0 0 {name=l15 lab=MN3}
C {lab_pin.sym} 2100 200 2 0 {name=l16 lab=VSS}
C {lab_pin.sym} 2420 200 0 0 {name=l17 lab=SMP}
C {lab_pin.sym} 2540 200 2 0 {name=l18 lab=VSS}
C {lab_pin.sym} 2660 200 0 0 {name=l19 lab=SMPB}
C {lab_pin.sym} 2780 200 2 0 {name=l20 lab=VDD}
C {lab_pin.sym} 2900 200 0 0 {name=l21 lab=MP2}
C {lab_pin.sym} 3020 200 2 0 {name=l22 lab=VDD}
C {lab_pin.sym} 3140 200 0 0 {name=l23 lab=MN2}
C {lab_pin.sym} 3260 200 2 0 {name=l24 lab=VSS}
C {lab_pin.sym} 3580 200 0 0 {name=l25 lab=SMP}
C {lab_pin.sym} 3700 200 2 0 {name=l26 lab=VSS}
C {lab_pin.sym} 3820 200 0 0 {name=l27 lab=SMPB}
C {lab_pin.sym} 3940 200 2 0 {name=l28 lab=VDD}
C {lab_pin.sym} 4060 200 0 0 {name=l29 lab=MP1}
C {lab_pin.sym} 4180 200 2 0 {name=l30 lab=VDD}
C {lab_pin.sym} 4300 200 0 0 {name=l31 lab=MN1}
C {lab_pin.sym} 4420 200 2 0 {name=l32 lab=VSS}
C {lab_pin.sym} 4740 200 0 0 {name=l33 lab=SMP}
C {lab_pin.sym} 4860 200 2 0 {name=l34 lab=VSS}
C {lab_pin.sym} 4980 200 0 0 {name=l35 lab=SMPB}
C {lab_pin.sym} 5100 200 2 0 {name=l36 lab=VDD}
C {lab_pin.sym} 5220 200 0 0 {name=l37 lab=MP0}
C {lab_pin.sym} 5340 200 2 0 {name=l38 lab=VDD}
C {lab_pin.sym} 5460 200 0 0 {name=l39 lab=MN0}
C {lab_pin.sym} 5580 200 2 0 {name=l40 lab=VSS}
C {lab_pin.sym} 5900 200 0 0 {name=l41 lab=SMP}
C {lab_pin.sym} 6020 200 2 0 {name=l42 lab=VSS}
C {lab_pin.sym} 6140 200 0 0 {name=l43 lab=SMPB}
C {lab_pin.sym} 6260 200 2 0 {name=l44 lab=VDD}
C {lab_pin.sym} 6380 200 0 0 {name=l45 lab=SMPB}
C {lab_pin.sym} 6500 200 2 0 {name=l46 lab=VSS}
C {lab_pin.sym} -320 -40 0 0 {name=l47 lab=RSTP}
C {lab_pin.sym} -200 -40 2 0 {name=l48 lab=VSS}
C {lab_pin.sym} 100 960 0 0 {name=l49 lab=LP4}
C {lab_pin.sym} 220 960 2 0 {name=l50 lab=VDD}
C {lab_pin.sym} 340 960 0 0 {name=l51 lab=LN4}
C {lab_pin.sym} 460 960 2 0 {name=l52 lab=VSS}
C {lab_pin.sym} 780 960 0 0 {name=l53 lab=LP3}
C {lab_pin.sym} 900 960 2 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1020 960 0 0 {name=l55 lab=LN3}
C {lab_pin.sym} 1140 960 2 0 {name=l56 lab=VSS}
C {lab_pin.sym} 1460 960 0 0 {name=l57 lab=LP2}
C {lab_pin.sym} 1580 960 2 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1700 960 0 0 {name=l59 lab=LN2}
C {lab_pin.sym} 1820 960 2 0 {name=l60 lab=VSS}
C {lab_pin.sym} 2140 960 0 0 {name=l61 lab=LP1}
C {lab_pin.sym} 2260 960 2 0 {name=l62 lab=VDD}
C {lab_pin.sym} 2380 960 0 0 {name=l63 lab=LN1}
C {lab_pin.sym} 2500 960 2 0 {name=l64 lab=VSS}
C {lab_pin.sym} 2820 960 0 0 {name=l65 lab=LP0}
C {lab_pin.sym} 2940 960 2 0 {name=l66 lab=VDD}
C {lab_pin.sym} 3060 960 0 0 {name=l67 lab=LN0}
C {lab_pin.sym} 3180 960 2 0 {name=l68 lab=VSS}
C {lab_pin.sym} 3500 960 0 0 {name=l69 lab=LP5}
C {lab_pin.sym} 3620 960 2 0 {name=l70 lab=VDD}
C {lab_pin.sym} 3740 960 0 0 {name=l71 lab=LN5}
C {lab_pin.sym} 3860 960 2 0 {name=l72 lab=VSS}
C {lab_pin.sym} 4180 960 0 0 {name=l73 lab=CC3}
C {lab_pin.sym} 4300 960 2 0 {name=l74 lab=VSS}
C {lab_pin.sym} 4660 960 0 0 {name=l75 lab=CC2}
C {lab_pin.sym} 4780 960 2 0 {name=l76 lab=VSS}
C {lab_pin.sym} 5140 960 0 0 {name=l77 lab=CC1}
C {lab_pin.sym} 5260 960 2 0 {name=l78 lab=VSS}
C {lab_pin.sym} 5620 960 0 0 {name=l79 lab=CC0}
C {lab_pin.sym} 5740 960 2 0 {name=l80 lab=VSS}
C {lab_pin.sym} -320 720 0 0 {name=l81 lab=RSTX}
C {lab_pin.sym} -200 720 2 0 {name=l82 lab=VSS}
C {lab_pin.sym} 6220 320 2 0 {name=l83 lab=VS}
C {lab_pin.sym} 5300 360 2 0 {name=l84 lab=VREF}
C {lab_pin.sym} 6460 400 2 0 {name=l85 lab=VSS}
C {lab_pin.sym} 5700 1120 2 0 {name=l86 lab=VSS}
C {lab_pin.sym} -160 1080 0 0 {name=l87 lab=VREF}
C {lab_pin.sym} 3580 1080 2 0 {name=l88 lab=VREF}
T {msb array, gain unit and switches} 0 -260 0 0 0.4 0.4 {}
T {16 unit c, 3x3 um mim, one instance each} 110 -20 0 0 0.2 0.2 {}
T {lvt for mid-scale at
ss -40 c; 2.5 um a unit,
so every plate tracks alike;
wider only adds channel
charge on the input} 150 238 0 0 0.2 0.2 {}
T {lvt; 2.5 um a unit like
the nmos, for the same
tracking near mid-scale} 390 238 0 0 0.2 0.2 {}
T {lvt, only 1.2 v of gate
drive; scaled with 16 c} 630 238 0 0 0.2 0.2 {}
T {full vdd drive; scaled
with 16 c} 870 238 0 0 0.2 0.2 {}
T {8 unit c, 3x3 um mim, one instance each} 1270 -20 0 0 0.2 0.2 {}
T {lvt for mid-scale at
ss -40 c; 2.5 um a unit,
so every plate tracks alike} 1310 238 0 0 0.2 0.2 {}
T {lvt; 2.5 um a unit like
the nmos, for the same
tracking near mid-scale} 1550 238 0 0 0.2 0.2 {}
T {lvt, only 1.2 v of gate
drive; scaled with 8 c} 1790 238 0 0 0.2 0.2 {}
T {full vdd drive; scaled
with 8 c} 2030 238 0 0 0.2 0.2 {}
T {4 unit c, 3x3 um mim, one instance each} 2430 -20 0 0 0.2 0.2 {}
T {lvt for mid-scale at
ss -40 c; 2.5 um a unit,
so every plate tracks alike} 2470 238 0 0 0.2 0.2 {}
T {lvt; 2.5 um a unit like
the nmos, for the same
tracking near mid-scale} 2710 238 0 0 0.2 0.2 {}
T {lvt, only 1.2 v of gate
drive; scaled with 4 c} 2950 238 0 0 0.2 0.2 {}
T {full vdd drive; scaled
with 4 c} 3190 238 0 0 0.2 0.2 {}
T {2 unit c, 3x3 um mim, one instance each} 3590 -20 0 0 0.2 0.2 {}
T {lvt for mid-scale at
ss -40 c; 2.5 um a unit,
so every plate tracks alike} 3630 238 0 0 0.2 0.2 {}
T {lvt; 2.5 um a unit like
the nmos, for the same
tracking near mid-scale} 3870 238 0 0 0.2 0.2 {}
T {lvt, only 1.2 v of gate
drive; minimum} 4110 238 0 0 0.2 0.2 {}
T {full vdd drive; minimum} 4350 238 0 0 0.2 0.2 {}
T {one unit c, 3x3 um mim} 4750 -20 0 0 0.2 0.2 {}
T {lvt for mid-scale at
ss -40 c; 2.5 um a unit,
so every plate tracks alike} 4790 238 0 0 0.2 0.2 {}
T {lvt; 2.5 um a unit like
the nmos, for the same
tracking near mid-scale} 5030 238 0 0 0.2 0.2 {}
T {lvt, only 1.2 v of gate
drive; minimum} 5270 238 0 0 0.2 0.2 {}
T {full vdd drive; minimum} 5510 238 0 0 0.2 0.2 {}
T {gain unit, 3x3 um mim} 5910 -20 0 0 0.2 0.2 {}
T {lvt; 2.5 um for its one
unit, so it tracks like
the bits} 5950 238 0 0 0.2 0.2 {}
T {lvt; 2.5 um for its one
unit, so it tracks like
the bits} 6190 238 0 0 0.2 0.2 {}
T {minimum} 6430 238 0 0 0.2 0.2 {}
T {p reset} -380 -100 0 0 0.3 0.3 {}
T {minimum: its injection lands
on p; lvt, since its source
sits at vcm and a standard
device barely conducts at
ss -40 c} -270 -5 0 0 0.2 0.2 {}
T {bridge} 6740 160 0 0 0.3 0.3 {}
T {9/8 of the unit by the kit
formula; bottom plate on x
so its parasitic joins cp1} 6810 280 0 0 0.2 0.2 {}
T {lsb array, termination unit and switches} 0 500 0 0 0.4 0.4 {}
T {16 unit c, 3x3 um mim, one instance each} 110 740 0 0 0.2 0.2 {}
T {lvt, only 1.2 v of gate
drive; scaled with 16 c} 150 998 0 0 0.2 0.2 {}
T {full vdd drive; scaled
with 16 c} 390 998 0 0 0.2 0.2 {}
T {8 unit c, 3x3 um mim, one instance each} 790 740 0 0 0.2 0.2 {}
T {lvt, only 1.2 v of gate
drive; scaled with 8 c} 830 998 0 0 0.2 0.2 {}
T {full vdd drive; scaled
with 8 c} 1070 998 0 0 0.2 0.2 {}
T {4 unit c, 3x3 um mim, one instance each} 1470 740 0 0 0.2 0.2 {}
T {lvt, only 1.2 v of gate
drive; scaled with 4 c} 1510 998 0 0 0.2 0.2 {}
T {full vdd drive; scaled
with 4 c} 1750 998 0 0 0.2 0.2 {}
T {2 unit c, 3x3 um mim, one instance each} 2150 740 0 0 0.2 0.2 {}
T {lvt, only 1.2 v of gate
drive; minimum} 2190 998 0 0 0.2 0.2 {}
T {full vdd drive; minimum} 2430 998 0 0 0.2 0.2 {}
T {one unit c, 3x3 um mim} 2830 740 0 0 0.2 0.2 {}
T {lvt, only 1.2 v of gate
drive; minimum} 2870 998 0 0 0.2 0.2 {}
T {full vdd drive; minimum} 3110 998 0 0 0.2 0.2 {}
T {termination unit, 3x3 um mim} 3510 740 0 0 0.2 0.2 {}
T {lvt, only 1.2 v of gate
drive; minimum} 3550 998 0 0 0.2 0.2 {}
T {full vdd drive; minimum} 3790 998 0 0 0.2 0.2 {}
T {calibration capacitor} 4080 500 0 0 0.4 0.4 {}
T {8 quarter units, c/4 by the kit formula} 4190 740 0 0 0.2 0.2 {}
T {minimum; static during
conversion} 4230 998 0 0 0.2 0.2 {}
T {4 quarter units, c/4 by the kit formula} 4670 740 0 0 0.2 0.2 {}
T {minimum; static during
conversion} 4710 998 0 0 0.2 0.2 {}
T {2 quarter units, c/4 by the kit formula} 5150 740 0 0 0.2 0.2 {}
T {minimum; static during
conversion} 5190 998 0 0 0.2 0.2 {}
T {one quarter unit, c/4 by the kit formula} 5630 740 0 0 0.2 0.2 {}
T {minimum; static during
conversion} 5670 998 0 0 0.2 0.2 {}
T {x reset} -380 660 0 0 0.3 0.3 {}
T {minimum; full vdd drive} -270 755 0 0 0.2 0.2 {}
T {controls} -960 -300 0 0 0.3 0.3 {}
