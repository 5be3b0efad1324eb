# Design notes

Each design failure met while building Funcal, with its cause and its fix. Figures name the run that made them.

## Sampling through the P reset switch at ss_cold
A 0.8 V input step kicks P up to about 1.21 V through the sampling array, and the minimum reset switch (about 29 kohm at ss_cold) took about 300 ns to pull P back to VCM. The bottom of the 16 C bit was 37 LSB off at 100 ns and 0.54 LSB off at 400 ns after the switch closed. The reset switch was kept a minimum standard-Vt device at first, because an lvt one leaks ten times more at 125 C (188 pA against 19 pA at ff, measured on a lone switch), and the sampling gate grew from 1/2 um to 1.5/3 um instead. The switch later became lvt (see the P reset switch over mismatch). The sample bench also prints `top_err_lsb`, the distance of P from VCM at the sampling instant. Run: `signoff sim signoff/funcal.toml sample --corner ss_cold`, giving 0.0065 LSB worst.

## Standard-Vt switches to VS
With standard-Vt devices in place of the lvt ones in the VS switches, the sample bench read 123 LSB at the 1.0 V step and 12 LSB at 0.8 V at ss_cold, but 0.011 LSB at 1.2 V, where the PMOS alone conducts. This is the failure that the review of the plan predicted for the sampling gate; the lvt switches are kept in both places.

## MIM value against the symbol's formula
The kit's cap_mim_m3_1 model has no perimeter term and grows W and L by 0.15 um, unlike the formula that the xschem symbol prints. The quarter units of Cc therefore weigh 0.247 C at tt, 0.262 C at the high capacitor corner and 0.232 C at the low one, so the Cc step moves by about 7 % across the capacitor corners. The calibration measures in steps, so only the range of Cc matters; the bench's prediction uses the step measured at the same corner.

## d_cosim vector order
ngspice's Icarus bridge passes at most 32 bits a port, so the controller's 39-bit output leaves its d_cosim wrapper as two ports. The d_cosim instance lists each vector from its top bit down. The first deck listed the bits from bit 0 up, and every output stayed at 0 while the clock ran; the instance in `benches/funcal_rtl.inc` now lists them from the top bit.

## Bias start-up too slow at ss_cold
The first start-up circuit sensed the NMOS gate node and stopped its kick before the PMOS side of the beta multiplier conducted, so the bias took 4.5 us to start at ss_cold. The kick is now stopped by a PMOS mirror leg working against a long NMOS, so it stays on until the PMOS side carries current. Start-up to 2 percent of the tail current is now 0.26 us at tt, 0.33 us at ss_cold and 0.22 us at ff_hot (hand runs of the bias bench; `signoff sim signoff/funcal.toml bias --corner tt` gives 0.26 us).

## Power-down leakage of the bias
The first bias drew 174 nA in power-down at ff_hot: an L = 0.15 um inverter on PD leaked 145 nA and an lvt mirror 24 nA. Static logic in the bias now uses L = 0.5 um and the mirrors and tail are standard-Vt, and power-down current is 0.2 nA at ff_hot.

## Ringing in the start-up measurement
The replica tail current in the bias bench wobbled by 0.7 % with trapezoidal integration, which rings on a drain capacitance driven by a source, and the 2 percent settling time came out late. The bias bench uses gear integration.

## Preamplifier gain and headroom
The L = 0.5 um input pair's output resistance (255 kohm) held the gain at 7.7, under the 10 that the noise budget needs. Grounded-gate lvt cascodes raised it to 13.8 at tt, 12.5 at ss_cold and 11.0 at ff_hot. With the pair's body tied to its source, its Vsg was only 0.11 V above threshold at ff_hot; the body is now tied to VDD.

## Trim disturbance and hysteresis in the comparator
Bleed sinks on VBN were disturbed by 13 mV by a large input step and recovered over about a microsecond, and their ratio drifted across corners because their L differed from the reference's. A local one-unit bleed diode, ratioed by width at the same L, replaced them. An SR latch of NOR gates straight on the StrongARM outputs loaded them by state and showed as hysteresis; isolating inverters and a NAND SR latch fixed it. Latch kickback on the trim's switched nodes made the offset non-monotonic at code 32; a smaller latch input pair (2/0.15 um) and 40 fF MIM capacitors on the preamplifier outputs fixed it. Threshold decks use a 0.02 ns maximum step, because a 1 ns step gave false 3 mV thresholds at ff_hot.

## Open: comparator recovery after a full-scale step
A decision taken 95 ns after P steps by 0.6 V is wrong at tt and ss_cold (correct at ff_hot), because the preamplifier recovers slowly from overload with its 40 fF output capacitors. In the converter P moves at the rising edge and the comparator evaluates from the falling edge, 178.5 ns later, where the decision is correct at every corner (0.6 ns at tt, 1.3 ns at ss_cold after the clock). The margin is therefore about half a clock period; a faster clock would need more preamplifier current or smaller output capacitors.

## Open: trim step against temperature
The trim step is 0.481 mV at tt, 0.394 mV at ss_cold and 0.585 mV at ff_hot, so the range is only +/-12.41 mV at ss_cold (`signoff sim signoff/funcal.toml comp_trim --corner tt,ss_cold,ff_hot`). At ff_hot the step just above mid-scale is 0.611 mV, so half a step (0.31 mV) is just over the 0.3 mV residual budget. The input pair's offset sigma is 2.8 mV (Pelgrom estimate, and four seeded tt_mm samples of 5.08, 1.79, -0.16 and -1.26 mV), so the range covers about 4.4 sigma at ss_cold. The model's mismatch run, which will tell the share of samples with both edges found, is not built yet.

## Gate-level benches past their time-out
The power and power-down benches, with the controller as 683 kit cells, ran 12 to 16 us of transient and had not finished after 30 minutes in the first whole run, with every other bench running beside them. Both now release reset at 0.2 us and measure over one frame period (14 cycles) of free-running conversions or of power-down, and they use ngspice's KLU solver, which took a 5 us stretch of the power bench in 11.4 minutes where the default solver had not finished after 12. With a 60-minute limit, the power bench took 24 minutes and the power-down bench 16 minutes beside each other (`signoff sim signoff/funcal.toml power --corner tt`, 19.3 uA; `signoff sim signoff/funcal.toml pd --corner ff_hot`, 2.21 uA).

## The gate-level frame in the power bench
In the first `.ci/run` the power bench's gate-level controller converted 676 for an input at code 603.5: rstp fell at 1.43, 2.32, 3.93, 6.07 and 6.79 us, so the frame sequence itself broke. The netlist had three races. Registers on the ungated clock (reset, PD and CAL synchronisers and the power state) fed registers on the gated clock at the same rising edge with 0.12 ns of hold, the reset was released on the active edge through one flop driving 132 pins with a 3.97 ns slew (the Liberty's limit is 1.5 ns), and the clock gate was an AND gate. The ungated and the gated registers now meet only across opposite edges (the power state, the CAL request and the falling-edge halves of rstp and rstx run on the falling edge), each reset is released on the edge that its registers do not use, the reset net is driven by a buf_8, and both clock gates are the kit's integrated clock-gating cells (dlclkp). Falling-edge flops that reset high had each been given an inverted clock and a clkbuf_16 by synthesis, so those two are stored inverted. OpenSTA on the synthesised netlist at tt, with the gated clock propagated through its gate and no clock tree, now gives 77.7 ns of setup, 0.29 ns of hold, 177.7 ns of recovery and 178.6 ns of removal slack, and every crossing between the two clock domains has at least 178 ns of hold (`make sta`, run by `make build`).

## Kit flops flipping in a transient
With the race-free netlist the frame ran in sequence but converted 599 for 603.5. In a deck that saved more nodes, one flop that resets the falling-edge registers went from 1 to 0 at the clock edge that it does not use, with D at 1 and reset inactive, inside one 0.38 ns time step that the clock edge crossed in two points, followed by ringing of 1 mV from step to step. STA shows no race there, so this is the integration and not the circuit. The gear method still gave one wrong toggle. The power and power-down benches set `trtol=1`, which tightens the step control across edges, and the frame then converted 604 with no spurious edge on any watched node (`signoff sim signoff/funcal.toml power --corner tt`, 20.3 uA). The bench takes about 28 minutes beside other runs.

## Power-down current above the stretch row
The power-down bench reads 2.44 uA at ff_hot against the stretch limit of 1 uA: 1.74 uA in the controller's gates and 0.70 uA in the analog core, nearly all of it leakage of the kit gates that drive the switches (`signoff sim signoff/funcal.toml pd --corner ff_hot`). The bias itself draws 0.2 nA. This was expected by the plan, and meeting it needs the controller's supply switched off with only the code latches, the PD synchroniser and the drivers' defaults kept on.

## ngspice's Icarus bridge and wide ports
ivlng passes at most 32 bits a port: a 33-bit output lost bit 0 and a 39-bit one read all zeros. The controller's d_cosim wrapper therefore has one 11-bit input and its 39-bit output split into two ports whose bits follow each other.

## Gate-level controller in ngspice
The synthesised controller (687 kit cells, 129 flops) first had one and2_0 driving 117 flop clock pins; clkbufmap now puts the kit's clkbuf_16 on every clock net, after the flops' CLK pins are marked as clock sinks. Synthesis had also picked lpflow isolation cells for ordinary logic, which are now excluded. A transistor run of the gate netlist counted wrongly in its second frame at a 0.5 ns maximum time step and correctly at 0.1 ns (at a 50 MHz clock), so the power bench's post step checks that the frame it measures converts within 2 LSB of the ideal code, and fails otherwise. The operating point of the gate netlist takes gmin stepping through the 129 flops, which is part of the power benches' run time.

## Power bench measures evaluated twice
With the transient in a control block, ngspice evaluated the power bench's dot measures twice, and the second pass of the `idd_ua` parameter measure failed after its first value had been substituted, so the log held both 19.26 and "failed". The measures now run as control-block commands after the transient, and a shortened run of the same deck printed each figure once.

## Prediction from a separate deck
The dc bench first found Cp1 and the Cc step in a deck of its own, with the core's pins forced. The kit draws each device's mismatch in the order of the netlist, so at a mismatch seed that deck would have drawn other capacitors than the calibration's, and its prediction would have carried a false error of up to about 0.3 step. The dc bench now takes the prediction from its calibration run itself: at every comparison of the Cc searches it reads the step of the LSB bottoms over the step that X takes, which is the capacitance at X over the LSB array's, and it prints the bridge's and the bit-5 unit's capacitance of that run. On the schematic at tt the two methods agree within 0.02 step (8.53 against 8.55; `signoff sim signoff/funcal.toml cal --corner tt`).

## Layout rules met while drawing the DAC
The first DAC layout failed the kit's rules in five ways, each fixed in `layout/funcal_dac.tcl` and checked with `signoff run signoff/funcal_dac.toml --only drc`. The implants of the last PMOS and of the substrate-tap strip, 0.18 um apart, merged with a 0.02 um neck (psdm.2); the n-well now ends 0.4 um past the last p-diffusion and the tap strip starts 0.5 um beyond it. Local interconnect did not cover the contacts on two opposite sides, and the gate contacts sat too close to diffusion (li.5, licon.9, psdm.5a, over 200 errors); local interconnect now extends 0.08 um past every contact and the gate contacts moved 0.05 um out. Metal3 buses stopped at the centre of their last via (m3.1, m3.4) and now run past the via pads. Saving a `.mag` copy under `build/layout/` renamed the top cell, so DRC found no `funcal_dac`; the script writes GDS only. Tcl procedures named `down`, `reset`, `grid` and `switch` hid Magic's or Tcl's own commands and were renamed.

## Extracted DAC against its estimated wire loads
Magic gives each unit about 1.1 fF from its top plate to its own bottom plate, of which about 0.57 fF is metal4 over metal3 inside the MIM, where the capm top plate shields it in silicon. The coupling is the same in every unit, so the binary weights hold, and the model's DAC block adds the wiring between P and X to the bridge and the wiring between P and BM0 to the unit. P carries 48.6 fF of wiring (35.1 fF to its own bottom plates, 12.2 fF to VSS with the shield, 1.28 fF to X) and X carries 56.7 fF (35.4 fF to the LSB bottoms, 14.5 fF to VSS, 5.35 fF to the Cc bottoms). The Cc step is 0.21 unit at tt instead of 0.25, because a Cc bit that is off still adds its quarter units in series with the floating bottom plate's parasitic. The residual at P (polarity A, forced pins, tt) is 0.403, 0.255, 0.124, -0.144 and -0.372 mV at codes 5 to 9, so the step from 7 to 8 is twice the others. The estimated loads in `spice/funcal_analog.spice` and in the sample bench are replaced by the extraction, and only the routes outside the DAC keep an estimate.

## Comparator decisions under a coarse time step
On the extracted DAC at tt the calibration ended at Cc code 6 against a prediction of 7.28, outside the one step that the calibration-code row allows, and the two polarities' searches ended about 1.7 steps off centre (polarity A near 8.5, polarity B near 3). The step at P was symmetric between the polarities within 0.02 mV (forced pins, codes 5, 7 and 8), so the DAC was not the cause. With the pins forced through one polarity-A or polarity-B comparison at codes 1 to 13, the comparator's decision at the transient's 1 ns maximum step was not monotonic in the voltage at P (high at +0.55, low at -0.01 to -0.78 and high again at -1.10 mV). Its latch regenerates within a few ns of each falling CLK edge, and at a 1 ns step its outcome on a sub-mV input came from the integration error. Breakpoints every 40 ps over the first 4 ns after every falling CLK edge (`benches/fine_steps.inc`) made the decisions monotonic in P and equal for both polarities (threshold between -1.10 and -0.82 mV at trim code 30, and the same four decisions at codes 3 and 5 as a run at a 0.02 ns maximum step), and the calibration then ended at code 7 against a prediction of 7.15 (`signoff sim signoff/funcal.toml cal --corner tt`), in about the same run time. Every deck with the comparator includes the breakpoints. The comparator itself did not change.

## X held while its plates fell
At the start of the guard cycle the LSB plates returned to VSS while the minimum reset switch held X, so X was pulled to -0.5 V at ss_cold and -0.3 V at ff_hot. X now floats while the LSB and Cc plates return, which brings it back to about 0 V by charge conservation, and its reset closes at the falling edge of the guard cycle. In the calibration's polarity A, X is reset half a cycle after the plates return and released before P; in polarity B the LSB array rises one cycle after the return, so X is not reset between the two, which the result at P does not depend on. At power-down entry P is reset first, the plates return with X floating, and X is reset half a cycle later. The lowest voltage of X over the conv bench's frames is now -0.083 V at tt, -0.096 V at ss_cold and -0.066 V at ff_hot (`signoff sim signoff/funcal.toml conv --corner NAME`), and it falls 6.5 cycles after sampling, where bit 4's plate falls as bit 3's rises, not in the guard cycle.

## P near ground in the guard cycle
P is held by its reset switch from the falling edge of cycle 12, but the MSB plates fall to VSS at the next edge faster than the minimum switch can hold it, so P dips towards ground for a few ns: to 0.004 V at ss_cold and 0.036 V at tt with the conv bench's input at code 682 (`signoff sim signoff/funcal.toml conv --corner ss_cold`). With an input near full scale the dip is deeper: since the conv bench also converts an input 50 mV above VREF, its `p_min_v` reads -0.245 V at tt, -0.279 V at ss_cold and -0.205 V at ff_hot (clean-clone CI of commit 7bb398c), enough to bias the reset switch's junction slightly forward for a few ns. No row holds it yet.

## P reset switch over mismatch at ss_cold
The transistor calibration at five fixed-seed mismatch samples at ss_cold (`make cal-mismatch`) first failed at seed 1: it ended with CALOK low and the six levels then converted up to 42 LSB wrong, because P was not back at VCM at the sampling instant (0.80 V for an input of 0.707 V, 1.04 V for 1.157 V, where the nominal run held 0.600 V). The P reset switch was a minimum standard-Vt NMOS whose source sits at VCM (0.6 V) with 1.62 V on its gate, so at ss and -40 C it had almost no overdrive, and in that draw it barely conducted while the sampling array kicked P up by up to 1 V. It is now an lvt device of the same size. Its extra leakage at 125 C flows only while P is away from VCM in the first bits of a frame, where a decision has hundreds of mV of margin, and it has gone when P converges. With it every sample at tt and ss_cold completes, with seed 1 at ss_cold landing on code 7 for a prediction of 7.06 (`make cal-mismatch`, `doc/cal_mismatch.md`).

## Cc codes that do not add
The model's first DAC block measured the capacitance at X at codes 0 and 15 and spread the difference over the bits in proportion to their MIMs. It predicted 7.88 at tt, where the residual at P on transistors changes sign at 7.46. Measured at codes 0, 1, 2, 4 and 8 and added bit by bit it predicted 7.01, because the floating bottom plates of the Cc bits that are off couple to each other (up to 2.7 fF between neighbours in the extraction), so a bit's share depends on the others. The DAC block now steps the LSB array at all sixteen codes and keeps the capacitance that each code adds at X. It predicts 7.46, and the model's residual at P lies within 0.01 mV of the transistors' at codes 5, 6, 8 and 9 (`signoff sim signoff/funcal.toml cal --corner tt`, which prints both). The dc bench takes its prediction from this block in place of the line through the codes that its own search tried.

## Comparator offset in the converter
With the comparator's threshold from the trim bench alone (-0.07 mV at tt), the model converted the six levels at forced Cc codes up to 2 LSB away from the transistors. P's own step as its reset opens (the switch's charge, about 0.5 mV) acts ahead of the comparator in every comparison, so the model's offset is the trim bench's threshold less that step, which the DAC block measures with X held as in a conversion. The forced-code levels then agree within one code, and exactly at 10 of 12 at tt (`signoff sim signoff/funcal.toml dc --corner tt`). After calibration three of six levels at tt still differ by one code, because the trim search leaves a residual offset anywhere within one trim step (0.48 mV, 0.41 LSB) and the model's comparator lands elsewhere in that step than the transistors'.

## Search windows under mismatch
In the first mismatch run of the linearity bench three of ten samples at tt failed, because the comparator's threshold at trim code 32 lay outside the trim bench's window of +/-4 mV, and four at ss_cold because an untrimmed offset moved the ramp's end codes past a margin of 2 LSB. The model's trim bench now searches +/-20 mV at code 32 and +/-40 mV at the ends of the trim range, and the ramp runs 32 LSB past each end.

## Calibration code at the floor of its prediction
Each Cc search keeps the highest code on the heavy side of its edge, so the rounded mean of the two searches lands about half a step below the real-valued code (finding F3 of the design review). In the model's mismatch run with that result (`signoff sim signoff/funcal.toml linearity --corner tt,ss_cold,ff_hot --samples 10`, before the change below), 2 of 10 samples at ss_cold and 1 of 10 at ff_hot landed more than one step from the trim equation (1.04 and 1.23 steps at ss_cold, 1.03 at ff_hot), and the spread of the distance over the run was 0.43 step at ss_cold, so the project's rows cal_code_far and cal_code_spread failed. The controller now ends the calibration with a rounding step. The edge lies within one step above the mean of the two codes, so the mean rounded up is either the nearest code or one below it. Four more sets of R comparisons, polarity A and B at that code and at the next, count the heavy outcomes, and the result moves up by one when they are more than 2 R, which happens when the edge lies past the half step. The offset cancels in the count as it does in the mean, and the comparator's own noise (about 0.9 step per comparison at P) is what resolves the half step. Without noise, as in the transistor benches at R = 1, the count ties at 2 R and the result stays at the rounded-up mean.

## Repeat count from the model
With the rounding step and R = 15 the model's mismatch run (the same command) still left one sample of thirty more than one step from the trim equation (ff_hot sample 1: code 9 for 7.97), because noise in the two searches had moved their mean a whole step. The sndr bench runs 200 noisy calibrations at each R with the edge moved through one step (`doc/sndr.md` names the run), and at R = 15 it found 1.5, 0 and 1.5 percent of them more than one step away at tt, ss_cold and ff_hot, at R = 21 1.0, 0.5 and 0 percent, and at R = 31 none. R is the smallest odd value whose share, and the share of every larger R tried, stays at 1 percent or less, which the bench prints as `repeats_needed` (21, 11 and 21), so the controller's default is now 21. With it the mismatch run has every sample within one step (largest 0.67 step, ff_hot sample 10). A calibration then takes 1009 cycles (360 us). The transistor benches keep R = 1, because their transient has no noise.

## Routing the larger controller
With the rounding step and R = 21 the controller grew to 147 registers, and the stock flow's detailed router then stopped at four metal3 spacing violations through its last iterations at 30 percent core utilisation. At 20 percent it routes with none, in under 4 minutes on 4 cores (`make flow`, then `signoff sim signoff/funcal.toml flow`: setup slack 66.4 ns at the slow corner, hold slack 0.17 ns at the fast corner, both with the 5 percent derate).

## Fine time steps cost half of every transient
The fixed grid of breakpoints every 40 ps over the first 4 ns after each falling CLK edge made about 430 of the 849 time points of a conversion cycle (`conv` at tt, commit 4884e7c), because ngspice restarts the integration at each breakpoint with a tenth of the previous step, so the steps inside the grid were 1.6 to 20 ps. The grid also ran in cycles without a comparison and through power-down, and at ss_cold it started 2.2 ns before the comparator's buffered clock rose. A chain of XSPICE delays in `benches/funcal_rtl.inc` now puts the same 40 ps grid on the 2.8 ns after each rising comparator clock alone. At ss_cold the slowest latch decision of the calibration reached 90 percent of its swing 1.6 ns after that clock, inside the new window, where the old window ended 0.15 ns after it. With the chain the conversion bench gave the same codes at all three corners, with X's and P's lowest voltages within 0.5 mV, in 20 percent fewer iterations.

## Step ceiling and solver of the RTL benches
At the 1 ns ceiling that `tran 1n` set, the flat parts of each cycle took 340 of its points. The RTL benches and the model's DAC block now step up to 2 ns and solve with KLU, which changes no tolerance of the step control. In the DAC block at tt the injection at P moved by 0.55 uV and the predicted code by 0.0001 step against the 1 ns run, and a 0.25 ns run agreed with both within 0.6 uV; at 5 ns the injection moved by 30 uV, so 2 ns is the ceiling. The conversion bench gave the same codes at all three corners, and the dc bench the same calibration, trim, six levels and forced-code conversions at tt, with the chain, in 39 percent less CPU than the chain alone on an 8 us stretch.

## The DAC block's pace is not idle
Cutting the DAC block's 1 us a Cc code to 0.4 us moved the predicted code by 0.011 step at tt and 0.026 at ff_hot, with the codes 2, 4, 8 and 12 moving most: the charge on the floating bottoms of the Cc bits that are off depends on how long they floated before the LSB array rose. The block keeps its 1 us pace, which is near the calibration's own three cycles a comparison.

## Trim trials reread the deck
The trim bench changed its trim code and P's offset with alterparam and reset, and ngspice rereads the whole deck on reset. The trials now alter the sources themselves, start the clock 0.5 ns into the transient and end at 6.5 ns, since the output has settled within 1.7 ns of the clock edge at ss_cold even 2 uV from the threshold. The three corners took 89 s of CPU instead of 218 s, with the same thresholds at ss_cold and ff_hot and thresholds within one bisection step (7.8 uV) at tt (`signoff sim signoff/funcal.toml comp_trim --corner tt,ss_cold,ff_hot`).

## Power-down current depends on the comparator's last decision
The power-down bench now starts in power-down from reset and read 2.20 uA at ff_hot, where the earlier deck, which entered power-down three cycles after reset, read 2.51 uA (that deck rerun at 10 ns steps on commit 3562a6d; 2.53 uA in the clean-clone CI of 4884e7c). The controller's share is 1.82 uA in both. The analog share is 0.38 against 0.70 uA, and the two decks' node voltages differ in the comparator's output latch alone: the earlier deck's last comparison, at the sampling instant with P just released, came out low, while in the new deck the only comparison, with P held at VCM, comes out high on the comparator's own offset. The latch's minimum-length gates and the output inverter leak 0.32 uA more with the output low. Power-down therefore draws 2.20 or 2.51 uA at ff_hot depending on the last decision, and the bench measures the lower. The stretch row is missed either way; the output latch's power-down state goes with the work on the controller's supply.

## Power-down leakage of the comparator's latch and output
With its pins held at the controller's isolation clamps, the analog core drew 377 nA in power-down at ff_hot with the comparator's last decision high and 698 nA with it low, of which the comparator took 356 and 677 nA and the kit drivers 20.9 nA (`signoff sim signoff/funcal.toml pd_core --corner ff_hot`). The earlier reading that the kit gates set the analog share was therefore wrong. The devices that leaked were minimum-length standard-Vt PMOS, which at ff and 125 C leak 15 nA at W = 0.42 um and 145 to 375 nA at 0.84 to 2 um: the StrongARM's tail switch (179 nA in both states, through the reset devices), the output inverter (321 nA with the output low), the first output stage and its dummy load (145 nA, one of them in each state) and the SR latch (31 nA). These devices are now hvt, each widened to the on-current that its standard-Vt device had at ss_cold (tail 2.8 um, SR latch 0.64 um, first stage and dummy 1.2 um, output 2.4 um), and each leaks under 1 nA. The same command now reads 25.3 nA with the decision high and 25.4 nA with it low, of which the comparator takes 3.7 and 3.8 nA and the kit drivers 20.9 nA, and the stored trim and Cc codes move it by under 0.2 nA (trim 0 to 63, Cc 0 to 15). Because the two states now leak alike, the latch is left to keep its last decision rather than forced in power-down.

The change moved the comparator's thresholds at tt by at most 8 uV, one step of the bench's search (`signoff sim signoff/funcal.toml comp_trim --corner tt`), the model's comparator noise at ff_hot from 153.23 to 153.43 uV and its SNDR from 60.339 to 60.321 dB (`signoff sim signoff/funcal.toml sndr --corner ff_hot`). The supply current at tt went from 20.179 to 20.198 uA (`signoff sim signoff/funcal.toml power --corner tt`). The conversion at ss_cold and the wake-up (5.71 us) read as before (`conv` and `wake` at ss_cold).

## Supply current in two runs
The gate-level macro run took 47 minutes of CPU at tt, 5 minutes a simulated microsecond, because 803 kit cells make 45,000 equations and every clock edge takes about 50 steps under trtol = 1 at about 0.3 s each. The power bench now runs the analog core with the RTL controller (1.4 minutes) and the gates alone with the comparator's transitions replayed through its own buffer and steps of up to 10 ns between edges (15 minutes). The two runs gave 20.21 uA at tt (13.58 uA analog core and drivers, 0.24 uA reference, 6.40 uA controller) against 20.24 uA for the whole macro, 0.15 percent apart (recorded by `make power-gates` in `doc/power.md`). The power-down bench's gates take 10 ns steps too: at ff_hot they read 2.197 uA against 2.205 uA at 1 ns, in 11 instead of 23 minutes.

## CI time
The clean-clone `.ci/run` of commit 4884e7c took 44.8 minutes on 8 cores and 251.6 core-minutes of CPU, so a 2-core machine would need about 126 minutes, past CI's limit of 120. The gate-level power bench alone ran about 37 minutes at tt, and the dc bench ran three ngspice processes of 65 and 57 us at once at each corner. The benches now share runs and skip idle work as the notes above describe, and the range and code-memory checks run in the conversion bench's transient, which now ends with two forced codes kept through power-down. The clean-clone `.ci/run` of commit 7bb398c with an empty HOME took 25 minutes 44 seconds on 8 otherwise idle cores and 133.9 core-minutes of CPU (user 132.2 plus sys 1.7 minutes of `time bash .ci/run`), so a 2-core machine needs about 67 minutes. Each run's wall time in it, from its run folder:

| Bench | Runs | Total | Longest |
|---|---|---|---|
| linearity | 30 | 41.3 min | 2.2 min |
| dc | 3 | 31.2 min | 10.4 min |
| power | 1 | 17.3 min | 17.3 min |
| conv (with range and code memory) | 3 | 14.6 min | 4.9 min |
| pd | 1 | 8.4 min | 8.4 min |
| wake | 1 | 3.7 min | 3.7 min |
| sndr, bias, sample, logic, flow | 11 | 4.3 min | 0.9 min |

The dc runs hold three ngspice processes each, so their CPU time is about twice their wall time. The build took 3.7 minutes, the three planted faults of the macro 1.6 minutes on the cores left free, the DAC core's whole configuration half a minute, and the project's tests 11 seconds. The clean-clone run of commit e256dad, with the same benches and the same figures, took 28 minutes 18 seconds and 148.4 core-minutes on the same machine, every bench 10 to 30 percent slower, so the machine's speed moves the total by about a tenth. The drawn comparator, sampling switch and bias are each expected to add about 5 core-minutes, which fits the 150 only with the first run's speed, so their benches need cuts of their own or cuts elsewhere.

## Sampled noise taken at the wrong node
The model's first estimate of the sampled noise was .noise at VS, the node between the input switch and the bottom-plate switches, and gave 435 uV at tt, five times the kT/C of the 32-unit array. VS carries little capacitance of its own, so its noise over all frequencies is large, but the conversion keeps only P's charge at the instant that its reset opens, which the bottom plates filter. The bench now forms that charge from the node voltages with a noiseless behavioural source (the DAC's weights on P, X and each bottom plate, referred to the input), and its .noise gives 82 uV at tt, the kT/C of about 620 fF (`signoff sim signoff/funcal.toml linearity --corner tt --samples 0`).

## Sampling path distorting a sine near Nyquist
The sampling bench steps the input and reads the plates 535 ns later, which any time constant under about 30 ns passes, and the model took each sample as an instant value, so nothing saw how the sampling path tracks a moving input. The `track` bench feeds the sndr record's sine (99.56 kHz, 0.586 V about VCM) through 1 kohm into the sampling gate and the DAC core with their kit drivers, and reads the MSB bottoms, weighted by their units, as P's reset opens. On the landed design (commit 2db92cd, extracted DAC) it gave 65.1 dB at tt, 50.7 dB at ss_cold (HD2 -53.6 dBc) and 74.4 dB at ff_hot (`signoff sim signoff/funcal.toml track --corner tt,ss_cold,ff_hot` with the bench added to that commit). At ss and -40 C with 1.62 V, both lvt devices of the gate and of the VS switches are nearly off between about 0.8 and 1.05 V, and the VS switches of bits 7 to 5 and of Cg were minimum devices while bit 9's was 1 um, so the plates tracked with different time constants.

Hand runs of the same frames on the schematic cells at ss_cold swept the sizes. The VS switches mattered more than the gate, and scaling them with their plates gained most: 2.5 um a unit for both devices and a gate of N 20 and P 48 um gave 72.1 dB where the landed sizes gave 51.6 dB. Beyond that the figure stopped rising and fell again (70.3 dB with the switches at 4 and 8 um a unit and the gate doubled). An .ac run of the path at 1.05 V showed why: with an ideal source the switches alone still lag by 0.5 ns, because the nmos is off and the pmos has little overdrive, and the 1 kohm source adds the lag of the devices' channel charge, which grows with width and changes with the input as the two channels hand over. The chosen sizes sit near that optimum. On the extracted DAC with its switches redrawn the bench gives 74.9, 71.4 and 76.0 dB at tt, ss_cold and ff_hot, with HD2 the largest harmonic at every corner (`signoff sim signoff/funcal.toml track --corner tt,ss_cold,ff_hot` on commit 101050b). In the sndr bench the sampler's error costs 0.3 dB or less (60.52 against 60.80 dB at tt, 60.75 against 61.07 at ss_cold, 60.22 against 60.37 at ff_hot, `signoff sim signoff/funcal.toml sndr` on the same commit).

The bench shortens each frame to its tracking phase, the first trial and the guard, and sets the frame period so that 32 frames fall on equally spaced phases of the sine. The path forgets the previous frame within its tracking phase, which is hundreds of time constants long, so only the phase of each sample matters. Against 64 frames of 5 us at 31 cycles in 64 (the real frame), hand runs on the schematic cells agreed within 0.9 dB at every corner for the landed sizes and within 0.2 dB at ff_hot for the new ones. The shortened bench takes about 27 s of CPU a corner. A run at reltol 1e-6 moved the figure by 0.2 dB against the bench's 1e-5. The bench reads the bottoms alone, while P's reset carries the array's tracking current, so P sits up to 3.2 mV below and 1.5 mV above VCM at the sampling instants at ss_cold. Counting P's own deviation in the sampled charge moved the figure from 71.6 to 71.9 dB (the ss_cold deck of the clean-clone CI of 9924ab2, rerun by hand with P saved), so the bench leaves it out. The model benches do not run with `--schematic`, because the DAC block's capacitance probes name the extracted MIMs (tried with the sndr bench at ss_cold).

The wider VS switches moved the DAC core's switch row about 30 um longer and 2 um taller, so the bus stack and the arrays moved up 2 um, and the X reset now follows the LSB switches instead of sitting at a fixed place that the longer row would have run into. X gains 1.2 fF of wiring and the trim equation's code moves by at most 0.04 step, to 7.48, 7.24 and 7.67 (`signoff run signoff/funcal_dac.toml`). The sampling gate's inverter and the smp and smpb drivers grew with the gates that they drive, each of which is now about 0.25 pF. The wider VS switches leave their channel charge on the plates as they open: at an input of 0 V bit 9's plate dips to about -0.19 V for about 2 ns before its VREF switch takes it up, and bit 9's trial draws up to 398 fC from VREF (`signoff sim signoff/funcal.toml vref_charge --corner tt` on commit 90d3cc9), where the same deck run on the design of commit 8776856 gave 287 fC. The charge that P keeps was frozen 178 ns earlier, so the conversion does not see it, and VREF's 50 ohm source restores it within a few ns.

## The DAC block on the DAC core
The model's DAC block ran its 17 us transient on the whole analog core and took about 26 s of ngspice CPU, more than half of every model run. It now runs two transients of blocks taken from `funcal_analog` with the kit gates that drive them. The sixteen Cc codes run 16 us on the DAC core alone, because the charge balance at X takes in the measured step at P, so P's load drops out of Cp1 and the Cc steps. P's reset step and bit 9 then run 1 us on the DAC core with the comparator and the bias at P, powered through their own drivers at trim 32 with the clock low, and with the level's wire loads on P and VS, because Cp2 and P's reset injection depend on the comparator's input. A single transient of the loaded core through every step had been tried first and took 25.4 s against 27.2 s for the whole core (tt, mismatch sample 1), because the comparator and bias hold 180 of the 225 transistors of the leaf cells and ngspice's cost follows the device count, not what moves. The DAC core's range bench runs the same block with nothing at P and gave the same figures as before at all three corners (`signoff sim signoff/funcal_dac.toml dac --corner tt,ss_cold,ff_hot`).

A mismatch sample draws its devices in the order of the deck. Both transients therefore place the DAC and its drivers first, and the block fails if the two print different MIMs. The DAC of a sample is now drawn as in the range bench at the same seed, no longer as in the whole core, where 32 gates and the sampling switch precede it. Without mismatch the linearity bench gave every figure as before at tt, ss_cold and ff_hot except offset_mv, which moved by 0.3, 0.7 and 0.3 uV, and cp2_units at ff_hot by 0.0001 (`python3 benches/linearity.py` with the nominal header and netlist of each sndr run below). The sndr bench gave 60.829, 61.069 and 60.193 dB against 60.829, 61.072 and 60.183 dB at tt, ss_cold and ff_hot (`signoff sim signoff/funcal.toml sndr --corner tt,ss_cold,ff_hot -j 2`). At the two mismatch samples of `signoff sim signoff/funcal.toml linearity --corner tt,ss_cold,ff_hot --samples 2 -j 2` the DAC's figures moved with the new draw (before / after):

| Figure | tt 1 | tt 2 | ss_cold 1 | ss_cold 2 | ff_hot 1 | ff_hot 2 |
|---|---|---|---|---|---|---|
| inl_after_lsb | 0.1769 / 0.2031 | 0.2500 / 0.2820 | 0.1622 / 0.2973 | 0.2500 / 0.2695 | 0.1813 / 0.2500 | 0.2798 / 0.3031 |
| inl_before_lsb | 0.2347 / 0.2558 | 0.3616 / 0.3031 | 0.2894 / 0.2720 | 0.3988 / 0.3203 | 0.1799 / 0.2424 | 0.3000 / 0.2978 |
| unit_sigma_pct | 0.1499 / 0.1555 | 0.1460 / 0.1440 | 0.1455 / 0.1510 | 0.1417 / 0.1398 | 0.1546 / 0.1604 | 0.1505 / 0.1485 |
| inl_sigma_lsb | 0.1357 / 0.1408 | 0.1321 / 0.1304 | 0.1317 / 0.1366 | 0.1283 / 0.1266 | 0.1399 / 0.1451 | 0.1362 / 0.1344 |
| cal_pred | 7.733 / 7.034 | 7.330 / 7.530 | 7.457 / 6.634 | 7.081 / 7.270 | 7.970 / 7.210 | 7.533 / 7.748 |
| code_err_steps | 0.267 / 0.034 | 0.330 / 0.470 | 0.457 / 0.634 | 0.081 / 0.270 | 0.030 / 0.210 | 0.533 / 0.252 |
| cp1_units | 1.3403 / 1.3359 | 1.3389 / 1.3393 | 1.1645 / 1.1608 | 1.1633 / 1.1637 | 1.5504 / 1.5468 | 1.5486 / 1.5489 |
| cp2_units | 3.2110 / 3.2148 | 3.2233 / 3.2016 | 2.9495 / 2.9375 | 2.9429 / 2.9477 | 3.5295 / 3.5227 | 3.5391 / 3.5245 |
| cc_step_units | 0.2097 / 0.2084 | 0.2091 / 0.2092 | 0.2281 / 0.2268 | 0.2274 / 0.2275 | 0.1907 / 0.1893 | 0.1901 / 0.1902 |
| offset_mv | 0.6636 / 0.6606 | -3.6684 / -3.6711 | 0.6000 / 0.5969 | -3.3783 / -3.3811 | 0.2347 / 0.2321 | -4.6813 / -4.6859 |

The whole core with its instances reordered so that the DAC and its drivers lead, run through the earlier single transient on the same six samples, gave the new block's Cp1, Cp2 and Cc step within 0.0001 unit, its predicted code within 0.001 step and its injection at P within 0.7 uV. The moves in the table, among them inl_after_lsb at ss_cold sample 1 by 0.135 LSB and cal_pred by up to 0.82 step, are therefore those of another draw of the DAC and not of the circuit. The comparator's threshold, trim step and noise come from their own decks and did not change.

Run side by side with `/usr/bin/time` on the decks of those six run folders, the old block took 24.8 to 31.0 s of CPU (26.5 s on average) and the new one 10.3 to 12.6 s (11.2 s), so each model run saves about 15 s. The linearity command above took 327 s of CPU before and 200 s after, and the sndr command 141 s and 102 s. With 30 linearity, 3 sndr and 3 dc runs in CI the saving is about 9 core-minutes. The dc bench's wall time is set by its transistor runs, which the change leaves alone.

## Reset noise at P integrated to 1 THz
The model's reset noise at P, which every calibration comparison adds, was .noise of P's voltage from 1 Hz to 1 THz and read 198 uV at tt. P follows the bottom-plate drivers through its capacitors, so its density kept a floor of 0.1 to 1.8 nV/rtHz above 1 GHz that no frozen charge carries, and the figure was about 2.6 times the kT/C of P. The block now forms P's charge with a noiseless behavioural source, which cancels that floor, and integrates the spectrum only to 100 times the reset network's corner, because the body network of the comparator's input device still couples a small floor of its own (about 20 uV between 10 GHz and 1 THz). It reads 68.1, 55.6 and 84.4 uV at tt, ss_cold and ff_hot (`signoff sim signoff/funcal.toml sndr --corner tt,ss_cold,ff_hot -j 2`), and the same spectrum at tt cut at 10 GHz, 100 GHz and 1 THz gives 68.114 uV each time. With the smaller noise the sndr bench's table of 200 noisy calibrations put R = 7, 7 and 11 as needed at tt, ss_cold and ff_hot, and a second run at R = 11 gave 7, 7 and 5, so a share of one percent from 200 runs moves by a step or two of R between runs. The controller's R is now 11, the largest of these, and a calibration takes 529 cycles (189 us instead of 360 us). The model's mismatch run at R = 11 kept every sample within one step (largest 0.61 step, `signoff sim signoff/funcal.toml linearity --corner tt,ss_cold,ff_hot --samples 10 -j 2`, on the design before the sampler change). The sampled noise of the conversion, formed the same way, still runs to 1 THz, where its last decade holds about 3 percent of its 82 uV at tt.

## Power-down points of the controller bench at a new R
With R = 11 the gate-level controller bench tb_power_down failed 7 checks, because its power-downs at fixed times of 190 and 230 us, chosen for a 257 us search at R = 15, came after the 189 us calibration had ended. The points now scale with R, so each falls in the same step of the search at any R from 11 up, and the logic bench runs this bench at the product's R as well as at 15.

## CI time with the sampling path's bench
The track bench adds about 27 s of CPU a corner, its planted fault reruns it at the three corners, and the sndr bench runs it once more at each corner, so the sampler costs about 4 core-minutes in CI. The model's DAC block on the DAC core saves about 9. The clean-clone `.ci/run` of commit 9924ab2 with an empty HOME took 21 minutes 17 seconds on 8 otherwise idle cores and 113.3 core-minutes of CPU (user 111.1 plus sys 2.2 minutes), so a 2-core machine needs about 57 minutes. The smaller repeat count changes no transistor bench's time, because those run the controller with R = 1.

## The sequencer's first decision after reset
The PD synchroniser first sat on rising edges and started from PD high, so that power-on with PD high would go to sleep without releasing the controller. The sequencer's first rising edge after reset then read the synchroniser's reset value rather than the pin, went to sleep and woke again, and the first frame after RST_N started two cycles late, after the wake bench's power-down (the bench found no conversion before it). The synchroniser now runs on falling edges from RST_N's own release, so the sequencer's first edge sees the pin, and a rising-edge copy hands the request to the controller's falling-edge registers across opposite edges. The first frame after RST_N now starts one cycle later than with the controller alone, and the dc bench's sampling instants moved by that cycle.

## Cc moving twice at the end of a calibration
With the code latches in the always-on logic, BUSY first fell at the same edge as the store strobe rose. The analog then took the old stored code for half a cycle, until the latches opened in the low phase, and the new one after, so Cc moved twice while X was held in reset, which the calibration bench's X-order check counted. BUSY now stays high through the guard cycle, so the working codes, which are the new ones, pass until the latches hold them. A calibration holds BUSY one cycle longer (48 R + 2 cycles).

## A short PD pulse reset the controller
A PD pulse of two cycles isolated and reset the controller although PD had already fallen, because the sequencer took the controller's acknowledge before a fallen PD. PD's fall now takes priority while the entry runs, and the controller, which sees the same fall half a cycle later, restarts its frame by itself. `pd_pulse_shorter_than_entry` in the logic bench checks that the header never opens and the controller is never reset.

## Code latches whose reset raced their gate
Synthesis built the code latches' reset into their gate (`store_gate | !reset_late_n`) with the reset values muxed onto D, so at reset's release the gate closed while D switched to the isolated controller's zeros. The joined timing reported a clock-gating hold of -178 ns, and the gate-level delays showed D moving first, so the latches could leave reset at 0 instead of 8 and 32. The latches are now the kit's dlrtp and dlrbp cells with their own clear, a bit that resets high kept inverted and read from Q_N, and the joined timing has no gating check left.

## Isolation inputs buffered by the stock flow
The stock flow put a port buffer on every input of the always-on logic, and later hold buffers on the controller's code nets, ahead of the isolation cells. Those nets float while the controller is off, so a buffer there would leak and defeat the isolation. The always-on run buffers no port and keeps the `ctrl_` nets untouched, so its hold buffers sit after the isolation cells.

## Isolation cells in the transistor benches
The transistor benches run the logic's RTL through d_cosim and the 40 isolation cells as kit transistors between the controller's outputs and the rest, as the always-on netlist has them. Over the first 10 us of the wake deck at ss_cold they took 92 s of CPU, against 50 s with the cells replaced by wires and 70 s with only the ten DOUT latches replaced, at the same number of time points: the cost is the evaluation of about 350 more transistors at every step. The conversion bench at ss_cold grew from about 4.5 to about 15 minutes of CPU on a loaded machine, and the dc bench's forced-code run at tt passed 21 minutes where the whole dc bench had taken about 20 over three corners' worth of its runs, so the three corners of dc and conv alone would have passed CI's 150 core-minutes. The wake bench, whose row judges the reset, isolation and wake sequence, keeps the isolation cells as kit transistors (`benches/funcal_rtl_cells.inc`, with the logic split at the isolation in `rtl/funcal_split_cosim.sv`). The other RTL benches (conv, dc, tm, the power bench's analog run) take the whole logic, isolation included, through d_cosim (`benches/funcal_rtl.inc`); the conversion bench's power-downs still hold the controller in reset and isolated in that RTL, and `tests/test_isolation.py` checks that the transistor benches' 40 cells are those of the always-on netlist.

## The gate run behind the header
The supply bench's gate run with the controller behind the header did not finish in 40 minutes of CPU, where the controller on an ideal source takes about 15: VDDC recovers after every clock edge through the header and the decoupling over about 100 ns, and the time step follows that recovery between edges. The gate run keeps the controller on its own ideal source, which draws the same average current as the header would carry, and a short run of the switch alone, awake and loaded by that current as a piecewise-linear sink, gives VDDC's droop and the header's current.

## The power switch
The decoupling is a MOS capacitor (nfet_01v8, 10/5 um, m = 64, 3200 um2, about 25 pF), because a hand AC deck gave 7.9 fF/um2 for it against 2.1 fF/um2 for the MIM. Its first deck gave the device `mult=64`, which the kit's subcircuit ignores, and VDDC rose to 0.92 V within 4 ns on 0.4 pF; the schematic's `mult` becomes `m`, which the kit scales. The header's width was swept against the ramp at ss_cold with the controller's gates as load: 2 um gave 0.308 us, 2.5 um 0.245 us, 3 um 0.204 us and 4 um 0.155 us, and 3 um was taken for margin. With 25 pF the supply bench's switch run then read a droop of 56 mV at tt against the row's 50 mV, because each clock edge draws about 1 pC from the decoupling, so the decoupling grew to 96 units (4800 um2, about 38 pF) and the header to 4 um to keep the ramp inside 0.3 us: 37.6 mV of droop in a hand run of the switch deck on the gate run of `signoff sim signoff/funcal.toml power --corner tt` on commit 5e7a799, and 0.228 us of ramp at ss_cold in the run named in the datasheet. The bleeder, 0.42/2 um, takes VDDC from VDD to 10 mV in 2.2 us at ss_cold. The ramp bench first read VDDC at the 50 percent point of sleep's edge, where the interpolation took in the header's first current, and now reads it at the last time point before sleep starts to fall.

## CI time with the switched controller
The clean-clone `.ci/run` of commit 8415b03 took 26 minutes 39 seconds on 8 cores and 122.6 core-minutes of CPU, against 113.3 to 125.6 for the last runs before the switched domain. The power-down bench now runs the always-on gates and the analog core alone (about 2 minutes of CPU at ff_hot, where the powered controller's gates took about 15), the supply bench's gate run carries the always-on gates too (about 15 minutes in all), the ramp bench adds about 1.5 minutes at ss_cold, and the wake bench with its isolation cells as transistors about 5. The build runs the stock flow twice and took about 7 minutes.

## The replayed controller current ringing
The first switch run read a droop of 104 mV and VDDC 80 mV above VDD between clock edges. The gate run's 10 ns trapezoidal steps leave the ideal source's current alternating by about 0.86 mA from step to step with each step's charge unchanged, and a piecewise-linear replay of those samples turned the alternation into a triangle wave of about 2 pC on the decoupling. Each step is now replayed as its own mean current, which keeps every step's charge, and the droop at tt with 25 pF came out at 56 mV, at the clock edges alone.

## DOUT unknown after reset
The reset test first counted 130 unknown output bits: the DOUT isolation latches closed as soon as RST_N set isolation, before the controller's reset had cleared its result, so they held the unknown value of power-on until the first release. The latches now follow the controller while the always-on logic is in reset, so DOUT leaves reset at 0, and the reset test also counts the controller's own outputs ahead of isolation and the always-on logic's outputs to it.

## An instance named cell
The first synthesis of the always-on logic failed in read_slang because the isolation cells' instances were named `cell`, a SystemVerilog keyword; they are named `clamp` and `hold`.

## The gate runs' models, and the power bench's time-out
The CI run on 48cc184 on CI's own host failed after 2777 s: the power bench had not finished within its 30-minute time-out, where the clean-clone run on this machine had taken 28 minutes for it (25.6 of them in the gate run). Each kit transistor is a subcircuit that holds every bin of its model, with expressions in its own parameters, so every one of the gate run's 16,000 or so transistors carries its own copy of all the bins. ngspice's expansion of such instances grows with the square of their number: decks of 50, 100 and 200 kit buffers alone took 1.7, 5.3 and 18.6 s to expand without the sign-off tool's start-up file. With that file (`ngbehavior=hsa`), the gate deck of the clean-clone run of 48cc184 took 56 s to expand and 23 s to parse, and 5.7 GB of memory, beside the transient of about 15 minutes. The gate decks of the power, ramp and power-down benches now take the kit cells from `benches/shared_models.py`, which writes each cell that a deck uses with its transistors as the device lines of their subcircuits, each geometry's parameters evaluated once at the top level and its bins shared by every device of that geometry (15 geometries in the power bench). ngspice evaluates the same expressions on the same values, and a header with mismatch switched on is refused, since the subcircuit draws its mismatch for each instance. Rerun by hand with the tool's start-up file, the first version of that deck (below) expanded and parsed in about 10 s with 155 MB and gave the same 5.58965 and 1.02883 uA on the same 3190 time points, in a transient of 993 s beside two other runs. The first version wrote every bin of a geometry and left the choice to ngspice, and the power-down bench then read 0.3942 uA at ff_hot against 0.3789 uA: under the tool's start-up file (`ngbehavior=hsa`) the kit's subcircuit gives a 1 um pfet_01v8_hvt its 1 to 3 um bin, and ngspice's binning of a top-level model gave it the 0.55 to 1 um bin, which draws the same current at tt but not at ff. The file now writes only the bin whose ranges hold the drawn size, lmin <= L < lmax and wmin <= W < wmax, which is the bin that `showmod` gave for each of the 15 geometries in a deck of the kit's own cells, and `signoff sim signoff/funcal.toml pd --corner ff_hot` read 0.3789 uA again, with every share as before; the ramp bench read the same 0.2277 us at ss_cold. The 69 cells that the gate decks use, each alone at its operating point at tt, drew the same leakage both ways within 1e-5 of it, but not to the last digit, and the power bench at tt (`signoff sim signoff/funcal.toml power --corner tt`) read 5.6103 uA for the controller and 1.0295 uA for the always-on logic against 5.5896 and 1.0288 uA with the kit's netlist, 20.578 uA in all against 20.556 uA, on the same frame code; the cause of that 0.4 percent was not isolated. `tests/test_shared_models.py` runs a flop, an inverter, a nand and the tie cell both ways at ff_hot with the tool's start-up settings and gets the same current to seven digits, which the first version did not (0.035 percent apart). The device bypass of ngspice (`bypass=1`) was tried on that first version: 842 s of transient, with 5.62332 uA for the controller, 0.6 percent off, so it was left out. The transient, about 15 minutes on an idle core, is what remains, and under CI's load it ran about 25; the power bench's time-out is 45 minutes, since the bench, not a hang, is what ran past 30.

## Where the transistor benches' time goes
In the clean-clone run of ac17923 the run folders' wall times were 61 minutes for the three dc runs (each holding two transistor runs at once), 51 for the 30 linearity runs, 42 for the three conv runs, 24 for the power bench, 12 for wake, 19 for the five planted faults of the macro and under 10 for each of the rest; the run took 245.2 core-minutes. The dc bench's calibration run at tt, rerun by hand with `rusage` from the run folder of the clean-clone run of 48cc184 (531 s of CPU), took 81,207 time points for 54.3 us at 2.84 Newton iterations each, 70 percent of the time in device evaluation: about 324 of each cycle's 540 points fall in the first 18 ns after the comparator's clock, and 27,802 steps are shorter than 10 ps. The fine-step grid puts a breakpoint every 40 ps for 2.8 ns there, and after each breakpoint ngspice restarts at a tenth of the gap to the next one (`dctran.c`), so each 40 ps slot takes about four steps where the grid meant one. A grid that limits the step without breakpoints, or a coarser one shown to leave the comparator's decisions unchanged at every corner, is where the dc, conv, wake and linearity benches could save time; neither was tried.
