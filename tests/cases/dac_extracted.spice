* a cut-down funcal_dac in the form that the extraction writes: instance names are the extractor's own
.subckt funcal_dac P X VS VREF VCM VDD VSS BM0 BM4 BG BL0 BL4 BL5 BC0
X0 P BM4 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X1 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X2 P X sky130_fd_pr__cap_mim_m3_1 l=3.19
+ w=3.195
X3 X BL4 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X4 P BM0 sky130_fd_pr__cap_mim_m3_1 l=3e-06 w=3e-06
X5 X BL0 sky130_fd_pr__cap_mim_m3_1 l=3u w=3u
X6 P BG sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X7 X BL5 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X8 X BC0 sky130_fd_pr__cap_mim_m3_1 l=1.415 w=1.415
X9 BM0 VS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
Cw0 X VSS 1.2e-14
Cw1 P X 1.28e-15
Cw2 BM0 P 1.09f
Cw3 BM4 P 4.4f
.ends funcal_dac
