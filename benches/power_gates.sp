funcal supply current at 200 ks/s, controller and always-on logic as gates
.param vdd=1.8 vref=1.2 vcm=0.6
.param tclk={1/2.8e6}
.include pins.inc
.include fine_steps.inc
.include ../spice/funcal_analog.spice
.include ../spice/funcal.spice
.include ../build/synth/funcal_ctrl_gates.spice
.include ../build/synth/funcal_aon_gates.spice

* the macro as built: the controller on vddc behind the power switch, everything else on vdd
xdut vin vref vcm clk rst_n pd cal tm0 tm1 tcode0 tcode1 tcode2 tcode3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid busy calok vdd 0 funcal

* mid-range input, normal mode
vinput vin_s 0 {603.5*1.2/1024}
vrst rst_s 0 pwl(0 0 0.2u 0 0.202u {vdd})
vpd pd_s 0 0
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

* one frame period of free-running conversions, from cycle 4 of the first frame; vcm may sink, so its magnitude counts
* the measures run here, because dot measures ran twice around this control block and the second pass failed
* the post step checks that the gates really converted in this frame
.control
set wr_singlescale
set wr_vecnames
save i(vsupply) i(vrefsrc) i(vcmsrc) v(vin_s) v(xdut.rstp) v(valid)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
tran 1n 7.15u
meas tran i_analog avg i(vsupply) from=2.142857u to=7.142857u
meas tran i_ref avg i(vrefsrc) from=2.142857u to=7.142857u
meas tran i_cm avg i(vcmsrc) from=2.142857u to=7.142857u
let analog = -i_analog * 1e6
let reference = (-i_ref + abs(i_cm)) * 1e6
let idd = analog + reference
echo "idd_ua = $&idd"
echo "iref_ua = $&reference"
wrdata power.txt v(vin_s) v(xdut.rstp) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
