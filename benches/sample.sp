sampling switch and dac sampling load, steps from 0 v
.param vdd=1.8

* supplies and references
vdd VDD 0 {vdd}
vss VSS 0 0
vref vref_src 0 1.2
rref vref_src VREF 50
vcm vcm_src 0 0.6
rcm vcm_src VCM 50

* input: 0 v between frames, then 0.6, 0.8, 1.0 and 1.2 v as the switch closes
vsrc VSRC 0 pwl(0 0
+ 300n 0 300.5n 0.6 910n 0.6 910.5n 0
+ 1300n 0 1300.5n 0.8 1910n 0.8 1910.5n 0
+ 2300n 0 2300.5n 1.0 2910n 1.0 2910.5n 0
+ 3300n 0 3300.5n 1.2 3910n 1.2 3910.5n 0)
rsrc VSRC VIN 1k

* control edges into kit buffers
* the vss switches open 10 ns before sampling starts and close 20 ns after it ends
vsmp smp_in 0 pwl(0 0
+ 300n 0 300.1n {vdd} 900n {vdd} 900.1n 0
+ 1300n 0 1300.1n {vdd} 1900n {vdd} 1900.1n 0
+ 2300n 0 2300.1n {vdd} 2900n {vdd} 2900.1n 0
+ 3300n 0 3300.1n {vdd} 3900n {vdd} 3900.1n 0)
vsmpb smpb_in 0 pwl(0 {vdd}
+ 300n {vdd} 300.1n 0 900n 0 900.1n {vdd}
+ 1300n {vdd} 1300.1n 0 1900n 0 1900.1n {vdd}
+ 2300n {vdd} 2300.1n 0 2900n 0 2900.1n {vdd}
+ 3300n {vdd} 3300.1n 0 3900n 0 3900.1n {vdd})
vmn mn_in 0 pwl(0 {vdd}
+ 290n {vdd} 290.1n 0 920n 0 920.1n {vdd}
+ 1290n {vdd} 1290.1n 0 1920n 0 1920.1n {vdd}
+ 2290n {vdd} 2290.1n 0 2920n 0 2920.1n {vdd}
+ 3290n {vdd} 3290.1n 0 3920n 0 3920.1n {vdd})

xbsmp1 smp_in VSS VSS VDD VDD SMP sky130_fd_sc_hd__buf_4
xbsmp2 smp_in VSS VSS VDD VDD SMPD sky130_fd_sc_hd__buf_4
xbsmpb smpb_in VSS VSS VDD VDD SMPB sky130_fd_sc_hd__buf_4
xbmn0 mn_in VSS VSS VDD VDD MN0 sky130_fd_sc_hd__buf_2
xbmn1 mn_in VSS VSS VDD VDD MN1 sky130_fd_sc_hd__buf_2
xbmn2 mn_in VSS VSS VDD VDD MN2 sky130_fd_sc_hd__buf_2
xbmn3 mn_in VSS VSS VDD VDD MN3 sky130_fd_sc_hd__buf_2
xbmn4 mn_in VSS VSS VDD VDD MN4 sky130_fd_sc_hd__buf_2

* static levels: resets on, vref switches off, lsb bottoms at vss, cc code 8
xtie1 VSS VSS VDD VDD HI1 LO1 sky130_fd_sc_hd__conb_1
xtie2 VSS VSS VDD VDD HI2 LO2 sky130_fd_sc_hd__conb_1
xtie3 VSS VSS VDD VDD HI3 LO3 sky130_fd_sc_hd__conb_1

* cells
xsample VIN VS SMPD VDD VSS funcal_sample
xdac P X VS VREF VCM VDD VSS SMP SMPB HI1 HI1
+ HI2 HI2 HI2 HI2 HI2 MN0 MN1 MN2 MN3 MN4
+ HI2 HI2 HI2 HI2 HI2 HI2 HI3 HI3 HI3 HI3 HI3 HI3
+ LO1 LO1 LO1 HI1
+ BM0 BM1 BM2 BM3 BM4 BG BL0 BL1 BL2 BL3 BL4 BL5 BC0 BC1 BC2 BC3 funcal_dac

* loads outside the drawn dac: the vs route from the sampling gate, p's route and the comparator's input pair
cvs VS VSS 5f
cp P VSS 10f

.options reltol=1e-4
.tran 0.5n 4000n

* error 535 ns after each closing, in lsb of 1.2 v / 1024
.meas tran bottom_0v6 find v(BM4) at=835n
.meas tran input_0v6 find v(VSRC) at=835n
.meas tran bottom_0v8 find v(BM4) at=1835n
.meas tran input_0v8 find v(VSRC) at=1835n
.meas tran bottom_1v0 find v(BM4) at=2835n
.meas tran input_1v0 find v(VSRC) at=2835n
.meas tran bottom_1v2 find v(BM4) at=3835n
.meas tran input_1v2 find v(VSRC) at=3835n
.meas tran err_0v6_lsb param='abs(bottom_0v6 - input_0v6) * 1024 / 1.2'
.meas tran err_0v8_lsb param='abs(bottom_0v8 - input_0v8) * 1024 / 1.2'
.meas tran err_1v0_lsb param='abs(bottom_1v0 - input_1v0) * 1024 / 1.2'
.meas tran err_1v2_lsb param='abs(bottom_1v2 - input_1v2) * 1024 / 1.2'
.meas tran settle_err_lsb param='max(max(err_0v6_lsb, err_0v8_lsb), max(err_1v0_lsb, err_1v2_lsb))'

* top plate against vcm at the same instants, since the sampled charge needs both plates settled
.meas tran top_0v6 find v(P) at=835n
.meas tran top_0v8 find v(P) at=1835n
.meas tran top_1v0 find v(P) at=2835n
.meas tran top_1v2 find v(P) at=3835n
.meas tran vcm_level find v(vcm_src) at=835n
.meas tran top_err_lsb param='max(max(abs(top_0v6 - vcm_level), abs(top_0v8 - vcm_level)), max(abs(top_1v0 - vcm_level), abs(top_1v2 - vcm_level))) * 1024 / 1.2'

.end
