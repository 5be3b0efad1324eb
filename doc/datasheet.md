# Funcal datasheet

Funcal is a 10-bit, 200 kS/s single-ended SAR ADC hard macro for SKY130. It converts 0 to VREF (1.2 V) from a source of up to 1 kohm, from a 1.62 to 1.98 V supply over -40 to 125 C, and trims its split-capacitor DAC and its comparator's offset on chip.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, ground |
| VIN | analog in | 0 to VREF, driven through at most 1 kohm |
| VREF, VCM | analog in | 1.2 V and 0.6 V |
| CLK | in | 2.8 MHz, 14 cycles a conversion |
| RST_N | in | asynchronous reset, active low |
| PD | in | power-down, active high |
| CAL | in | a rising edge starts calibration |
| TM[1:0], TCODE[3:0] | in | test mode and forced calibration code |
| DOUT[9:0], VALID | out | result and its one-cycle strobe |
| BUSY, CALOK | out | calibration running; the codes come from a complete calibration since reset |

## Conversion

A conversion takes 14 cycles of CLK. The input is sampled on the top plate of the MSB array while P is held at VCM, and the sampling instant is the falling edge of cycle 1. Bit 9 is tried in cycle 2 and bit 0 in cycle 11. The comparator evaluates while CLK is low and the controller takes each decision at the next rising edge. DOUT changes and VALID is high in cycle 12. P and X are reset at the falling edge of cycle 12, before the bottom plates return to VSS in cycle 13, so P never leaves VCM +/- 0.6 V. The code is the input in LSB of VREF / 1024, rounded down.

## Calibration

A rising edge of CAL in normal mode raises BUSY and starts the calibration, which runs in working registers. The comparator's 6-bit offset trim is found first, by a binary search with P reset and released exactly as in a conversion. Then two 4-bit searches over Cc run interleaved. Each compares the whole LSB array with the MSB unit of bit 5, one with the pattern rising and one with it falling, so the comparator's residual offset appears with opposite signs and cancels in the mean of the two codes. Each decision is the majority of R repeated comparisons (R = 15 in the product).

When all three searches have found their edge, the latches take the trim and the Cc code, CALOK rises and BUSY falls. A search that never changes state keeps the old codes and clears CALOK. PD, RST_N or a change of TM aborts the calibration and keeps the old codes. CAL during power-down is held and starts after the wake count. RST_N sets the Cc code to 8 and the trim to 32, and clears CALOK.

## Power-down

PD high turns the bias and the preamplifier off, stops the comparator clock, resets P and X and then puts the bottom plates at VSS, and gates the clock of every register but the PD synchroniser. The code latches keep their values. After PD falls, the first frame starts on the fourth rising edge of CLK, and the first VALID comes about 5.7 us after the release.

## Test modes

| TM[1:0] | Mode | Behaviour |
|---|---|---|
| 00 | normal | free-running conversions; CAL runs the calibration |
| 01 | forced code | after 01 is seen at two frame boundaries, the Cc code follows TCODE[3:0], changing only in the guard cycle, and CALOK is cleared |
| 10 | readback | DOUT[3:0] holds the Cc code and DOUT[9:4] the comparator trim; VALID pulses each frame |
| 11 | comparator only | each frame samples VIN, tries bit 9 alone and puts that decision on DOUT[0] |

TM and TCODE pass through two-flop synchronisers, so a skewed change of TM loads no code.

## Performance

Figures are from the schematic with estimated wire loads, from one whole run of `signoff run signoff/funcal.toml` (the README lists them row by row). The DAC is not drawn yet, and the model figures (INL, SNDR) are not built yet; both stand in `signoff/pending`.

| Quantity | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Conversion error at codes 341 and 682, forced code | 2 LSB | 0 LSB | 0 LSB | 1 LSB |
| Error from the line after calibration, six DC levels | 2 LSB | 0.75 LSB | 0 LSB | 0 LSB |
| Calibration code against the trim equation | 1 step | 0.55 step | 0.02 step | 0.08 step |
| First valid code after power-down release | 7 us | | 5.71 us | |
| Bias start-up, 2 percent | 1.5 us | 0.26 us | 0.33 us | 0.21 us |
| Sampling error at the sampling instant | 0.5 LSB | 0.00004 LSB | 0.0065 LSB | 0.0012 LSB |
| Supply current with reference charge, 200 kS/s | 100 uA | open (19.3 uA over a faulty gate-level frame) | | |
| Power-down current (stretch) | 1 uA | | | 2.21 uA |

![Six DC levels after calibration](plots/dc_levels.png)

The six DC levels after the calibration on transistors, as codes less the ideal code. At ss_cold the points lie under those of ff_hot, at zero.

![Wake-up](plots/wake_ss_cold.png)

Codes at each VALID around a 20 us power-down at ss_cold, with PD released just after a rising CLK edge. The first code after the release comes 5.71 us later and equals the code before power-down.

The plots are drawn by `doc/plots.py` from the waveforms of that run.
