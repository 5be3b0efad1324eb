Design review findings
======================

The plan was reviewed before design work against the specification, by reading and arithmetic on the kit's model files. A second reading of the plan added case S1, a review of the first cut, read as netlists and as waveforms of its benches, added cases F1 to F4, a review of the model, the drawn DAC core and CI's run time added cases F5 to F8, a review of the converter after the CI time work, which also measured a sine through the sampling path, added cases H1 to H4, and a review of the plan for the controller's switched supply, by reading and arithmetic against the kit's Liberty, added cases P1 to P4 and the minor cases P5 to P10. Each finding is kept here with the fix that the design carries and the test or run that covers it. Where the covering part is not built yet, the finding's case stands in ``signoff/pending`` too.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The input pair's random offset (about 3.4 mV sigma) is several times the calibration window of about 1.2 mV, so both Cc searches pin at their ends and the result is 8 whatever Cp1 is.
     - Serious
     - A 6-bit offset trim in the preamplifier, found by a binary search with P reset and released, before the Cc searches.
     - The ``dc`` bench runs the whole calibration on transistors at every corner (no mismatch). The transistor calibration at five fixed-seed mismatch samples at tt and at ss_cold (``make cal-mismatch``) is recorded, with the offsets that the trim codes imply; the model's mismatch run is not built yet.
   * - R2
     - PD during a search freezes a trial code into the latches; CAL in power-down runs on a stopped comparator and writes an end code over a good one.
     - Serious
     - Searches run in working registers and the latches are written once at a complete end. PD, RST_N or a TM change aborts and keeps the old codes. CAL in power-down is held until after the wake count.
     - Controller tests in Icarus (``tests/test_ctrl.py``): PD during a search, CAL during power-down, RST_N during a search.
   * - R3
     - A macro that never wakes gives the same code every frame and passes a bench that compares the first and fourth codes.
     - Serious
     - The first valid code is the first VALID within 2 LSB of the code converted before PD, with PD released just after a rising CLK edge.
     - The ``wake`` bench, and the planted fault ``bias_off_after_pd``, which the ``wake_up`` row must catch.
   * - R4
     - At ss and -40 C the standard-Vt transmission gate is nearly off between about 0.7 and 1.05 V, and a bench that only steps to 1.2 V passes.
     - Serious
     - lvt devices in the sampling gate and in the VS switches.
     - The ``sample`` bench steps from 0 V to 0.6, 0.8, 1.0 and 1.2 V at every corner, and ``make crossings`` runs it at the six crossings of process, supply and temperature.
   * - R5
     - R = 4 repeats gives a code sigma of 0.56 step, and R = 15 on transistors would take over 10 minutes a corner.
     - Serious
     - R is a parameter, 15 by default. The transistor benches build the controller with R = 1, because a transient has no noise.
     - Controller tests at R = 1 and R = 15. The model's code sigma against R is not built yet.
   * - R6
     - P is driven to about -0.5 V in the guard cycle when the plates return to VSS with P floating.
     - Minor
     - rstp and rstx rise at the falling edge of cycle 12, before the plates move. Power-down entry resets P and X before the plates go to VSS.
     - The controller tests check the order; the ``conv`` bench runs it on transistors.
   * - R7
     - X reaches about 1.16 V at code 0 with small Cp1, not the 1.05 V that the plan stated.
     - Minor
     - The range of X is stated as 0 to 1.2 V.
     - Documentation only.
   * - R8
     - RST_N silently sets the Cc code to 8.
     - Minor
     - RST_N clears CALOK.
     - Controller tests.
   * - R9
     - A skewed TM change from 00 to 11 passes through 01 and copies TCODE into the latches; a TCODE change mid-frame moves Cc while X holds charge.
     - Minor
     - TM and TCODE are synchronised, a forced code is taken only after 01 is seen at two frame boundaries, and Cc changes only in the guard cycle.
     - Controller tests with a skewed 00 to 11 change.
   * - R10
     - The power-down budget left out clock power and used the 100 C Liberty.
     - Minor
     - Every register but the PD synchroniser is clock-gated in power-down; the budget is made at 125 C.
     - The ``pd`` bench at ff_hot, with the controller as kit gates. The row is a stretch row and is expected to miss while the controller stays powered.
   * - R11
     - The noise budget left out the attenuation at P and the low-capacitance corner.
     - Minor
     - The comparator's budget is 200 uV rms at P, and the total is made at ff_hot.
     - The ``sndr`` model bench at every corner, with the comparator's and the sampling network's noise from .noise of their blocks.
   * - R12
     - The reset switch's injection (about 0.5 mV) uses up the calibration window even without mismatch.
     - Minor
     - The trim search releases P exactly as a conversion does, so the trim absorbs the injection, and the A/B pairs cancel what remains.
     - The ``dc`` bench's calibration on transistors.
   * - S1
     - A calibration that fails on transistors (no edge found) keeps code 8, which can lie within one step of a prediction of 7.5, so ``cal_code`` and ``dc_error`` pass on a calibration that never completed.
     - Serious
     - The ``dc`` bench prints ``cal_done``, which is 1 only when BUSY falls with CALOK high, and the project's own row ``cal_complete`` requires it at every corner.
     - The ``cal_complete`` row of ``signoff/funcal.toml``.
   * - F1
     - In the power bench's transistor transient the synthesised controller did not run its frame: rstp fell at 1.43 us, rose at 2.15 us and fell again at 3.93 us, and the frame converted 676 for an input at code 603, so the supply current had no figure. Hold from the ungated clock's registers into the gated ones was met by 0.12 ns before a clock tree, the reset net was one flop into 132 pins with a 4 ns slew released on the active edge, and the clock gate was an AND gate.
     - Serious
     - The ungated and the gated registers meet only across opposite clock edges, each reset is released on the edge that its registers do not use through a strong buffer, and the clock gates are the kit's integrated clock-gating cells. The power bench keeps only the vectors that it measures and prints the analog, reference and controller shares apart.
     - OpenSTA on the synthesised netlist at tt in ``make build`` (setup, hold, recovery and removal slack at least 0, with no clock tree), and the ``supply_current`` row at tt, whose post step fails the run unless its frame converts within 2 LSB of the input.
   * - F2
     - At the start of the guard cycle the LSB plates returned to VSS while the minimum reset switch held X, so X reached -0.5 V for about 20 ns at ss_cold and -0.3 V at ff_hot and the switch's drain junction conducted into the substrate every frame.
     - Minor
     - X floats while the LSB and Cc plates return, so charge conservation brings it back to about 0 V, and its reset closes half a cycle later. The same order holds in the calibration's comparisons and at power-down entry.
     - The ``conv`` bench prints the lowest voltage of X over its frames, held at every corner by the project's own row ``x_floor``, and controller tests of the order in conversion, calibration and power-down entry.
   * - F3
     - Each polarity's Cc search keeps the highest code on one side of its edge, so without noise the result is the floor of the prediction (8 for 8.55, 9 for 9.08), which can spend the one step that the ``cal_code`` row allows before noise and mismatch.
     - Serious
     - The calibration ends with a rounding step: four sets of R comparisons at the rounded-up mean of the two codes and at the next code, in both polarities, move the result up by one where the heavy outcomes are more than 2 R. The model runs the same calibration.
     - The ``linearity`` bench prints each sample's distance from the trim equation, held over the mismatch run by the project's rows ``cal_code_far`` (share over one step) and ``cal_code_spread``, and controller tests of the rounding.
   * - F4
     - The leaf schematics were grids of devices joined only by labels, so none could be read as a circuit.
     - Style
     - Every leaf cell is redrawn with wires in its topology, with the netlists unchanged device for device, and each schematic is shown in the datasheet.
     - Reading the schematics in xschem. The netlists of the two cells were compared before and after, device for device.
   * - F5
     - ``make cal CORNER=ff`` lands on code 7 with the trim at 30, while the residual at P is +0.154 mV at code 7 and -0.097 mV at code 8, so the residual changes sign at about 7.61 and code 8 is nearer. The rounding step needs the comparator's noise, and a transient has none, so every transistor calibration keeps the lower code whenever the residual offset is small.
     - Minor
     - No change to the calibration, which rounds correctly with noise. The ``dc`` bench prints ``cal_code_nearest``, the code among the calibration code and its neighbours whose residual at P, from the same run's DAC block simulation, lies nearest zero, beside the calibration code, and the datasheet gives the transistor ``cal_code`` as a noiseless calibration with its margin at each corner and the model's noisy spread beside it.
     - The ``dc`` bench at every corner, and the ``linearity`` bench's rows ``cal_code_far`` and ``cal_code_spread`` for the noisy calibration.
   * - F6
     - The DAC core's own range bench fitted a line through Cc codes 0 and 15 and put the trim code at 8.20 at ff_hot, where the transistors' residual changes sign at about 7.61 and the model puts it at 7.68, because the unselected Cc units float and the code is not linear in capacitance.
     - Minor
     - The range bench runs the model's DAC block simulation, the whole LSB array stepped at all sixteen codes, on the core alone with its drivers, and takes the code from the same network solution as the model.
     - The ``dac`` bench of ``signoff/funcal_dac.toml`` (row ``cal_range``) at every corner, whose prediction now equals the model's at each corner.
   * - F7
     - INL before calibration was given at the reset code 8, which lies within 0.7 step of the trim code at every corner, so it read 0.38 to 0.41 LSB against 0.38 to 0.42 after, and hid what the calibration buys.
     - Minor
     - The datasheet and the linearity record give INL with Cc at code 0 (no calibration capacitor) beside INL before and after calibration, and say that the reset code sits near the trim because the drawn Cp1 is close to the design case.
     - ``make linearity`` (``doc/linearity.md``) and the ``linearity`` bench, which prints ``inl_cc0_lsb`` for every sample.
   * - F8
     - CI took 251.6 core-minutes of CPU and 44.8 minutes on 8 cores, so a 2-core machine needs about 126 minutes, past the 120 after which CI refuses a landing.
     - Serious
     - The supply current comes from two shorter runs (the analog core with the RTL controller, and the controller's gates with the comparator's decisions replayed), the power-down bench starts in power-down, the range and code-memory checks share the conversion bench's run, the calibration bench's forced codes share one run, fine time steps follow the comparator's own clock, and the idle parts of the model's block simulations are cut. The per-bench times are recorded in the design notes.
     - The CPU and wall time of the clean-clone ``.ci/run``, recorded in the README.
   * - H1
     - A 96.9 kHz sine of 0.59 V about 0.6 V through 1 kohm, sampled at 200 kS/s on the landed sampling path, reached only 50.9 dB at ss_cold (HD2 -53.8 dBc), because the tracking time constant rose from 1.7 ns near 0 V to 14 ns near 0.9 V, where both lvt devices of the sampling gate (N 1.5/0.15 um, P 3/0.35 um) and of the VS switches were barely on. The step bench settles within 535 ns whatever the time constant is, and the model took each sample as an instant value, so the ``sndr`` row read 60.18 dB.
     - Serious
     - The sampling gate grew to N 20/0.15 um and P 48/0.35 um and the VS switches to 2.5 um a unit for both devices, each scaled with its plate, with drive 4 on smp and smpb. Wider devices add channel charge that the 1 kohm source must carry, so the sizes sit near the best linearity found. The DAC core's switch row is redrawn with the new switches in 2.5 um fingers. The ``sndr`` bench runs the sampling path at the record's frequency and amplitude at its corner and applies its error, against the sine's phase, to every sample of the record.
     - The project's row ``sampling_sndr`` on the ``track`` bench at every corner (at least 68 dB), with the planted fault ``sample_pmos_on_smp``, and the ``sndr`` and ``sndr_stretch`` rows with the sampler's error in the model.
   * - H2
     - The locked rows of blocks not yet drawn (comp_trim_margin, sampling_settle on the extracted switch, bias_startup on the extracted bias, convert_core on the drawn core) sat in limits files that no configuration includes, so no printed list named them as unmet.
     - Minor
     - Each stands in ``signoff/pending``, with its reason, until its configuration runs it.
     - ``signoff/pending``, which CI prints.
   * - H3
     - The datasheet said that the input is sampled on the top plate of the MSB array, where it is sampled on the MSB array's bottom plates while P is held at VCM, and it gave VREF and VCM only as voltages, so an integrator could not size the reference buffer.
     - Minor
     - The datasheet's conversion section is corrected, and its port table gives the average reference current at 200 kS/s, the charge that bit 9's trial draws from VREF and the 50 ohm source at which every row was shown.
     - Reading the datasheet; the figures name their runs.
   * - H4
     - The reset noise at P that the model's calibration adds (198 uV at tt) was .noise integrated from 1 Hz to 1 THz, where a floor of 0.1 to 0.7 nV/rtHz above 1 GHz added about 215 uV that no real node follows, so the estimate was about 2.6 times too high and R = 21, chosen from it, made the calibration longer than it needs.
     - Minor
     - The reset noise is taken from P's charge, formed by a noiseless behavioural source as the sampled noise is, which cancels the drivers' floor, and integrated only to 100 times the reset network's corner, where the density must have fallen to a fiftieth of its plateau. It reads 68.1, 55.6 and 84.4 uV at tt, ss_cold and ff_hot, and the same spectrum cut at 10 GHz, 100 GHz and 1 THz gives 68.114 uV each time. With it R = 11 keeps the calibrations within one step in 99 percent of runs at every corner, so the controller's R went from 21 to 11 and a calibration from 360 to 189 us.
     - ``tests/test_noise.py`` (a one-pole spectrum gives kT/C, a floor beyond the bound changes nothing, a spectrum that has not fallen or is garbled fails), the ``sndr`` bench's table of the code's spread against R, and the ``linearity`` bench's rows ``cal_code_far`` and ``cal_code_spread`` at R = 11.
   * - P1
     - The controller's reset state drove Cc 8 and trim 32 and reloaded the stored codes only in cycle 12, after the result, so the first conversion after every wake-up ran uncalibrated: about 7 LSB off with a 3-sigma input-pair offset, which the wake bench's 2 LSB window around the code before power-down would have passed at the nominal offset.
     - Serious
     - The calibration code latches sit in ``funcal_aon`` and drive Cc and the trim at the analog directly. The controller's working codes pass only while BUSY is high, and BUSY stays high through the guard cycle in which the new codes are stored, so the analog never sees a code other than the stored one outside a calibration.
     - ``tb_power_domain`` in the logic bench: an offset of -11 mV that calibrates to a trim of 54, three wake-ups whose first codes must lie within 1 LSB of the level, and a check at every clock edge that Cc and the trim at the analog equal the stored codes outside a calibration.
   * - P2
     - Synchroniser, ramp count, the controller's own reset synchroniser, its wake count and 12 cycles to VALID made 19.5 to 20 cycles, 7.0 to 7.1 us at ss_cold, at the 7 us limit.
     - Serious
     - The header closes as soon as PD falls, so VDDC ramps while PD is synchronised. ``funcal_aon`` releases the controller's two resets itself, the rising-edge registers' at a falling edge and the falling-edge registers' with isolation at the next rising edge, and the controller's wake count is gone. The first VALID comes 14.5 to 15 cycles after PD falls.
     - The ``wake_up`` row at ss_cold, the ``first_valid_after_release`` case of ``tb_power_down`` (14.5 to 15 periods at three alignments), and the ``vddc_ramp`` row, which proves the ramp within 0.3 us at ss_cold against the sequence's allowance of 3 periods.
   * - P3
     - The plan's power-down budget came to 1.04 to 1.12 uA before clock power: drivers and analog at 0.40 uA where 0.70 uA was measured, about 0.3 uA for ``funcal_aon`` and its isolation, and a header sized for the clock edges' charge that would leak 0.1 to 0.35 uA.
     - Serious
     - The analog share's leakage was found device by device in the power-down bench of the analog core (``pd_core``): minimum-length standard-threshold PMOS devices in the comparator's latch and output stages leaked 356 or 677 nA at ff_hot, and became hvt devices widened to their old on-current, so the analog core now leaks about 25 nA in either latch state. A 38 pF MOS capacitor on VDDC carries the clock edges' charge, so the header is a 4 um hvt device, and every register of ``funcal_aon`` but the PD synchroniser is clock-gated in sleep. The isolation cells are the kit's of least leakage with their input at VSS.
     - The ``pd_current`` row at ff_hot with each share printed apart (header, always-on logic with its isolation, drivers, comparator, bias, sampling switch, DAC, reference).
   * - P4
     - The gate-level power bench alone took about 40 minutes at tt, and the plan made power and pd longer and added a ramp deck with the controller's gates, about 95 core-minutes before any other bench.
     - Serious
     - The power-down bench starts in the settled sleep state with the switched-off controller represented by its outputs at VDDC, so it runs the always-on gates and the analog core alone. The supply current keeps its two runs, the gate run now holding the controller behind the header and ``funcal_aon``; the whole gate-level macro stays the ``make power-gates`` record.
     - The clean-clone ``.ci/run``'s wall and CPU time, recorded in the README.
   * - P5
     - DOUT held its result through power-down, so a plain low clamp would have changed the port.
     - Minor
     - DOUT leaves through the kit's isolation latches (lpflow_inputisolatch), which hold the last result while the controller is off and follow it in reset.
     - ``first_conversion_after_wake`` and ``power_down_20us_into_search`` in ``tb_power_down``; the reset test, which fails on any unknown output.
   * - P6
     - The MSB drivers' gating input is smp, which does not isolate dm, so dm would pass the off controller's levels to the plates.
     - Minor
     - dm[4:0] has its own low clamps, like every other controller output.
     - ``tests/test_isolation.py``, which checks that the 40 isolation cells of the transistor benches are those of the always-on netlist, and the power-down state check of ``tb_power_down``.
   * - P7
     - The controller's reset cleared its TM synchroniser and frame mode, so the first frame after wake-up would ignore the test mode.
     - Minor
     - TM is synchronised in ``funcal_aon``, and the controller takes its frame mode from it at its first clock edge after reset.
     - ``tm_change_while_asleep`` in ``tb_power_domain`` (readback selected during sleep, read back by the first frame), and the code-memory check of the ``conv`` bench, which sets readback with power-down.
   * - P8
     - A CAL pin held high across a wake-up looked like a new edge after the controller's reset and would start a 189 us calibration each time.
     - Minor
     - The CAL edge is caught only in ``funcal_aon``, by a flop clocked by the pin itself, so it is kept through sleep and a level is never an edge. The request is dropped while BUSY is high or outside normal mode.
     - ``cal_held_high_across_wake`` in ``tb_power_domain``, and ``cal_during_power_down`` in ``tb_power_down``.
   * - P9
     - The two modules were timed apart, so the crossings between them (request, acknowledge, store strobe, codes, synchronised PD and TM, resets) were unchecked, the situation of F1.
     - Minor
     - Both netlists are timed in one OpenSTA run at the slow and fast corners, and every crossing is launched and captured on opposite clock edges.
     - The ``flow_setup`` and ``flow_hold`` rows, and ``make sta`` in the build.
   * - P10
     - The bias was clamped off until isolation released it, and a bleeder on another net than the header's gate would fight the header during the ramp (the kit's lpflow_bleeder_1 draws about 92 uA at ff).
     - Minor
     - The bias and preamplifier follow the synchronised PD directly, outside isolation. The header and the bleeder are driven from one net, ``sleep``.
     - The ``wake_up`` row and the planted fault ``bias_off_after_pd``; the ``vddc_ramp`` row's inrush figures.
   * - D1
     - The documents gave the logic's currents from gates without junction areas as whole, VREF's current at one unnamed input, and no RST_N condition for power-up.
     - Minor
     - The datasheet and README state each.
     - Reading both documents.
