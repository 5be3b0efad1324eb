* funcal analog core: sampling switch, split dac, comparator, bias, switch drivers and the wire loads between them
.subckt funcal_analog vin vref vcm cmp smp rstp rstx dm0 dm1 dm2 dm3 dm4 dl0 dl1 dl2 dl3 dl4 dl5
+ cc0 cc1 cc2 cc3 trim0 trim1 trim2 trim3 trim4 trim5 clk_cmp pda vdd vss

* sampling and reset drivers
* drive 4 on smp and smpb, whose vs switches and sampling gate load each with about 0.25 pF;
* the reset switches are single minimum gates
xsmp smp vss vss vdd vdd smp_a sky130_fd_sc_hd__buf_4
xsmpb smp vss vss vdd vdd smpb_a sky130_fd_sc_hd__inv_4
xrstp rstp vss vss vdd vdd rstp_a sky130_fd_sc_hd__buf_1
xrstx rstx vss vss vdd vdd rstx_a sky130_fd_sc_hd__buf_1

* msb bottom-plate drivers, both sides off while sampling
* drive 2 for bit 9, whose switches are twice the next bit's
xmp0 dm0 smpb_a vss vss vdd vdd mp0 sky130_fd_sc_hd__nand2_1
xmp1 dm1 smpb_a vss vss vdd vdd mp1 sky130_fd_sc_hd__nand2_1
xmp2 dm2 smpb_a vss vss vdd vdd mp2 sky130_fd_sc_hd__nand2_1
xmp3 dm3 smpb_a vss vss vdd vdd mp3 sky130_fd_sc_hd__nand2_1
xmp4 dm4 smpb_a vss vss vdd vdd mp4 sky130_fd_sc_hd__nand2_2
xmn0 dm0 smp_a vss vss vdd vdd mn0 sky130_fd_sc_hd__nor2_1
xmn1 dm1 smp_a vss vss vdd vdd mn1 sky130_fd_sc_hd__nor2_1
xmn2 dm2 smp_a vss vss vdd vdd mn2 sky130_fd_sc_hd__nor2_1
xmn3 dm3 smp_a vss vss vdd vdd mn3 sky130_fd_sc_hd__nor2_1
xmn4 dm4 smp_a vss vss vdd vdd mn4 sky130_fd_sc_hd__nor2_2

* lsb bottom-plate drivers
* each drives the two gates of one plate; drive 2 for bit 4
xl0 dl0 vss vss vdd vdd lb0 sky130_fd_sc_hd__inv_1
xl1 dl1 vss vss vdd vdd lb1 sky130_fd_sc_hd__inv_1
xl2 dl2 vss vss vdd vdd lb2 sky130_fd_sc_hd__inv_1
xl3 dl3 vss vss vdd vdd lb3 sky130_fd_sc_hd__inv_1
xl4 dl4 vss vss vdd vdd lb4 sky130_fd_sc_hd__inv_2
xl5 dl5 vss vss vdd vdd lb5 sky130_fd_sc_hd__inv_1

* calibration capacitor, trim, comparator clock and power-down
* drive 2 on the comparator clock for a sharp latch edge; the rest move once a calibration step
xcc0 cc0 vss vss vdd vdd cc0_a sky130_fd_sc_hd__buf_1
xcc1 cc1 vss vss vdd vdd cc1_a sky130_fd_sc_hd__buf_1
xcc2 cc2 vss vss vdd vdd cc2_a sky130_fd_sc_hd__buf_1
xcc3 cc3 vss vss vdd vdd cc3_a sky130_fd_sc_hd__buf_1
xt0 trim0 vss vss vdd vdd t0 sky130_fd_sc_hd__buf_1
xt1 trim1 vss vss vdd vdd t1 sky130_fd_sc_hd__buf_1
xt2 trim2 vss vss vdd vdd t2 sky130_fd_sc_hd__buf_1
xt3 trim3 vss vss vdd vdd t3 sky130_fd_sc_hd__buf_1
xt4 trim4 vss vss vdd vdd t4 sky130_fd_sc_hd__buf_1
xt5 trim5 vss vss vdd vdd t5 sky130_fd_sc_hd__buf_1
xclk clk_cmp vss vss vdd vdd clk_a sky130_fd_sc_hd__buf_2
xpda pda vss vss vdd vdd pda_a sky130_fd_sc_hd__buf_1

* blocks
xsample vin vs smp_a vdd vss funcal_sample
xdac p x vs vref vcm vdd vss smp_a smpb_a rstp_a rstx_a mp0 mp1 mp2 mp3 mp4 mn0 mn1 mn2 mn3 mn4
+ lb0 lb1 lb2 lb3 lb4 lb5 lb0 lb1 lb2 lb3 lb4 lb5 cc0_a cc1_a cc2_a cc3_a
+ bm0 bm1 bm2 bm3 bm4 bg bl0 bl1 bl2 bl3 bl4 bl5 bc0 bc1 bc2 bc3 funcal_dac
xcomp p vcm clk_a pda_a t0 t1 t2 t3 t4 t5 vbp vbn cmp_a vdd vss funcal_comp
xbias pda_a vbp vbn vdd vss funcal_bias
xcmp cmp_a vss vss vdd vdd cmp sky130_fd_sc_hd__buf_1

* estimated wire loads outside the drawn dac, which brings its own from extraction
* p from the dac's pin to the comparator's input pair
cwp p vss 3f
* vs from the sampling gate to the dac's pin, and the input route
cwvs vs vss 5f
cwvin vin vss 5f
.ends
