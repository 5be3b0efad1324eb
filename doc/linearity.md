# Linearity over the mismatch run

Made by `signoff sim signoff/funcal.toml linearity --corner tt,ss_cold,ff_hot --samples 10 -j 4 --out build/linearity` on 2026-12-23, from the working tree that was then committed as 485c0dd; the clean-clone CI of that commit gave the same figures.

Each run simulates its sample's blocks (every MIM of the extracted DAC as the kit's combined models draw it, the comparator's threshold, trim step and noise, the sampling network's noise), then calibrates the model with R = 15 and seeded noise and takes a code-density INL and DNL from a noiseless ramp of 16 points a code. INL is end-point, in LSB. Before calibration means the reset codes (Cc 8, trim 32).

| Corner | Sample | Predicted code | Code | Error (steps) | Edges | INL before | INL after | DNL after | INL sigma from units |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 7.733 | 8 | 0.267 | 1 | 0.235 | 0.177 | 0.250 | 0.136 |
| tt | 2 | 7.330 | 7 | 0.330 | 1 | 0.362 | 0.250 | 0.375 | 0.132 |
| tt | 3 | 7.199 | 7 | 0.199 | 1 | 0.245 | 0.143 | 0.125 | 0.150 |
| tt | 4 | 7.557 | 7 | 0.557 | 1 | 0.266 | 0.188 | 0.188 | 0.136 |
| tt | 5 | 7.279 | 7 | 0.279 | 1 | 0.378 | 0.420 | 0.438 | 0.142 |
| tt | 6 | 7.491 | 7 | 0.491 | 1 | 0.267 | 0.250 | 0.312 | 0.147 |
| tt | 7 | 7.480 | 8 | 0.520 | 1 | 0.328 | 0.313 | 0.500 | 0.147 |
| tt | 8 | 7.219 | 7 | 0.219 | 1 | 0.272 | 0.266 | 0.438 | 0.138 |
| tt | 9 | 7.602 | 8 | 0.398 | 1 | 0.314 | 0.314 | 0.500 | 0.126 |
| tt | 10 | 7.146 | 7 | 0.146 | 1 | 0.214 | 0.184 | 0.312 | 0.142 |
| ss_cold | 1 | 7.457 | 7 | 0.457 | 1 | 0.289 | 0.162 | 0.188 | 0.132 |
| ss_cold | 2 | 7.081 | 7 | 0.081 | 1 | 0.399 | 0.288 | 0.438 | 0.128 |
| ss_cold | 3 | 6.921 | 7 | 0.079 | 1 | 0.294 | 0.101 | 0.188 | 0.146 |
| ss_cold | 4 | 7.291 | 7 | 0.291 | 1 | 0.301 | 0.162 | 0.188 | 0.132 |
| ss_cold | 5 | 7.036 | 7 | 0.036 | 1 | 0.399 | 0.375 | 0.438 | 0.138 |
| ss_cold | 6 | 7.233 | 7 | 0.233 | 1 | 0.274 | 0.193 | 0.250 | 0.142 |
| ss_cold | 7 | 7.221 | 7 | 0.221 | 1 | 0.360 | 0.177 | 0.250 | 0.143 |
| ss_cold | 8 | 6.958 | 7 | 0.042 | 1 | 0.301 | 0.266 | 0.375 | 0.134 |
| ss_cold | 9 | 7.334 | 7 | 0.334 | 1 | 0.360 | 0.283 | 0.375 | 0.122 |
| ss_cold | 10 | 6.833 | 7 | 0.167 | 1 | 0.243 | 0.125 | 0.250 | 0.138 |
| ff_hot | 1 | 7.969 | 8 | 0.031 | 1 | 0.180 | 0.181 | 0.188 | 0.140 |
| ff_hot | 2 | 7.533 | 7 | 0.533 | 1 | 0.300 | 0.280 | 0.312 | 0.136 |
| ff_hot | 3 | 7.389 | 7 | 0.389 | 1 | 0.196 | 0.144 | 0.125 | 0.155 |
| ff_hot | 4 | 7.776 | 8 | 0.224 | 1 | 0.231 | 0.192 | 0.313 | 0.140 |
| ff_hot | 5 | 7.470 | 8 | 0.530 | 1 | 0.410 | 0.410 | 0.625 | 0.146 |
| ff_hot | 6 | 7.701 | 8 | 0.299 | 1 | 0.221 | 0.215 | 0.250 | 0.151 |
| ff_hot | 7 | 7.692 | 8 | 0.308 | 1 | 0.267 | 0.313 | 0.438 | 0.152 |
| ff_hot | 8 | 7.414 | 7 | 0.414 | 1 | 0.232 | 0.312 | 0.500 | 0.142 |
| ff_hot | 9 | 7.813 | 8 | 0.187 | 1 | 0.281 | 0.281 | 0.500 | 0.130 |
| ff_hot | 10 | 7.330 | 8 | 0.670 | 1 | 0.186 | 0.185 | 0.188 | 0.146 |

| Corner | Runs | Worst INL after (LSB) | Worst INL before (LSB) | Code error sigma (steps) | Share over one step |
|---|---|---|---|---|---|
| tt | 10 | 0.420 | 0.378 | 0.144 | 0.00 |
| ss_cold | 10 | 0.375 | 0.399 | 0.140 | 0.00 |
| ff_hot | 10 | 0.410 | 0.410 | 0.189 | 0.00 |

## Failed runs

None.

The plot shows the sample with the largest INL after calibration (tt, sample 5).

![INL and DNL before and after calibration](plots/linearity.png)
