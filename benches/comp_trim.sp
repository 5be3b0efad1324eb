comparator input threshold against the offset trim code
.param vdd=1.8 vcm=0.6
.param tclk={1/2.8e6}
.param code=32 dv=0

* supply and common mode
vsup vdd 0 {vdd}
vcmsrc vcm_s 0 {vcm}
* 50 ohm, as the benches drive vcm
rcm vcm_s inn 50

* p held at vcm + dv
vp p_m 0 {vcm}
vdv p_s p_m {dv}
* source resistance and the dac's capacitance at p, as in the converter
rp p_s inp 1k
cp inp 0 0.7p

* the operating point stands for the reset half-period, so the first rising edge comes at 0.5 ns
* (a full reset half-period in the transient gave the same thresholds at tt and ff_hot); the output
* has settled within 2 ns of that edge at ss_cold, and each trial ends at 6.5 ns
vclk clk_s 0 pulse(0 {vdd} 0.5n 1n 1n {tclk/2-1n} {tclk})
* drive 2, as the converter's comparator clock driver
xbclk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* trim code and power-down through kit buffers
vt0 t0_s 0 {vdd*(code-2*floor(code/2))}
vt1 t1_s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2_s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3_s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4_s 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 t5_s 0 {vdd*floor(code/32)}
* drive 1, as the converter's trim and power-down drivers
xbt0 t0_s 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_1
xbt1 t1_s 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_1
xbt2 t2_s 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_1
xbt3 t3_s 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_1
xbt4 t4_s 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_1
xbt5 t5_s 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_1
xbpd 0 0 0 vdd vdd pd sky130_fd_sc_hd__buf_1

* cells
xbias pd vbp vbn vdd 0 funcal_bias
xcomp inp inn clk pd t0 t1 t2 t3 t4 t5 vbp vbn out vdd 0 funcal_comp
* drive 1 load, as the converter's buffer on the decision
xbout out 0 0 vdd vdd out_load sky130_fd_sc_hd__buf_1

.control
* ngspice reads $c_mv as one variable, so the unit suffix comes from a variable of its own
set unit = _mv
save v(out) v(vdd)
let supply = @vsup[dc]

* bisection of p - vcm over a window, one decision a trial, down to 7.8 uV
* code 32 first, then its neighbours and the ends of the range centred on its threshold
* the maximum step is 0.02 ns, because a 0.1 ns step moved the threshold by 0.37 mV at tt
* the trials alter the sources, since a reset would read the whole deck again each time
set centre = 0
set half = 4e-3
set rounds = 10
foreach c 32 33 31 63 0
  if $c eq 33
    set centre = "$th32"
    set half = 2e-3
    set rounds = 9
  end
  if $c eq 63
    set half = 32e-3
    set rounds = 13
  end
  alter vt0 dc = supply * ($c % 2)
  alter vt1 dc = supply * (floor($c / 2) % 2)
  alter vt2 dc = supply * (floor($c / 4) % 2)
  alter vt3 dc = supply * (floor($c / 8) % 2)
  alter vt4 dc = supply * (floor($c / 16) % 2)
  alter vt5 dc = supply * floor($c / 32)
  let bound = $centre - $half
  set lo = "$&bound"
  set window_lo = "$&bound"
  let bound = $centre + $half
  set hi = "$&bound"
  set window_hi = "$&bound"
  set seen_low = 0
  set seen_high = 0
  repeat $rounds
    let middle = ($lo + $hi) / 2
    set mid = "$&middle"
    alter vdv dc = $mid
    tran 0.1n 6.5n 0 0.02n
    let last = length(time) - 1
    let level = v(out)[last] / v(vdd)[last]
    if level gt 0.8
      set hi = "$mid"
      set seen_high = 1
    else
      if level lt 0.2
        set lo = "$mid"
        set seen_low = 1
      else
        echo "error: no clean decision at code $c, p - vcm = $mid V"
        quit
      end
    end
  end
  if ($seen_low eq 0) or ($seen_high eq 0)
    echo "error: the threshold at code $c lies outside $window_lo to $window_hi V"
    quit
  end

  * threshold as p - vcm, with out high above it
  let middle = ($lo + $hi) / 2
  set th$c = "$&middle"
  let figure = 1e3 * middle
  echo "threshold_$c$unit = $&figure"
end

let figure = 1e3 * ($th63 - $th0) / 63
echo "trim_step_mv = $&figure"
let figure = 1e3 * ($th63 - $th0) / 2
echo "trim_range_mv = $&figure"
let figure = 1e3 * ($th32 - $th31)
echo "step_31_mv = $&figure"
let figure = 1e3 * ($th33 - $th32)
echo "step_32_mv = $&figure"
let figure = 1e3 * $th32
echo "offset_mv = $&figure"
.endc
.end
