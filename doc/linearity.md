# Linearity over the mismatch run

Made by `make linearity` on 2026-12-24, from commit 0ddf820.

Each run simulates its sample's blocks (every MIM of the extracted DAC as the kit's combined models draw it, the comparator's threshold, trim step and noise, the sampling network's noise), then calibrates the model with the controller's R (11) and seeded noise and takes a code-density INL and DNL from a noiseless ramp of 16 points a code. INL is end-point, in LSB. Without Cc means Cc code 0 with the calibrated trim, which is what the array gives with no calibration capacitor. Before calibration means the reset codes (Cc 8, trim 32). The drawn Cp1 is close to the design case of 1 C, so the trim equation's code lies within a step of the reset code 8 and INL before calibration is already near INL after it.

| Corner | Sample | Predicted code | Code | Error (steps) | Edges | INL without Cc | INL before | INL after | DNL after | INL sigma from units |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 7.705 | 8 | 0.295 | 1 | 1.395 | 0.289 | 0.259 | 0.313 | 0.150 |
| tt | 2 | 7.559 | 8 | 0.441 | 1 | 1.397 | 0.347 | 0.344 | 0.500 | 0.144 |
| tt | 3 | 7.422 | 8 | 0.578 | 1 | 1.337 | 0.235 | 0.235 | 0.375 | 0.138 |
| tt | 4 | 7.536 | 8 | 0.464 | 1 | 1.335 | 0.318 | 0.318 | 0.500 | 0.139 |
| tt | 5 | 7.859 | 7 | 0.859 | 1 | 1.396 | 0.298 | 0.312 | 0.375 | 0.132 |
| tt | 6 | 7.503 | 8 | 0.497 | 1 | 1.335 | 0.294 | 0.297 | 0.375 | 0.124 |
| tt | 7 | 7.713 | 8 | 0.287 | 1 | 1.456 | 0.233 | 0.228 | 0.313 | 0.120 |
| tt | 8 | 7.539 | 7 | 0.539 | 1 | 1.398 | 0.231 | 0.107 | 0.125 | 0.148 |
| tt | 9 | 7.284 | 7 | 0.284 | 1 | 1.396 | 0.228 | 0.123 | 0.188 | 0.142 |
| tt | 10 | 7.393 | 7 | 0.393 | 1 | 1.481 | 0.246 | 0.360 | 0.500 | 0.146 |
| ss_cold | 1 | 7.454 | 7 | 0.454 | 1 | 1.454 | 0.344 | 0.226 | 0.188 | 0.146 |
| ss_cold | 2 | 7.316 | 7 | 0.316 | 1 | 1.397 | 0.454 | 0.184 | 0.250 | 0.140 |
| ss_cold | 3 | 7.190 | 7 | 0.190 | 1 | 1.456 | 0.284 | 0.154 | 0.188 | 0.134 |
| ss_cold | 4 | 7.296 | 7 | 0.296 | 1 | 1.397 | 0.369 | 0.177 | 0.250 | 0.135 |
| ss_cold | 5 | 7.598 | 8 | 0.402 | 1 | 1.456 | 0.325 | 0.326 | 0.375 | 0.128 |
| ss_cold | 6 | 7.262 | 7 | 0.262 | 1 | 1.394 | 0.317 | 0.162 | 0.125 | 0.121 |
| ss_cold | 7 | 7.463 | 8 | 0.537 | 1 | 1.458 | 0.282 | 0.290 | 0.375 | 0.116 |
| ss_cold | 8 | 7.294 | 7 | 0.294 | 1 | 1.458 | 0.290 | 0.100 | 0.125 | 0.143 |
| ss_cold | 9 | 7.055 | 7 | 0.055 | 1 | 1.413 | 0.284 | 0.105 | 0.125 | 0.138 |
| ss_cold | 10 | 7.159 | 7 | 0.159 | 1 | 1.538 | 0.258 | 0.328 | 0.438 | 0.142 |
| ff_hot | 1 | 7.897 | 8 | 0.103 | 1 | 1.333 | 0.297 | 0.242 | 0.313 | 0.155 |
| ff_hot | 2 | 7.755 | 8 | 0.245 | 1 | 1.337 | 0.345 | 0.290 | 0.438 | 0.148 |
| ff_hot | 3 | 7.601 | 8 | 0.399 | 1 | 1.276 | 0.227 | 0.227 | 0.313 | 0.142 |
| ff_hot | 4 | 7.722 | 8 | 0.278 | 1 | 1.276 | 0.329 | 0.268 | 0.438 | 0.143 |
| ff_hot | 5 | 8.092 | 8 | 0.092 | 1 | 1.337 | 0.297 | 0.273 | 0.250 | 0.136 |
| ff_hot | 6 | 7.697 | 8 | 0.303 | 1 | 1.274 | 0.239 | 0.239 | 0.313 | 0.128 |
| ff_hot | 7 | 7.918 | 8 | 0.082 | 1 | 1.337 | 0.196 | 0.178 | 0.313 | 0.123 |
| ff_hot | 8 | 7.730 | 8 | 0.270 | 1 | 1.337 | 0.193 | 0.173 | 0.250 | 0.152 |
| ff_hot | 9 | 7.455 | 8 | 0.545 | 1 | 1.335 | 0.196 | 0.171 | 0.250 | 0.147 |
| ff_hot | 10 | 7.571 | 7 | 0.571 | 1 | 1.425 | 0.243 | 0.367 | 0.500 | 0.151 |

| Corner | Runs | Worst INL after (LSB) | Worst INL before (LSB) | Worst INL without Cc (LSB) | Code error sigma (steps) | Share over one step |
|---|---|---|---|---|---|---|
| tt | 10 | 0.360 | 0.347 | 1.481 | 0.174 | 0.00 |
| ss_cold | 10 | 0.328 | 0.454 | 1.538 | 0.143 | 0.00 |
| ff_hot | 10 | 0.367 | 0.345 | 1.425 | 0.175 | 0.00 |

## Failed runs

None.

The plot shows the sample with the largest INL after calibration (ff_hot, sample 10).

![INL and DNL before and after calibration](plots/linearity.png)
