# Model against transistors

Made by `signoff sim signoff/funcal.toml dc --corner tt,ss_cold,ff_hot -j 2 --out build/model` on 2026-12-23, from the working tree that was then committed as 485c0dd; the clean-clone CI of that commit gave the same figures.

The dc bench converts six levels on transistors (extracted DAC) after their calibration, and at Cc codes 0 and 15 forced through the test pins with the trim at reset; the model, refitted from its block simulations at the same corner, converts the same levels after its own noiseless calibration and at the same forced codes.

## tt

Calibration code 7 on transistors, 7 in the model, 7.46 from the trim equation; largest difference 1 LSB.

| Level | After calibration | Model | Cc 0 | Model | Cc 15 | Model |
|---|---|---|---|---|---|---|
| 37 | 37 | 37 | 37 | 37 | 38 | 38 |
| 219 | 218 | 219 | 218 | 218 | 221 | 221 |
| 401 | 400 | 401 | 401 | 400 | 402 | 402 |
| 603 | 603 | 603 | 602 | 602 | 605 | 605 |
| 805 | 805 | 805 | 805 | 805 | 806 | 806 |
| 987 | 986 | 987 | 986 | 986 | 989 | 988 |

## ss_cold

Calibration code 7 on transistors, 7 in the model, 7.21 from the trim equation; largest difference 1 LSB.

| Level | After calibration | Model | Cc 0 | Model | Cc 15 | Model |
|---|---|---|---|---|---|---|
| 37 | 37 | 37 | 37 | 37 | 38 | 37 |
| 219 | 219 | 219 | 218 | 218 | 221 | 221 |
| 401 | 401 | 401 | 400 | 400 | 402 | 402 |
| 603 | 603 | 603 | 602 | 602 | 605 | 605 |
| 805 | 805 | 805 | 805 | 805 | 806 | 805 |
| 987 | 987 | 987 | 986 | 986 | 989 | 989 |

## ff_hot

Calibration code 7 on transistors, 8 in the model, 7.68 from the trim equation; largest difference 1 LSB.

| Level | After calibration | Model | Cc 0 | Model | Cc 15 | Model |
|---|---|---|---|---|---|---|
| 37 | 37 | 37 | 37 | 37 | 38 | 38 |
| 219 | 218 | 219 | 218 | 218 | 221 | 220 |
| 401 | 401 | 401 | 401 | 401 | 402 | 402 |
| 603 | 603 | 603 | 602 | 602 | 605 | 605 |
| 805 | 805 | 805 | 805 | 805 | 806 | 806 |
| 987 | 986 | 987 | 986 | 986 | 989 | 988 |

## Failed runs

None.
