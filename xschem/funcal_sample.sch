v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N -440 -240 -120 -240 {lab=SMP}
N -120 -320 -120 -240 {lab=SMP}
N -120 -240 -120 -160 {lab=SMP}
N -80 -290 -80 -240 {lab=SMPN}
N -80 -240 -80 -190 {lab=SMPN}
N -80 -240 400 -240 {lab=SMPN}
N 400 -240 760 -240 {lab=SMPN}
N 720 -40 760 -40 {lab=SMPN}
N 760 -240 760 -40 {lab=SMPN}
N -440 -420 -80 -420 {lab=VDD}
N -80 -420 -80 -350 {lab=VDD}
N -80 -420 20 -420 {lab=VDD}
N -80 -320 20 -320 {lab=VDD}
N 20 -420 20 -320 {lab=VDD}
N 600 -40 680 -40 {lab=VDD}
N -440 -100 320 -100 {lab=VIN}
N 320 -100 320 -70 {lab=VIN}
N 320 -100 680 -100 {lab=VIN}
N 680 -100 680 -70 {lab=VIN}
N 320 -10 320 60 {lab=VS}
N 320 60 680 60 {lab=VS}
N 680 -10 680 60 {lab=VS}
N 680 60 960 60 {lab=VS}
N -80 -160 20 -160 {lab=VSS}
N -80 -130 -80 -120 {lab=VSS}
N 320 -40 400 -40 {lab=VSS}
C {ipin.sym} -440 -100 0 0 {name=p1 lab=VIN}
C {iopin.sym} 960 60 0 0 {name=p2 lab=VS}
C {ipin.sym} -440 -240 0 0 {name=p3 lab=SMP}
C {iopin.sym} -440 -420 0 1 {name=p4 lab=VDD}
C {iopin.sym} -440 200 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 -320 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -100 -160 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -160 2 0 {name=l1 lab=VSS}
C {lab_pin.sym} -80 -120 0 0 {name=l2 lab=VSS}
C {lab_wire.sym} 400 -240 0 0 {name=l3 lab=SMPN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -40 0 0 {name=M3 W=20 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -40 0 1 {name=M4 W=48 L=0.35 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -40 0 0 {name=l4 lab=SMP}
C {lab_pin.sym} 400 -40 2 0 {name=l5 lab=VSS}
C {lab_pin.sym} 600 -40 0 0 {name=l6 lab=VDD}
T {inverter} -200 -380 0 0 0.3 0.3 {}
T {drives the 48 um gate,
about 150 ff, in 1 ns} 40 -350 0 0 0.2 0.2 {}
T {half the pmos} 40 -140 0 0 0.2 0.2 {}
T {transmission gate} 380 -160 0 0 0.3 0.3 {}
T {lvt, 8 fingers; wider adds
channel charge that the 1 kohm
source must carry} 120 0 0 0 0.2 0.2 {}
T {lvt, 16 fingers; carries the
input alone above 0.9 v at
ss -40 c, where the nmos is off} 780 -20 0 0 0.2 0.2 {}
