# SNDR near Nyquist

Made by `signoff sim signoff/funcal.toml sndr --corner tt,ss_cold,ff_hot -j 2 --out build/sndr` on 2026-12-23, from the working tree that was then committed as 485c0dd; the clean-clone CI of that commit gave the same figures.

A sine of 2039 cycles in 4096 samples (99.56 kHz at 200 kS/s), 0.2 dB below full scale, is converted by the model after a calibration with the controller's R (21). Each conversion adds the sampling network's noise and each decision the comparator's, both estimated from .noise, since the transient has no noise. SNDR comes from a sine fit at the known frequency.

| Corner | SNDR (dB) | ENOB | Without noise (dB) | Comparator noise (uV) | Sampled noise (uV) | Reset noise at p (uV) | Cc code |
|---|---|---|---|---|---|---|---|
| tt | 60.84 | 9.81 | 61.57 | 125 | 82 | 198 | 7 |
| ss_cold | 61.07 | 9.85 | 61.64 | 106 | 66 | 173 | 7 |
| ff_hot | 60.19 | 9.71 | 61.51 | 153 | 102 | 230 | 7 |

The calibration code against the repeat count R, over 200 noisy calibrations with Cp1 moved through one step so that the edge takes every place between two codes: the RMS distance from the trim equation's real-valued code, in steps, and the share more than one step from it. The controller's R is the smallest odd value whose share stays at 1 percent or less.

| Corner | Figure | R = 1 | R = 3 | R = 5 | R = 7 | R = 9 | R = 11 | R = 13 | R = 15 | R = 21 | R = 31 | R needed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | RMS distance | 0.764 | 0.582 | 0.492 | 0.422 | 0.447 | 0.427 | 0.407 | 0.369 | 0.357 | 0.323 | 21 |
| tt | share over a step | 0.235 | 0.100 | 0.065 | 0.030 | 0.045 | 0.035 | 0.030 | 0.015 | 0.010 | 0.000 | 21 |
| ss_cold | RMS distance | 0.631 | 0.462 | 0.437 | 0.368 | 0.384 | 0.357 | 0.365 | 0.332 | 0.325 | 0.297 | 11 |
| ss_cold | share over a step | 0.125 | 0.035 | 0.025 | 0.015 | 0.020 | 0.000 | 0.005 | 0.000 | 0.005 | 0.000 | 11 |
| ff_hot | RMS distance | 0.882 | 0.613 | 0.554 | 0.481 | 0.481 | 0.414 | 0.404 | 0.410 | 0.376 | 0.370 | 21 |
| ff_hot | share over a step | 0.255 | 0.115 | 0.075 | 0.035 | 0.045 | 0.020 | 0.015 | 0.015 | 0.000 | 0.000 | 21 |

## Failed runs

None.

The spectrum is that of the worst corner (ff_hot).

![Spectrum near Nyquist](plots/spectrum.png)
