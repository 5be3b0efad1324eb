# Linearity over the mismatch run

Made by `signoff sim signoff/funcal.toml linearity --corner tt,ss_cold,ff_hot --samples 10 -j 2 --out build/linearity_r11` on 2026-12-24, from commit 825170e.

Each run simulates its sample's blocks (every MIM of the extracted DAC as the kit's combined models draw it, the comparator's threshold, trim step and noise, the sampling network's noise), then calibrates the model with the controller's R (11) and seeded noise and takes a code-density INL and DNL from a noiseless ramp of 16 points a code. INL is end-point, in LSB. Without Cc means Cc code 0 with the calibrated trim, which is what the array gives with no calibration capacitor. Before calibration means the reset codes (Cc 8, trim 32). The drawn Cp1 is close to the design case of 1 C, so the trim equation's code lies within a step of the reset code 8 and INL before calibration is already near INL after it.

| Corner | Sample | Predicted code | Code | Error (steps) | Edges | INL without Cc | INL before | INL after | DNL after | INL sigma from units |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 7.733 | 8 | 0.267 | 1 | 1.456 | 0.235 | 0.177 | 0.250 | 0.136 |
| tt | 2 | 7.330 | 7 | 0.330 | 1 | 1.394 | 0.362 | 0.250 | 0.375 | 0.132 |
| tt | 3 | 7.199 | 7 | 0.199 | 1 | 1.337 | 0.245 | 0.143 | 0.125 | 0.150 |
| tt | 4 | 7.557 | 8 | 0.443 | 1 | 1.397 | 0.266 | 0.266 | 0.313 | 0.136 |
| tt | 5 | 7.279 | 7 | 0.279 | 1 | 1.394 | 0.378 | 0.420 | 0.438 | 0.142 |
| tt | 6 | 7.491 | 8 | 0.509 | 1 | 1.495 | 0.266 | 0.231 | 0.313 | 0.147 |
| tt | 7 | 7.480 | 8 | 0.520 | 1 | 1.396 | 0.329 | 0.313 | 0.500 | 0.147 |
| tt | 8 | 7.219 | 7 | 0.219 | 1 | 1.468 | 0.273 | 0.266 | 0.438 | 0.138 |
| tt | 9 | 7.602 | 8 | 0.398 | 1 | 1.458 | 0.314 | 0.314 | 0.563 | 0.126 |
| tt | 10 | 7.145 | 7 | 0.145 | 1 | 1.413 | 0.214 | 0.184 | 0.312 | 0.142 |
| ss_cold | 1 | 7.457 | 7 | 0.457 | 1 | 1.515 | 0.289 | 0.162 | 0.188 | 0.132 |
| ss_cold | 2 | 7.081 | 7 | 0.081 | 1 | 1.454 | 0.399 | 0.250 | 0.375 | 0.128 |
| ss_cold | 3 | 6.921 | 7 | 0.079 | 1 | 1.398 | 0.294 | 0.101 | 0.188 | 0.146 |
| ss_cold | 4 | 7.291 | 7 | 0.291 | 1 | 1.519 | 0.301 | 0.162 | 0.188 | 0.132 |
| ss_cold | 5 | 7.036 | 7 | 0.036 | 1 | 1.454 | 0.399 | 0.375 | 0.438 | 0.138 |
| ss_cold | 6 | 7.233 | 7 | 0.233 | 1 | 1.552 | 0.274 | 0.188 | 0.312 | 0.142 |
| ss_cold | 7 | 7.221 | 7 | 0.221 | 1 | 1.397 | 0.361 | 0.177 | 0.250 | 0.143 |
| ss_cold | 8 | 6.958 | 7 | 0.042 | 1 | 1.501 | 0.301 | 0.266 | 0.438 | 0.134 |
| ss_cold | 9 | 7.334 | 7 | 0.334 | 1 | 1.456 | 0.360 | 0.283 | 0.375 | 0.122 |
| ss_cold | 10 | 6.833 | 7 | 0.167 | 1 | 1.472 | 0.243 | 0.125 | 0.250 | 0.138 |
| ff_hot | 1 | 7.970 | 8 | 0.030 | 1 | 1.394 | 0.180 | 0.181 | 0.188 | 0.140 |
| ff_hot | 2 | 7.533 | 7 | 0.533 | 1 | 1.335 | 0.300 | 0.280 | 0.312 | 0.136 |
| ff_hot | 3 | 7.389 | 8 | 0.611 | 1 | 1.278 | 0.196 | 0.235 | 0.313 | 0.155 |
| ff_hot | 4 | 7.776 | 8 | 0.224 | 1 | 1.337 | 0.231 | 0.192 | 0.313 | 0.140 |
| ff_hot | 5 | 7.470 | 7 | 0.470 | 1 | 1.380 | 0.418 | 0.465 | 0.500 | 0.146 |
| ff_hot | 6 | 7.702 | 8 | 0.298 | 1 | 1.382 | 0.170 | 0.170 | 0.250 | 0.151 |
| ff_hot | 7 | 7.692 | 8 | 0.308 | 1 | 1.276 | 0.267 | 0.313 | 0.438 | 0.152 |
| ff_hot | 8 | 7.415 | 7 | 0.415 | 1 | 1.413 | 0.247 | 0.312 | 0.500 | 0.142 |
| ff_hot | 9 | 7.813 | 8 | 0.187 | 1 | 1.337 | 0.281 | 0.282 | 0.500 | 0.130 |
| ff_hot | 10 | 7.330 | 7 | 0.330 | 1 | 1.335 | 0.186 | 0.235 | 0.375 | 0.146 |

| Corner | Runs | Worst INL after (LSB) | Worst INL before (LSB) | Worst INL without Cc (LSB) | Code error sigma (steps) | Share over one step |
|---|---|---|---|---|---|---|
| tt | 10 | 0.420 | 0.378 | 1.495 | 0.132 | 0.00 |
| ss_cold | 10 | 0.375 | 0.399 | 1.552 | 0.140 | 0.00 |
| ff_hot | 10 | 0.465 | 0.418 | 1.413 | 0.173 | 0.00 |

## Failed runs

None.

The plot shows the sample with the largest INL after calibration (ff_hot, sample 5).

![INL and DNL before and after calibration](plots/linearity.png)
