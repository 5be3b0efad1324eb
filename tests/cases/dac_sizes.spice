* a cut-down funcal_dac netlist for the size reader
.subckt funcal_dac P X VS VREF VCM VDD VSS BM0 BG
XCU[0] P BM0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCG P BG sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCB P X sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.25
+ MF=1 m=1
XCT X VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
.ends
