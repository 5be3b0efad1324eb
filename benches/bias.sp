bias start-up after power-down release
.param vdd=1.8
* gear integration, since the trapezoidal rule rings on the replica's source-driven
* drain capacitance and reads as a 1 percent wobble in the tail current
.option method=gear

* supply ramp with pd high, release at 20 us
vsup vdd 0 pwl(0 0 10u {vdd})
vpd pd_in 0 pwl(0 0 10u {vdd} 20u {vdd} 20.001u 0)
x1 pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

vbias vdd vdd_bias 0
xbias pd vbp vbn vdd_bias 0 funcal_bias

* comparator as the load, clock held low, trim at mid-scale
vcm cm 0 0.6
rcm cm inn 50
rp cm inp 1k
cp inp 0 0.7p
x2 0 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
x3 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
x4 vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xcomp inp inn clk pd low low low low low high vbp vbn out vdd 0 funcal_comp
x5 out 0 0 vdd vdd out_load sky130_fd_sc_hd__buf_2

* replica of the comparator's tail, drain held near its working point
xr0 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xr1 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xr2 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xr3 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xr4 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xr5 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xr6 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xr7 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xr8 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xr9 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vtail drain held 0
vheld held 0 1.0

.control
save i(vtail) i(vbias) v(vbp)
tran 2n 40u 0 2n

meas tran final avg i(vtail) from=36u to=40u
meas tran earlier avg i(vtail) from=32u to=36u
meas tran pd_current avg i(vbias) from=15u to=19.9u

* the last sample outside the band, so a ringing or a late start counts
let outside = abs(i(vtail) - final) gt 0.02 * abs(final)
let last = vecmax(outside * time)
let start = (last - 20u) * 1e6
* a dead or still drifting bias reads as a failed start
if final lt 2u
  let start = 99
end
if abs(final - earlier) gt 0.002 * abs(final)
  let start = 99
end
let ipd = pd_current * 1e9
let tail = final * 1e6
echo "start_us = $&start"
echo "ipd_na = $&ipd"
echo "tail_ua = $&tail"
.endc
.end
