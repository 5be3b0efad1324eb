# Funcal

Funcal is a 10-bit, 200 kS/s successive-approximation ADC hard macro for SKY130 sensor chips in automotive and industrial parts. It runs from 1.62 to 1.98 V over -40 to 125 C, is built to be duty-cycled, and calibrates its own split-capacitor DAC so that it holds 9 effective bits over that range. Production testers reach it through a test mode on pins.

The DAC is a 5+5 split array of 3 x 3 um MIM units whose bridge is made 9/8 C on purpose, so the LSB array always weighs too much. A 4-bit calibration capacitor Cc from the LSB-side node X to ground, in quarter-unit steps, trims it back to exactly one unit. The condition is Cc = 31 Cb - 32 C - Cp1, and the controller finds the code on chip: first a 6-bit offset trim of the comparator, then two interleaved searches over Cc with the test pattern in opposite polarity, so that the comparator's residual offset cancels. Both codes sit in latches that stay powered in power-down, so wake-up does not calibrate again.

```
 VIN --1k--[sample TG]-- VS --+-- MSB bottoms (16 8 4 2 1 C, Cg) ----- P --+--[preamp + trim > StrongARM > SR]-- cmp
                              |                                           |           VCM --^
 VREF, VSS --[bottom-plate switches]-- LSB bottoms (16 8 4 2 1 C, Ct) -- X --Cb (9/8 C)--+
                                       Cc (8 4 2 1 x C/4) to VSS ------- X
 [bias, PD] -- VBP, VBN --> preamp tail and trim
 [controller] <-- cmp ; --> smp, rstp, rstx, dm[4:0], dl[5:0], cc[3:0], trim[5:0], clk_cmp, pda
```

## Results

Every figure below comes from the schematic: the four leaf cells as transistors with junction areas, the level above with its estimated wire loads, and the controller's RTL acting through d_cosim. The DAC is not drawn yet, so no figure comes from an extracted layout, and the model is not built yet.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| convert_tt, convert | conversion error at codes 341 and 682, forced code 8 | 2 LSB | 0 | 0 | 1 |
| dc_error | six DC levels after calibration, worst distance from their line | 2 LSB | 0.75 | 0 | 0 |
| cal_code | calibration code against the trim equation (code found, predicted) | 1 step | 0.55 (8, 8.55) | 0.02 (8, 8.02) | 0.08 (9, 9.08) |
| cal_complete | BUSY falls with CALOK high after calibration | 1 | 1 | 1 | 1 |
| offset | offset after calibration, reported | none | -0.53 LSB | 0 | 0 |
| gain_error | gain error at full scale after calibration, reported | none | -0.28 LSB | 0 | 0 |
| wake_up | first valid code after power-down release | 7 us | | 5.71 us | |
| bias_startup | bias tail current within 2 percent after PD release | 1.5 us | 0.26 us | 0.33 us | 0.21 us |
| sampling_settle | sampling error at the sampling instant, worst of four steps | 0.5 LSB | 0.00004 | 0.0065 | 0.0012 |
| supply_current | supply and reference current at 200 kS/s, controller as gates | 100 uA | open: 19.3 uA over a frame that converted 676 for 603 | | |
| pd_current (stretch) | power-down current, controller as gates | 1 uA | | | 2.21 uA, missed |

All of these come from one whole run of `.ci/run` on a clean clone (`signoff run signoff/funcal.toml`), on the schematic. The supply-current row is open: in that run the gate-level controller did not run its frame correctly (see the design notes), so its current is not trusted. The calibration code was 8 at tt and ss_cold and 9 at ff_hot, with Cp1 at 1.02, 0.88 and 1.21 units and trim codes 30, 31 and 31. The planted fault `bias_off_after_pd` (the start-up switch enabled by the inverted power-down) was caught: the `wake_up` row read 10.1 us, the whole window after the release, because no code came back.

The rows still open, with the figure seen and the reason, are listed in `signoff/pending`, which CI prints.

## Set-up and use

The machine needs ngspice 45 with d_cosim, Icarus Verilog 13, xschem, Yosys with read_slang, OpenSTA, Magic and Netgen, KLayout's Python module (in `$PYTHON_EXE`), the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off.

    python3 -m pip install pytest numpy && make build
    make conv CORNER=ss TEMP=125 VIN=0.4

`make build` netlists the xschem cells, compiles the controller for d_cosim, synthesises it to sky130_fd_sc_hd gates, times those gates in OpenSTA at tt with no clock tree (setup, hold, recovery and removal slack must be at least 0, or the build stops), and draws the DAC core in Magic; nothing built is committed. Every transistor command below simulates the DAC extracted from that layout.

| Command | What it does |
|---|---|
| `make conv CORNER=ss TEMP=125 VIN=0.4` | one conversion on transistors, printing the code (`CORNER` is tt, ss or ff; `TEMP` overrides the corner's temperature) |
| `make cal CORNER=ff` | the calibration on transistors, printing the trim, the Cc code, the code that the trim equation predicts, and the residual step at P at that code and its neighbours |
| `make tm MODE=force CODE=13` | the six DC levels in a test mode (`MODE` is normal, force, readback or compare), then readback of the Cc code (DOUT[3:0]) and the trim (DOUT[9:4]) |
| `make layout` | the DAC core's GDS in `build/layout/` and its picture in `doc/plots/` |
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
| `benches/` | ngspice decks, the `dc` and calibration-range commands, the sweeps and the measurement code |
| `layout/` | the Magic script of the DAC core and its picture |
| `flow/` | synthesis of the controller to kit gates and its timing check |
| `signoff/` | the sign-off configurations (the macro, and the DAC core as drawn), the locked limits and the pending list |
| `tests/` | tests of the measurement code and the controller, with `cases/`, `fixtures/` and `faults/` |
| `doc/` | the datasheet, the review findings, the design notes and the sweep records |
