funcal power-down current, controller as gates
.param vdd=1.8 vref=1.2 vcm=0.6
.param tclk={1/2.8e6} t_from={8*tclk} t_middle={13*tclk} t_to={18*tclk}
.include pins.inc
.include ../spice/funcal_analog.spice
.include ../build/synth/funcal_ctrl_gates.spice

* analog core and controller as in the macro, each from its own supply
xctrl clk rst_n pd cal tm0 tm1 tcode0 tcode1 tcode2 tcode3 cmp
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid busy calok
+ smp rstp rstx dm0 dm1 dm2 dm3 dm4 dl0 dl1 dl2 dl3 dl4 dl5 cc0 cc1 cc2 cc3
+ trim0 trim1 trim2 trim3 trim4 trim5 clk_cmp pda vdd_ctrl 0 funcal_ctrl_gates
xanalog vin vref vcm cmp smp rstp rstx dm0 dm1 dm2 dm3 dm4 dl0 dl1 dl2 dl3 dl4 dl5
+ cc0 cc1 cc2 cc3 trim0 trim1 trim2 trim3 trim4 trim5 clk_cmp pda vdd 0 funcal_analog
vctrlsupply vdd_ctrl 0 {vdd}

* power-down from reset with the clock running; the controller sleeps from cycle 6, and the
* window is ten cycles from cycle 8
* the comparator decides once, on its own offset, before the controller sleeps, and its output latch
* keeps that decision; with the decision low the analog share leaks 0.32 uA more at ff_hot
vinput vin_s 0 {603.5*1.2/1024}
vrst rst_s 0 pwl(0 0 0.2u 0 0.202u {vdd})
vpd pd_s 0 {vdd}
vcal cal_s 0 0
vtm0 tm0_s 0 0
vtm1 tm1_s 0 0
vtc0 tc0_s 0 0
vtc1 tc1_s 0 0
vtc2 tc2_s 0 0
vtc3 tc3_s 0 0

* the controller's gates make the matrix large, and klu solves it about twice as fast as the default
* trtol=1 keeps the step within its truncation-error estimate across clock edges; at the default of 7
* a kit flop's output flipped within one 0.4 ns step at its inactive edge, with d equal to q
.option klu trtol=1
.save i(vsupply) i(vctrlsupply) i(vrefsrc) i(vcmsrc)
* nothing moves between the clock edges in sleep, so the step may grow to 10 ns there; at ff_hot the
* current came out 0.4 percent below a run at 1 ns, in half the time
.tran 1n {t_to} 0 10n
.meas tran i_analog avg i(vsupply) from={t_from} to={t_to}
.meas tran i_ctrl avg i(vctrlsupply) from={t_from} to={t_to}
.meas tran i_ref avg i(vrefsrc) from={t_from} to={t_to}
.meas tran i_cm avg i(vcmsrc) from={t_from} to={t_to}
.meas tran ipd_ua param='(-i_analog-i_ctrl-i_ref+abs(i_cm))*1e6'
.meas tran ipd_analog_ua param='-i_analog*1e6'
.meas tran ipd_ref_ua param='(-i_ref+abs(i_cm))*1e6'
.meas tran ipd_ctrl_ua param='-i_ctrl*1e6'

* the two halves of the window agree once the rails and the sleeping controller have settled
.meas tran i_first avg par('i(vsupply)+i(vctrlsupply)') from={t_from} to={t_middle}
.meas tran i_second avg par('i(vsupply)+i(vctrlsupply)') from={t_middle} to={t_to}
.meas tran ipd_first_half_ua param='-i_first*1e6'
.meas tran ipd_second_half_ua param='-i_second*1e6'
.end
