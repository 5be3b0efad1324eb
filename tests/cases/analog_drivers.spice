* a cut-down level above the core: its gates, one core, the sampling gate and a gate on another block
.subckt funcal_analog vin vref vcm smp rstx dm0 dl0 cc0 trim0 vdd vss
xsmp smp vss vss vdd vdd smp_a sky130_fd_sc_hd__buf_2
xsmpb smp vss vss vdd vdd smpb_a sky130_fd_sc_hd__inv_2
xrstx rstx vss vss vdd vdd rstx_a sky130_fd_sc_hd__buf_1
xmp0 dm0 smpb_a vss vss vdd vdd mp0 sky130_fd_sc_hd__nand2_1
xmn0 dm0 smp_a vss vss vdd vdd mn0 sky130_fd_sc_hd__nor2_1
xl0 dl0 vss vss vdd vdd lb0 sky130_fd_sc_hd__inv_1
xcc0 cc0 vss vss vdd vdd cc0_a sky130_fd_sc_hd__buf_1
xt0 trim0 vss vss vdd vdd t0 sky130_fd_sc_hd__buf_1
xdac p x vss smp_a smpb_a rstx_a mp0 mn0
+ lb0 lb0 cc0_a bm0 bl0 funcal_dac
xsample vin vs smp_a vdd vss funcal_sample
cwx x vss 12f
.ends
