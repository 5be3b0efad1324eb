# Funcal

Funcal is a 10-bit, 200 kS/s successive-approximation ADC hard macro for SKY130 sensor chips in automotive and industrial parts. It runs from 1.62 to 1.98 V over -40 to 125 C, is built to be duty-cycled, and calibrates its own split-capacitor DAC so that it holds 9 effective bits over that range. Production testers reach it through a test mode on pins.

The DAC is a 5+5 split array of 3 x 3 um MIM units whose bridge is made 9/8 C on purpose, so the LSB array always weighs too much. A 4-bit calibration capacitor Cc from the LSB-side node X to ground, in quarter-unit steps, trims it back to exactly one unit. The condition is Cc = 31 Cb - 32 C - Cp1, and the controller finds the code on chip: first a 6-bit offset trim of the comparator, then two interleaved searches over Cc with the test pattern in opposite polarity, so that the comparator's residual offset cancels. Both codes sit in always-on latches that drive the DAC and the comparator directly, so wake-up does not calibrate again and its first conversion already uses them. In power-down the controller's own supply is switched off: it runs on VDDC behind a 4 um hvt header with 38 pF of decoupling, while the analog core and a small always-on block (PD and TM synchronisers, power sequencer, code latches, CAL edge capture and the kit's isolation cells on every controller output) stay on VDD.

```
 VIN --1k--[sample TG]-- VS --+-- MSB bottoms (16 8 4 2 1 C, Cg) ----- P --+--[preamp + trim > StrongARM > SR]-- cmp
                              |                                           |           VCM --^
 VREF, VSS --[bottom-plate switches]-- LSB bottoms (16 8 4 2 1 C, Ct) -- X --Cb (9/8 C)--+
                                       Cc (8 4 2 1 x C/4) to VSS ------- X
 [bias, PD] -- VBP, VBN --> preamp tail and trim
 [controller on VDDC] <-- cmp ; --> [isolation, code latches, sequencer on VDD] --> smp, rstp, rstx, dm[4:0],
                                     dl[5:0], cc[3:0], trim[5:0], clk_cmp, pda ; [VDD --header--> VDDC]
```

## Results

The clean-clone `.ci/run` of commit 7967f9a (a refactor of `benches/shared_models.py` after ac17923 whose generated cell files are byte for byte the same), with an empty HOME, ended with SIGNOFF PASS on both configurations, the five planted faults of the macro and the layout fault of the DAC core caught, and 307 project tests passed; its lock check was not applicable, since the clone had no `../shared/lock` beside it. Every figure was the same as in the earlier runs of 8415b03 and 48cc184 but the supply current, 20.578 uA at tt against 20.556 uA, after the gate-level decks began to share each kit transistor geometry's model (the design note on the gate runs' models). It took 54 minutes 1 second on 8 cores and 271.1 core-minutes of CPU (user 268.0 plus sys 3.1 minutes of `time bash .ci/run`), past the budget of 150 core-minutes and 30 minutes on 8 cores, and a 2-core machine as slow would need about 136 minutes, past CI's refusal at 120; the power bench, whose time-out of 30 minutes had stopped CI's own run of 48cc184, took 26.8 minutes in it. The clean-clone run of ac17923 before it gave the same table of figures in 50 minutes 13 seconds and 245.2 core-minutes (power bench 24.3 minutes). The same benches took 122.6 core-minutes in the run of 8415b03 and 137.9 and 141.0 in two later runs on the earlier hosts, and 222.8 in the run of 48cc184 on a host that ran the track bench at tt in 45 s of CPU against about 27 s; `signoff/pending` holds the budget as unmet (ci:cpu_budget). Every binding row of the specification is met at every corner that it names, and the power-down stretch row is met. The datasheet (`doc/datasheet.md`) gives each row's figure from the run of 7967f9a, its source (transistors with the extracted DAC, or the model) and the plots. In short:

| Row | Limit | Worst corner |
|---|---|---|
| dc_error, six DC levels after calibration | 2 LSB | 0.54 LSB (tt) |
| cal_code, calibration code against the trim equation | 1 step | 0.67 step (ff_hot) |
| wake_up, first valid code after power-down release | 7 us | 5.35 us (ss_cold) |
| supply_current at 200 kS/s | 100 uA | 20.58 uA (tt) |
| inl_after_cal, ten mismatch samples a corner (model) | 1 LSB | 0.37 LSB (ff_hot) |
| sndr near Nyquist, with the sampling path's tracking error (model) | 56 dB | 60.32 dB (ff_hot), and the 58 dB stretch row met |
| sampling_sndr, the sampling path alone on the same sine (project row) | 68 dB | 71.42 dB (ss_cold) |
| model_agreement, model against transistors | 1 LSB | 1 LSB |
| pd_current at ff_hot (stretch) | 1 uA | 0.379 uA, met (0.353 uA of it in the always-on logic) |
| vddc_ramp, the controller's rail after the header closes (project row) | 0.3 us | 0.228 us (ss_cold) |
| vddc_droop, the controller's rail over a frame period (project row) | 50 mV | 36.2 mV (tt) |

Rows marked (model) come from the Python model refitted in that run, the others from transistors with the DAC extracted from its layout and the other leaf cells as schematics; the logic's gates come from the kit's cell netlists without junction areas or cell parasitics, so supply_current and pd_current understate the logic's share; in the gate-level decks each transistor geometry's model is evaluated once and shared (`benches/shared_models.py`), which draws each cell's leakage within 1e-5 of the kit's netlist, moved the supply current at tt by 0.4 percent, and cuts the expansion of the power bench's gate deck from about 80 s and 5.7 GB to about 10 s and 155 MB. The sampling gate and the VS switches are sized for tracking a sine near Nyquist from 1 kohm (2.5 um a unit capacitor in each VS switch), and the sndr bench applies the tracking error of a transistor run of the sampling path to every sample of its record. The calibration repeats each decision R = 11 times and takes 189 us. The planted faults are the bias start-up switch enabled by the inverted power-down (caught by wake_up), the preamplifier's tail drawn as one unit instead of ten (caught by sndr), the sampling gate's pmos driven by the nmos's phase (caught by sampling_sndr), a forced Cc code stored at the frame boundary instead of the guard cycle (caught by logic_bench), isolation released before the controller's reset (caught by logic_bench) and one LSB unit drawn on its neighbour bit's bus (caught by LVS of the DAC core). The supply current comes from two runs, the analog core with the logic's RTL and the controller's and always-on logic's gates with the comparator's decisions replayed; the whole gate-level macro (`make power-gates`, `doc/power.md`) was last recorded before the controller's supply was switched and was not rerun. The rows still open, with the figure seen and the reason, are listed in `signoff/pending`, which CI prints.

## Set-up and use

The machine needs ngspice 45 with d_cosim, Icarus Verilog 13, xschem, Yosys with read_slang, OpenSTA, OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`), Magic and Netgen, KLayout's Python module (in `$PYTHON_EXE`), the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off.

    python3 -m pip install pytest numpy matplotlib && make build
    make conv CORNER=ss TEMP=125 VIN=0.4

`make build` netlists the xschem cells, compiles the controller for d_cosim, synthesises the controller and the always-on logic to sky130_fd_sc_hd gates, times the two netlists joined at the top in OpenSTA at tt with no clock tree (every slack, crossings between the two included, must be at least 0, or the build stops), draws the DAC core in Magic, and runs each of the two through the kit's stock OpenROAD flow; nothing built is committed. Every transistor command below simulates the DAC extracted from that layout.

| Command | What it does |
|---|---|
| `make conv CORNER=ss TEMP=125 VIN=0.4` | one conversion on transistors, printing the code (`CORNER` is tt, ss or ff; `TEMP` overrides the corner's temperature) |
| `make cal CORNER=ff` | the calibration on transistors, printing the trim, the Cc code, the code that the trim equation predicts, and the residual step at P at that code and its neighbours |
| `make tm MODE=force CODE=13` | the six DC levels in a test mode (`MODE` is normal, force, readback or compare), then readback of the Cc code (DOUT[3:0]) and the trim (DOUT[9:4]) |
| `make layout` | the DAC core's GDS in `build/layout/` and its picture in `doc/plots/` |
| `make model` | prints the model's design case (Cc from the trim equation at Cp1 = 1 C, INL before and after calibration), then refits the model from its block simulations at tt, ss_cold and ff_hot and prints its six codes against the transistors' after calibration and at forced Cc codes 0 and 15, recorded in `doc/model.md` |
| `make linearity` | the model's calibration and code-density INL and DNL at ten fixed-seed mismatch samples at each corner, recorded in `doc/linearity.md` with its plot |
| `make sndr` | SNDR of a sine near Nyquist on the model with noise from .noise and the sampling path's tracking error from a transistor run at each corner, and the calibration code's spread against R, recorded in `doc/sndr.md` with the spectrum |
| `make power-gates` | the power bench's two runs beside the whole macro with its controller as gates (about 45 minutes), recorded in `doc/power.md` |
| `make flow` | the kit's stock OpenROAD flow on the controller in `build/flow/` and on the always-on logic in `build/flow_aon/` (sky130hd, repaired at the slow and fast corners with a 5 % derate); `make build` runs it |
| `make crossings` | each block's shortest bench at the crossings of process, supply and temperature, recorded in `doc/crossings.md` |
| `make cal-mismatch` | the transistor calibration at five fixed-seed mismatch samples at tt and ss_cold, recorded in `doc/cal_mismatch.md` |

An unknown `CORNER` or `MODE`, a `CODE` outside 0 to 15 or a value that is not a number stops with a one-line error before anything is built.

The project's own tests (measurement code, the sweeps' tables and the controller's Icarus benches) run with

    make test

and the whole sign-off with `make signoff`, which CI runs through `.ci/run` (`signoff/funcal.toml` and `signoff/funcal_dac.toml` side by side, then `make test`).

## Layout of the repository

| Folder | Content |
|---|---|
| `xschem/` | leaf cells: `funcal_sample`, `funcal_dac`, `funcal_comp`, `funcal_bias` |
| `spice/` | the level above: `funcal_analog` (cells, switch drivers, wire loads outside the DAC) and `funcal` (with the controller's gates) |
| `rtl/` | the controller `funcal_ctrl` and its d_cosim wrapper |
| `model/` | the Python model of the converter: the split DAC as a capacitor network, the comparator, the conversion and the calibration |
| `benches/` | ngspice decks, the command benches (`dc`, `power`, `linearity`, `sndr`, `logic`, `flow`, calibration range), the model's block simulations, the sweeps, the records and the measurement code |
| `layout/` | the Magic script of the DAC core and its picture |
| `flow/` | synthesis of the controller and the always-on logic to kit gates, their joined timing check, and the settings of the stock OpenROAD flow for each |
| `signoff/` | the sign-off configurations (the macro, and the DAC core as drawn), the locked limits and the pending list |
| `tests/` | tests of the measurement code and the controller, with `cases/`, `fixtures/` and `faults/` |
| `doc/` | the datasheet, the review findings, the design notes and the sweep records |
