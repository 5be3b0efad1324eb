# SNDR near Nyquist

Made by `make sndr` on 2026-12-24, from commit 7da6440.

A sine of 2039 cycles in 4096 samples (99.56 kHz at 200 kS/s), 0.2 dB below full scale, is converted by the model after a calibration with the controller's R (11). Each conversion adds the sampling network's noise and each decision the comparator's, both estimated from .noise, since the transient has no noise. Each sample also carries the sampling path's tracking error at its phase, from a transistor run of the sampling gate and the DAC core tracking the same sine at the same corner. SNDR comes from a sine fit at the known frequency.

| Corner | SNDR (dB) | ENOB | Without noise (dB) | Without the sampler (dB) | Sampler alone (dB) | Sampler error (uV) | Comparator noise (uV) | Sampled noise (uV) | Reset noise at p (uV) | Cc code |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 60.59 | 9.77 | 61.33 | 60.58 | 74.87 | 75 | 125 | 82 | 68 | 8 |
| ss_cold | 60.82 | 9.81 | 61.30 | 60.99 | 71.42 | 111 | 106 | 66 | 56 | 7 |
| ff_hot | 60.34 | 9.73 | 61.49 | 60.28 | 75.99 | 66 | 153 | 102 | 84 | 8 |

The calibration code against the repeat count R, over 200 noisy calibrations with Cp1 moved through one step so that the edge takes every place between two codes: the RMS distance from the trim equation's real-valued code, in steps, and the share more than one step from it. The controller's R is the smallest odd value whose share stays at 1 percent or less.

| Corner | Figure | R = 1 | R = 3 | R = 5 | R = 7 | R = 9 | R = 11 | R = 13 | R = 15 | R = 21 | R = 31 | R needed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | RMS distance | 0.540 | 0.423 | 0.376 | 0.342 | 0.327 | 0.314 | 0.328 | 0.303 | 0.308 | 0.293 | 7 |
| tt | share over a step | 0.070 | 0.035 | 0.020 | 0.000 | 0.005 | 0.000 | 0.010 | 0.000 | 0.000 | 0.000 | 7 |
| ss_cold | RMS distance | 0.575 | 0.456 | 0.375 | 0.351 | 0.337 | 0.343 | 0.310 | 0.295 | 0.286 | 0.285 | 5 |
| ss_cold | share over a step | 0.105 | 0.015 | 0.005 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 5 |
| ff_hot | RMS distance | 0.642 | 0.452 | 0.435 | 0.413 | 0.393 | 0.404 | 0.368 | 0.370 | 0.368 | 0.371 | 7 |
| ff_hot | share over a step | 0.130 | 0.020 | 0.015 | 0.000 | 0.000 | 0.005 | 0.000 | 0.000 | 0.000 | 0.000 | 7 |

## Failed runs

None.

The spectrum is that of the worst corner (ff_hot).

![Spectrum near Nyquist](plots/spectrum.png)
