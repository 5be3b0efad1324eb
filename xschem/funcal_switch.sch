v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N -200 -200 20 -200 {lab=VDD}
N 20 -200 60 -200 {lab=VDD}
N 20 -200 20 -170 {lab=VDD}
N 20 -140 60 -140 {lab=VDD}
N 60 -200 60 -140 {lab=VDD}
N -200 -50 -60 -50 {lab=SLEEP}
N -60 -140 -60 -50 {lab=SLEEP}
N -60 -50 -60 40 {lab=SLEEP}
N -60 -140 -20 -140 {lab=SLEEP}
N -60 40 -20 40 {lab=SLEEP}
N 20 -110 20 -40 {lab=VDDC}
N 20 -40 20 10 {lab=VDDC}
N 20 -40 180 -40 {lab=VDDC}
N 180 -40 400 -40 {lab=VDDC}
N 180 -40 180 40 {lab=VDDC}
N 180 40 220 40 {lab=VDDC}
N 20 70 20 140 {lab=VSS}
N 20 40 60 40 {lab=VSS}
N 60 40 60 140 {lab=VSS}
N 260 10 300 10 {lab=VSS}
N 300 10 300 40 {lab=VSS}
N 260 40 300 40 {lab=VSS}
N 300 40 300 140 {lab=VSS}
N 260 70 260 140 {lab=VSS}
N -200 140 20 140 {lab=VSS}
N 20 140 60 140 {lab=VSS}
N 60 140 260 140 {lab=VSS}
N 260 140 300 140 {lab=VSS}
C {ipin.sym} -200 -50 0 0 {name=p1 lab=SLEEP}
C {iopin.sym} 400 -40 0 0 {name=p2 lab=VDDC}
C {iopin.sym} -200 -200 0 1 {name=p3 lab=VDD}
C {iopin.sym} -200 140 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -140 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M2 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 240 40 0 0 {name=M3 W=10 L=5 nf=1 mult=96 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {header, hvt with minimum l; 4 um
charges the decoupling within 0.3 us
at ss_cold, about 1.2 na/um off at ff_hot} 80 -235 0 0 0.2 0.2 {}
T {bleeder on the header's gate net,
so the two never conduct together;
l=2 keeps its current small and still
empties vddc in about 2 us at ss_cold} -150 75 0 0 0.2 0.2 {}
T {decoupling, 96 x 10/5 um, 4800 um2
of gate for about 38 pf; each clock edge
draws about 1 pc, so vddc dips under
50 mv, l=5 for a low series resistance} 320 60 0 0 0.2 0.2 {}
