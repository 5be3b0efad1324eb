# Funcal datasheet

Funcal is a 10-bit, 200 kS/s single-ended SAR ADC hard macro for SKY130. It converts 0 to VREF (1.2 V) from a source of up to 1 kohm, from a 1.62 to 1.98 V supply over -40 to 125 C, and trims its split-capacitor DAC and its comparator's offset on chip.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, ground; VDD feeds the analog core, the always-on logic and the power switch |
| VIN | analog in | 0 to VREF, driven through at most 1 kohm |
| VREF, VCM | analog in | 1.2 V and 0.6 V, each shown at every row through 50 ohm; VREF draws 0.27 uA on average at 200 kS/s with a mid-range input (code 603), and more at lower inputs, and up to 398 fC in bit 9's trial, which its source must restore within the 178 ns before the comparison |
| CLK | in | 2.8 MHz, 14 cycles a conversion |
| RST_N | in | asynchronous reset, active low; hold it low while VDD rises, since the bias's start-up acts only when power-down is released |
| PD | in | power-down, active high; switches the controller's supply off |
| CAL | in | a rising edge starts calibration |
| TM[1:0], TCODE[3:0] | in | test mode and forced calibration code |
| DOUT[9:0], VALID | out | result and its one-cycle strobe; DOUT holds the last result through power-down |
| BUSY, CALOK | out | calibration running; the codes come from a complete calibration since reset |

The reference current is the power bench's reference share at tt in the run named under Performance. The trial's charge comes from `signoff sim signoff/funcal.toml vref_charge --corner tt` on commit 90d3cc9: 398 fC at an input of 0 V, falling to 166 fC at 1.2 V. It includes restoring the charge that the VS switches leave on bit 9's plates as they open, which takes the plates about 0.19 V below VSS for a few ns.

## Conversion

A conversion takes 14 cycles of CLK. The input is sampled on the bottom plates of the MSB array and the gain unit while P is held at VCM, and the sampling instant is the falling edge of cycle 1, where P's reset opens. Bit 9 is tried in cycle 2 and bit 0 in cycle 11. The comparator evaluates while CLK is low and the controller takes each decision at the next rising edge. DOUT changes and VALID is high in cycle 12. P is reset at the falling edge of cycle 12, before the bottom plates return to VSS in cycle 13, so it is held near VCM while they fall. X floats while its plates return, which brings it back to about 0 V, and is reset at the falling edge of cycle 13. The code is the input in LSB of VREF / 1024, rounded down.

## Sampling

The input passes a transmission gate (nfet_01v8_lvt 20/0.15 um and pfet_01v8_lvt 48/0.35 um) to VS, and from VS a switch pair on each MSB plate and on the gain unit, 2.5 um of each device a unit capacitor, so every plate tracks with the same time constant. The source must be at most 1 kohm. The input sees the 31 units of the MSB array and the gain unit, about 0.67 pF at tt, connected at the start of every frame with their plates at VSS, and it is tracked for 1.5 cycles (536 ns) before P's reset opens. Bottom-plate sampling keeps the switches' own charge out of the sampled charge, which P's reset freezes before the switches open.

At ss and -40 C both devices of each switch conduct weakly between about 0.8 and 1.05 V, so the tracking lag changes with the input and the second harmonic dominates. The sampling path alone, tracking the SNDR record's sine (99.56 kHz, 0.586 V about VCM) from 1 kohm and read on the MSB bottoms as P's reset opens, gives the figures below (`track` bench, extracted DAC, in the run named under Performance). The model applies that run's error at each sample's phase, so the converter's SNDR includes it.

| Corner | Sampler SNDR | HD2 | HD3 | Converter SNDR | Converter without the sampler's error |
|---|---|---|---|---|---|
| tt | 74.87 dB | -76.7 dBc | -81.0 dBc | 60.60 dB | 60.60 dB |
| ss_cold | 71.42 dB | -73.2 dBc | -85.2 dBc | 60.82 dB | 60.99 dB |
| ff_hot | 75.99 dB | -76.3 dBc | -94.2 dBc | 60.32 dB | 60.29 dB |

The converter's two columns differ by the sampler's share and by the noise of two records with their own seeded noise, which is why the sampler's error appears to help at tt and ff_hot.

## Calibration

A rising edge of CAL in normal mode raises BUSY and starts the calibration, which runs in working registers. The comparator's 6-bit offset trim is found first, by a binary search with P reset and released exactly as in a conversion. Then two 4-bit searches over Cc run interleaved. Each compares the whole LSB array with the MSB unit of bit 5, one with the pattern rising and one with it falling, so the comparator's residual offset appears with opposite signs and cancels in the mean of the two codes. Each decision is the majority of R repeated comparisons. The edge lies within one step above that mean, so the mean rounded up is the nearest code or one below it, and four more sets of R comparisons, both polarities at that code and at the next, decide between the two: the result moves up by one code where more than 2 R of them find the LSB array heavy. The comparator's own noise resolves the half step, so without noise the result stays at the rounded-up mean. R is 11 in the product, the largest value that two runs of the model's 200 noisy calibrations at each corner asked for, so that at most one percent of calibrations land more than one step from the trim equation. A calibration holds BUSY for 48 R + 2 cycles (530 cycles, 189 us at R = 11).

When all three searches have found their edge, the controller stores the trim and the Cc code in the always-on latches, CALOK rises, and BUSY falls one cycle later, after the guard cycle. A search that never changes state keeps the old codes and clears CALOK. PD, RST_N or a change of TM aborts the calibration and keeps the old codes. Outside a calibration the analog core takes Cc and the trim from the latches, so every conversion, the first after wake-up included, runs at the stored codes. A CAL edge is caught in the always-on logic, so an edge during power-down is held and starts the calibration at the first frame boundary after wake-up, while a CAL level held across a wake-up starts nothing. An edge while BUSY is high or outside normal mode is dropped. RST_N sets the Cc code to 8 and the trim to 32, and clears CALOK.

## Power-down

The macro has two supply domains. The analog core, the switch drivers and the always-on logic (`funcal_aon`) are on VDD. The controller (`funcal_ctrl`) is on VDDC, an internal rail fed from VDD through a pfet_01v8_hvt header in `funcal_switch`, with a bleeder that holds VDDC at VSS while the header is open and a 38 pF MOS capacitor that carries the charge of the controller's clock edges. The always-on logic holds the PD and TM synchronisers, the power sequencer, the calibration code latches, the CAL edge capture and the kit's isolation cells on every controller output.

| Domain | Supply | Content |
|---|---|---|
| always on | VDD | sampling switch, DAC, comparator, bias, switch drivers, `funcal_aon` with 40 isolation cells, `funcal_switch` |
| switched | VDDC | `funcal_ctrl`: conversion, calibration search, test modes |

Each controller output is clamped to its power-down value while the controller is off: the comparator clock stopped, P and X reset, the plates at VSS, the sampling switch open, VALID, BUSY and the store strobe low. DOUT leaves through isolation latches, which hold the last result. The bias and the preamplifier follow the synchronised PD directly.

| Step | Entry, PD rises | Wake-up, PD falls |
|---|---|---|
| 1 | PD is synchronised on two falling edges | the header closes at once and VDDC ramps while PD is synchronised, the controller held in reset and isolated; the bias is released |
| 2 | the controller resets P, takes the plates to VSS with X floating, resets X and acknowledges | one cycle of ramp allowance |
| 3 | isolation is enabled, then both controller resets are asserted | the controller's rising-edge registers leave reset at a falling edge, its falling-edge registers and isolation at the next rising edge |
| 4 | the header opens, the bleeder discharges VDDC, and every always-on register but the PD synchroniser stops its clock | the first frame starts at once, with the stored codes and the synchronised test mode |

PD released before the controller has acknowledged returns to normal operation without opening the header, and PD raised again during the ramp puts the macro back to sleep. Power-on with PD high goes to sleep without releasing the controller. The first VALID comes 14.5 to 15 cycles after PD falls, depending on where PD falls within the clock period.

In power-down at ff_hot the macro draws 0.379 uA, with the rail settled (VDDC at 0.009 mV behind the open header at both ends of the window, the two halves of the window within 1 percent):

| Share at ff_hot, 125 C | Current |
|---|---|
| header, off | 0.39 nA |
| always-on logic with its 40 isolation cells and the PD synchroniser's clock | 353.2 nA |
| switch drivers | 20.9 nA |
| comparator | 3.8 nA |
| bias | 0.19 nA |
| sampling switch | 0.24 nA |
| DAC core | 0.26 nA |
| reference | under 0.01 nA |
| total | 0.379 uA |

The power-down bench starts from reset with PD high, so the always-on logic goes to sleep without releasing the controller, whose outputs sit at VDDC. The comparator's latch and output stages use hvt devices, so its leakage no longer depends on its last decision (3.70 and 3.84 nA with it high and low, `signoff sim signoff/funcal.toml pd_core --corner ff_hot` on commit af7d3d8, schematic comparator). When the header closes, VDDC reaches 90 percent of VDD within 0.228 us at ss_cold, drawing 44.7 pC from VDD with a peak of 0.27 mA; the sequence allows 3 clock periods (1.07 us) from PD's fall to the controller's first reset release. All figures of this section come from the run named under Performance, apart from the comparator's two latch states.

## Test modes

| TM[1:0] | Mode | Behaviour |
|---|---|---|
| 00 | normal | free-running conversions; CAL runs the calibration |
| 01 | forced code | after 01 is seen at two frame boundaries, the Cc code follows TCODE[3:0], changing only in the guard cycle, and CALOK is cleared |
| 10 | readback | DOUT[3:0] holds the Cc code and DOUT[9:4] the comparator trim; VALID pulses each frame |
| 11 | comparator only | each frame samples VIN, tries bit 9 alone and puts that decision on DOUT[0] |

TM and TCODE pass through two-flop synchronisers, so a skewed change of TM loads no code.

## Performance

Every figure below comes from one run: the `.ci/run` of commit 7967f9a on a clean clone with an empty HOME (2026-12-25), which ended with SIGNOFF PASS on both configurations; every figure is the same as in the clean-clone run of ac17923, and every figure but the supply current's as in the runs of 8415b03 and 48cc184. Transistor figures simulate the DAC extracted from its layout and the other leaf cells (sampling switch, comparator, bias, power switch) as schematics with junction areas. The controller's and the always-on logic's gates are simulated from the kit's cell netlists, which carry no junction areas or cell parasitics, so the supply and power-down currents leave out that part of the logic's current; in those runs each transistor geometry's model is evaluated once and shared, which moved the supply current by 0.4 percent against the kit's netlist as read (20.578 against 20.556 uA) and left the power-down current the same. Model figures come from the Python model, refitted in each run from block simulations at that corner and mismatch sample. Mismatch rows cover ten fixed-seed samples at each corner, and their column gives the worst sample.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Six DC levels after calibration, worst distance from their line (dc_error) | 2 LSB | 0.54 LSB | 0 LSB | 0.48 LSB | transistors |
| Calibration code against the trim equation (cal_code), noiseless | 1 step | 0.48 (7 for 7.48) | 0.25 (7 for 7.25) | 0.67 (7 for 7.67) | transistors, prediction from the model |
| Code whose residual at P lies nearest zero | none | 7 | 7 | 8 | transistor block simulation |
| Calibration completes (cal_complete) | 1 | 1 | 1 | 1 | transistors |
| Model against transistors, six levels after calibration and at Cc 0 and 15 (model_agreement) | 1 LSB | 1 LSB | 1 LSB | 1 LSB | model and transistors |
| Offset after calibration, not trimmed | none | -0.44 LSB | 0 LSB | 0.21 LSB | transistors |
| Gain error at full scale after calibration, not trimmed | none | -0.13 LSB | 0 LSB | -0.76 LSB | transistors |
| INL after calibration, mismatch run (inl_after_cal) | 1 LSB | 0.37 LSB | 0.33 LSB | 0.37 LSB | model |
| INL before calibration (Cc 8, trim 32), mismatch run | none | 0.35 LSB | 0.40 LSB | 0.30 LSB | model |
| INL without Cc (Cc 0, calibrated trim), mismatch run | none | 1.54 LSB | 1.54 LSB | 1.43 LSB | model |
| INL sigma from the unit spread (unit_mismatch) | 0.2 LSB | 0.150 LSB | 0.146 LSB | 0.155 LSB | model, kit MIM mismatch |
| SNDR near Nyquist (sndr, sndr_stretch) | 56 dB (58 stretch) | 60.60 dB | 60.82 dB | 60.32 dB | model, noise from .noise, tracking from the sampling path's transistors |
| Sampling path alone, the same sine from 1 kohm (sampling_sndr) | 68 dB | 74.87 dB | 71.42 dB | 75.99 dB | transistors, extracted DAC |
| Calibration code more than one step from the trim equation, share of samples | 0 | 0 | 0 | 0 | model |
| Spread of the code's distance from the trim equation | 0.4 step | 0.17 step | 0.14 step | 0.23 step | model |
| Every search found its edge, share of samples | 1 | 1 | 1 | 1 | model |
| Conversion error at codes 341 and 682, forced code 8 (convert_tt, convert) | 2 LSB | 1 LSB | 0 LSB | 1 LSB | transistors |
| Lowest voltage of X over the frames and power-downs (x_floor) | at least -0.2 V | -0.091 V | -0.107 V | -0.072 V | transistors |
| First valid code after power-down release (wake_up) | 7 us | | 5.35 us | | transistors, isolation cells as kit transistors |
| VDDC from 0 to 90 percent after the header closes (vddc_ramp, project row) | 0.3 us | | 0.228 us | | transistors, controller's gates as load |
| VDDC droop over a frame period (vddc_droop, project row) | 50 mV | 36.2 mV | | | transistors, switch carrying the gate run's current |
| Bias start-up, 2 percent (bias_startup) | 1.5 us | 0.26 us | 0.33 us | 0.21 us | transistors |
| Sampling error at the sampling instant (sampling_settle) | 0.5 LSB | 0.00005 LSB | 0.0003 LSB | 0.0012 LSB | transistors |
| Inputs 50 mV beyond either end (outside_range) | 0 codes | | 0 | 0 | transistors |
| Conversion after an input beyond the range (after_outside_range) | 2 LSB | | 0 LSB | 1 LSB | transistors |
| Codes 13 and 2 kept through power-down (code_memory) | 0 misread | 0 | 0 | 0 | transistors |
| Supply current with reference charge, 200 kS/s (supply_current) | 100 uA | 20.58 uA | | | transistors, controller and always-on logic as synthesised gates in a run of their own |
| Power-down current (pd_current, stretch) | 1 uA | | | 0.379 uA, met | transistors, always-on logic as synthesised gates, controller switched off |
| Controller bench failures and unknown outputs after reset (logic_bench, logic_reset) | 0 | 0 and 0 | | | RTL in Icarus |
| Routed controller and always-on logic, timed joined: violations, worst setup and hold slack (flow_drc, flow_setup, flow_hold) | 0, 0 ns, 0 ns | 0, 68.2 ns, 0.11 ns | | | stock OpenROAD flow, slow and fast corners, 5 % derate |

The supply current at tt divides into 13.67 uA in the analog core (preamplifier, bias, latch and switch drivers), 0.27 uA of reference charge, 5.61 uA in the controller's gates and 1.03 uA in the always-on logic with its isolation cells. The power bench measures it in two runs over the same frame period: the analog core and the reference with the logic's RTL, and the controller's and the always-on logic's gates, loaded by the gates that they drive, with the comparator's transitions of the first run replayed through its own output buffer. The header carries the controller's current, 5.60 uA averaged over the window when the switch alone is loaded by the gate run's current, and VDDC dips by at most 36.2 mV in that run, at the clock edges, each of which draws about 1 pC from the decoupling. The whole macro simulated with its gates in one run (`make power-gates`, `doc/power.md`) was last recorded with the controller's earlier netlist (R = 21, 20.24 uA, 0.15 percent from the two runs' sum then) and was not rerun with the switched domain.

![Supply current at tt](plots/supply_split.png)

The power benches simulate the synthesised netlist, which has no clock tree, because the routed one did not fit CI's time. In the routed controller at tt (`make flow-power`, OpenROAD's report_power with its default activity, which is far above a real frame's) the clock tree is 19 percent of the gates' power (28 clkbuf_4 cells), the clock gates 1 percent, the port buffers 6 percent and the repair buffers 7 percent, and the flow inserted no hold buffers.

The calibration codes of the transistor benches are 7 at every corner, with the comparator trim at 30 (tt and ff_hot) and 31 (ss_cold). A transient has no noise, so the rounding step, which relies on the comparator's noise to decide the half step, keeps the lower code, and these codes are those of a noiseless calibration. Their margin against the row's one step is 0.52, 0.75 and 0.33 step at tt, ss_cold and ff_hot. At ff_hot the residual at P, from the same run's DAC block simulation, is +0.192 mV at code 7 and -0.092 mV at code 8, so code 8 is the nearer one, which the noisy calibration of the model reaches: over the mismatch run its distance from the trim equation has a spread of 0.17, 0.14 and 0.23 step and never exceeds one step. The comparator's trim step is 0.481 mV at tt, 0.394 mV at ss_cold and 0.585 mV at ff_hot, for a range of +/-15.2, +/-12.4 and +/-18.4 mV (`signoff sim signoff/funcal.toml comp_trim --corner tt,ss_cold,ff_hot`). The model's records are in `doc/linearity.md` (every sample, with the INL and DNL of the worst one), `doc/sndr.md` (SNDR, the noise estimates and the calibration code against R) `doc/model.md` (the six codes of the model against the transistors) and `doc/power.md` (the supply current's two runs against the whole gate-level macro), each naming its run, and the records of earlier sweeps in `doc/cal_mismatch.md` and `doc/crossings.md`.

![INL and DNL before and after calibration](plots/linearity.png)

![Spectrum near Nyquist](plots/spectrum.png)

## Model

The long records (INL over the mismatch run, SNDR with noise, the calibration code against R) come from the Python model in `model/funcal.py`. It solves the split DAC as two floating nodes, P and X, with every bottom plate's capacitance to each, and runs the conversion and the calibration exactly as the controller does. No parameter is typed in. Each run of a model bench simulates the blocks at its own corner and mismatch sample first (`benches/blocks.py`):

| Parameter | Block simulation |
|---|---|
| unit, bridge, each bit's capacitance | every MIM of the extracted DAC as the run's sample draws it, plus the extraction's wiring between its nets |
| Cp1 and what each Cc code adds at X | a transient of the DAC core with its drivers, the LSB array stepped at each of the 16 Cc codes, P and X floating |
| Cp2 and P's own step as its reset opens | bit 9 stepped with X held at VSS, on the DAC core with its drivers and the comparator and bias at P |
| comparator threshold and trim step | the trim bench's bisection at trim codes 32, 0 and 63, less P's own step as its reset opens |
| comparator noise | .noise of the preamplifier's output over all frequencies, referred to P by its low-frequency gain |
| sampled noise | .noise of P's charge at the instant that its reset opens, formed from the node voltages by a noiseless behavioural source, referred to the input |
| reset noise in calibration | .noise of P's charge with its reset closed and the bottom plates driven, integrated to 100 times the reset network's corner |
| tracking error of the sampling path | a transient of the sampling gate and the DAC core with their drivers tracking the record's sine through 1 kohm at the run's corner (the `track` bench), read on the MSB bottoms as P's reset opens, as a Fourier series in the sine's phase |

ngspice's transient is noiseless and it has no periodic noise analysis, so every noise figure is an estimate from .noise of a static operating point. The latch's own noise is left out of the comparator's. The unit's mismatch is that of the kit's combined models that the sign-off draws, sigma(dC/C) = 0.47 % / sqrt(W L) from CBCM data. The kit's older all-in-one library gives 2.8 % / sqrt(W L) for the same device, six times more, and none of the figures here uses it.

The design case, with equal units, the bridge of 9/8 C, a step of C/4 and Cp1 = 1 C, gives Cc = 31 Cb - 32 C - Cp1 = 1.875 C, Cc code 7.5, whatever Cp2 is, and an INL of 1.64 LSB without Cc, 0.12 LSB at the reset code 8 and 0.06 LSB after calibration (`python3 model/funcal.py`, the first part of `make model`).

## DAC core

![DAC core layout](plots/funcal_dac_layout.png)

The core is 115.4 x 47.8 um. The MSB and LSB arrays are 4 x 8 units each, placed point-symmetric with Cg and Ct as their centre units, inside one ring of dummy units whose plates are tied to VSS, with the bridge in the column between them. The Cc quarter units sit to the right, and the 41 bottom-plate, sampling, Cc and reset switches in one row below, the VS switches of the MSB plates in 2.5 um fingers, one pair a unit capacitor. P and X run on metal4 over their own arrays, and P crosses the switch row over a VSS plate between metal4 guards. Its extraction (Magic, capacitance only, as the sign-off extracts it) puts 48.8 fF of wiring on P and 57.9 fF on X, from the extracted netlist of the run named under Performance. The core alone passes its own sign-off (`signoff run signoff/funcal_dac.toml`: DRC, LVS, extraction and the calibration-range row). Its range bench steps the LSB array at all sixteen Cc codes on the core alone with its drivers, through the same block simulation and network solution as the model, and puts the trim equation's code at 7.48, 7.24 and 7.67 at tt, ss_cold and ff_hot, at least 7.24 steps inside the range, equal to the model's prediction in the macro at each corner (both from the run named under Performance). A line through codes 0 and 15 alone had put it at 8.20 at ff_hot, because the Cc units that are off float and the code is not linear in capacitance.

## Schematics

The leaf cells as drawn, exported by `doc/schematic_plot.py` (`make schematic-plots`).

![Sampling switch](plots/funcal_sample_schematic.png)

![DAC core](plots/funcal_dac_schematic.png)

![Comparator](plots/funcal_comp_schematic.png)

![Bias](plots/funcal_bias_schematic.png)

## Plots

![Six DC levels after calibration](plots/dc_levels.png)

The six DC levels after the calibration on transistors, as codes less the ideal code.

![Wake-up](plots/wake_ss_cold.png)

Codes at each VALID around a 20 us power-down at ss_cold, with PD released just after a rising CLK edge. The first code after the release comes 5.35 us later and equals the code before power-down.

These two plots and the supply split are drawn by `doc/plots.py` from the waveforms and logs of the run named under Performance, the INL and spectrum plots by `benches/record.py` from the model's record runs (which give the same figures as that run, with the same seeds), the schematics by `doc/schematic_plot.py` and the layout's picture by `layout/plot.py` in `make layout`.
