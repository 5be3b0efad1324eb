v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=SMP}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
T {inverter} 0 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -40 0 0 {name=l1 lab=SMP}
C {lab_pin.sym} 20 -10 2 0 {name=l2 lab=SMPN}
C {lab_pin.sym} 20 -70 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -40 2 0 {name=l4 lab=VDD}
T {drives one small gate; 2x for pmos mobility} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=SMP}
C {lab_pin.sym} 20 70 2 0 {name=l6 lab=SMPN}
C {lab_pin.sym} 20 130 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 2 0 {name=l8 lab=VSS}
T {minimum} 60 80 0 0 0.2 0.2 {}
T {transmission gate} 600 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -40 0 0 {name=M3 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -40 0 0 {name=l9 lab=SMP}
C {lab_pin.sym} 620 -70 2 0 {name=l10 lab=VIN}
C {lab_pin.sym} 620 -10 2 0 {name=l11 lab=VS}
C {lab_pin.sym} 620 -40 2 0 {name=l12 lab=VSS}
T {lvt; with the vs switches, worst tau 16 ns at 0.85 v, ss -40 c} 660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 100 0 0 {name=M4 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 100 0 0 {name=l13 lab=SMPN}
C {lab_pin.sym} 620 130 2 0 {name=l14 lab=VS}
C {lab_pin.sym} 620 70 2 0 {name=l15 lab=VIN}
C {lab_pin.sym} 620 100 2 0 {name=l16 lab=VDD}
T {lvt, 2x the nmos for the weaker pmos} 660 80 0 0 0.2 0.2 {}
