# Fusion against least squares

Written by `bin/ervolt fusion-report` from the studies in `build/devices/PROCESS/FLAVOUR/fusion_study.*.tcl`, which `make fusion-study` wrote. Do not edit it by hand.

Every fit by fusion is made again on the same nested subsets of its training points in two ways, both on the terms and scaling of its prior: by Bayesian model fusion with a prior centred on the prior's coefficients, eta chosen by cross-validation, and by plain weighted least squares, which needs at least twice as many points as terms. In process tt the prior is R in process tt, and in every other process it is the same flavour in process tt. Each fit is scored on the whole held-out sweep of its own process against the bounds of the device gates (5 %, 0.02 decades and 5 %). This is a finding and gates nothing.

| Process | Flavour | Device | Prior | Terms | Least count meeting every bound, fusion | Least squares | Ratio |
|---|---|---|---|---|---|---|---|
| tt | L | nmos | tt R | 175 | 702 | 702 | 1.0 |
| tt | L | pmos | tt R | 148 | 351 | 702 | 2.0 |
| tt | SL | nmos | tt R | 175 | 702 | 702 | 1.0 |
| tt | SL | pmos | tt R | 148 | 702 | 702 | 1.0 |
| ss | R | nmos | tt R | 175 | 702 | 702 | 1.0 |
| ss | R | pmos | tt R | 148 | 296 | 702 | 2.4 |
| ss | L | nmos | tt L | 175 | 351 | 702 | 2.0 |
| ss | L | pmos | tt L | 148 | 702 | 351 | 0.5 |
| ss | SL | nmos | tt SL | 175 | 176 | 702 | 4.0 |
| ss | SL | pmos | tt SL | 148 | 702 | 702 | 1.0 |
| ff | R | nmos | tt R | 175 | 702 | 1053 | 1.5 |
| ff | R | pmos | tt R | 148 | 296 | 702 | 2.4 |
| ff | L | nmos | tt L | 175 | 176 | 702 | 4.0 |
| ff | L | pmos | tt L | 148 | 351 | 702 | 2.0 |
| ff | SL | nmos | tt SL | 175 | 176 | 702 | 4.0 |
| ff | SL | pmos | tt SL | 148 | 702 | 702 | 1.0 |

The least counts are among the counts tried, so each is an upper bound on the true least count.

## tt L nmos

| Points | Fusion: Id (%), log10 Id, gm/Id (%) | eta | Least squares: Id (%), log10 Id, gm/Id (%) |
|---|---|---|---|
| 1404 | 0.49, 0.0026, 1.59 | 1e-8 | 0.47, 0.0027, 1.50 |
| 1053 | 0.57, 0.0031, 1.50 | 1e-6 | 0.52, 0.0032, 2.09 |
| 702 | 1.62, 0.0060, 4.97 | 1e-4 | 0.48, 0.0033, 2.51 |
| 351 | 8.85, 0.0519, 11.39 (misses) | 1e-2 | 1.95, 0.0043, 177.92 (misses) |
| 350 | 4.56, 0.0210, 13.87 (misses) | 1e-3 | 1.91, 0.0042, 176.08 (misses) |
| 176 | 12.97, 0.0991, 15.11 (misses) | 1e-2 | no solution |
| 88 | 8.12, 0.0901, 331.18 (misses) | 1e-3 | no solution |
| 44 | 32.70, 0.1808, 2655.73 (misses) | 1e-8 | no solution |

## tt L pmos

| Points | Fusion: Id (%), log10 Id, gm/Id (%) | eta | Least squares: Id (%), log10 Id, gm/Id (%) |
|---|---|---|---|
| 1404 | 0.21, 0.0024, 1.43 | 1e-7 | 0.21, 0.0025, 1.43 |
| 1053 | 0.21, 0.0026, 1.82 | 1e-8 | 0.21, 0.0026, 1.82 |
| 702 | 0.18, 0.0028, 1.64 | 1e-7 | 0.17, 0.0028, 1.70 |
| 351 | 0.69, 0.0038, 3.74 | 1e-6 | 0.28, 0.0038, 21.38 (misses) |
| 296 | 0.32, 0.0045, 7.87 (misses) | 1e-7 | 0.38, 0.0091, 47.86 (misses) |
| 176 | 17.11, 0.0989, 22.69 (misses) | 1e-1 | no solution |
| 88 | 3.20, 0.0153, 37.45 (misses) | 1e-4 | no solution |
| 44 | 14.83, 0.0769, 205.17 (misses) | 1e-2 | no solution |

## tt SL nmos

| Points | Fusion: Id (%), log10 Id, gm/Id (%) | eta | Least squares: Id (%), log10 Id, gm/Id (%) |
|---|---|---|---|
| 1404 | 0.43, 0.0020, 1.31 | 1e-7 | 0.39, 0.0019, 1.32 |
| 1053 | 0.52, 0.0022, 1.64 | 1e-6 | 0.41, 0.0021, 2.02 |
| 702 | 0.56, 0.0023, 1.52 | 1e-6 | 0.42, 0.0022, 2.16 |
| 351 | 1.03, 0.0038, 13.62 (misses) | 1e-5 | 0.82, 0.0023, 88.20 (misses) |
| 350 | 1.03, 0.0038, 13.56 (misses) | 1e-5 | 0.79, 0.0023, 86.75 (misses) |
| 176 | 16.31, 0.1179, 22.40 (misses) | 1e-2 | no solution |
| 88 | 11.39, 0.0896, 518.84 (misses) | 1e-3 | no solution |
| 44 | 47.40, 0.2208, 3424.64 (misses) | 1e-3 | no solution |

## tt SL pmos

| Points | Fusion: Id (%), log10 Id, gm/Id (%) | eta | Least squares: Id (%), log10 Id, gm/Id (%) |
|---|---|---|---|
| 1404 | 0.12, 0.0016, 0.74 | 1e-8 | 0.12, 0.0016, 0.74 |
| 1053 | 0.15, 0.0016, 0.94 | 1e-8 | 0.14, 0.0016, 0.94 |
| 702 | 0.27, 0.0019, 0.80 | 1e-6 | 0.16, 0.0017, 0.97 |
| 351 | 0.29, 0.0028, 14.03 (misses) | 1e-6 | 0.19, 0.0025, 13.66 (misses) |
| 296 | 0.38, 0.0028, 13.33 (misses) | 1e-6 | 0.39, 0.0091, 41.01 (misses) |
| 176 | 25.57, 0.1271, 38.20 (misses) | 1e-1 | no solution |
| 88 | 3.67, 0.0110, 44.70 (misses) | 1e-5 | no solution |
| 44 | 23.58, 0.1117, 237.37 (misses) | 1e-2 | no solution |

## ss R nmos

| Points | Fusion: Id (%), log10 Id, gm/Id (%) | eta | Least squares: Id (%), log10 Id, gm/Id (%) |
|---|---|---|---|
| 1404 | 0.25, 0.0012, 1.31 | 1e-8 | 0.24, 0.0012, 1.34 |
| 1053 | 0.33, 0.0014, 1.66 | 1e-5 | 0.24, 0.0013, 1.28 |
| 702 | 0.26, 0.0014, 1.48 | 1e-6 | 0.20, 0.0013, 1.52 |
| 351 | 5.88, 0.0412, 7.88 (misses) | 1e-2 | 0.90, 0.0020, 78.55 (misses) |
| 350 | 5.92, 0.0411, 7.78 (misses) | 1e-2 | 0.89, 0.0020, 78.54 (misses) |
| 176 | 6.54, 0.0828, 13.90 (misses) | 1e-2 | no solution |
| 88 | 6.32, 0.0891, 58.71 (misses) | 1e-2 | no solution |
| 44 | 28.64, 0.1167, 329.10 (misses) | 1e-5 | no solution |

## ss R pmos

| Points | Fusion: Id (%), log10 Id, gm/Id (%) | eta | Least squares: Id (%), log10 Id, gm/Id (%) |
|---|---|---|---|
| 1404 | 0.13, 0.0009, 0.38 | 1e-7 | 0.12, 0.0009, 0.38 |
| 1053 | 0.13, 0.0009, 0.58 | 1e-8 | 0.13, 0.0009, 0.59 |
| 702 | 0.16, 0.0012, 0.47 | 1e-7 | 0.14, 0.0013, 0.58 |
| 351 | 0.18, 0.0014, 9.11 (misses) | 1e-8 | 0.17, 0.0014, 12.88 (misses) |
| 296 | 2.23, 0.0106, 3.61 | 1e-3 | 0.42, 0.0046, 32.88 (misses) |
| 176 | 8.07, 0.0506, 11.49 (misses) | 1e-2 | no solution |
| 88 | 1.95, 0.0113, 54.60 (misses) | 1e-4 | no solution |
| 44 | 21.06, 0.0718, 107.34 (misses) | 1e-2 | no solution |

## ss L nmos

| Points | Fusion: Id (%), log10 Id, gm/Id (%) | eta | Least squares: Id (%), log10 Id, gm/Id (%) |
|---|---|---|---|
| 1404 | 0.23, 0.0012, 0.94 | 1e-8 | 0.22, 0.0011, 0.90 |
| 1053 | 0.59, 0.0029, 1.30 | 1e-4 | 0.22, 0.0011, 0.87 |
| 702 | 0.49, 0.0022, 1.32 | 1e-5 | 0.20, 0.0011, 1.05 |
| 351 | 0.52, 0.0022, 4.94 | 1e-5 | 0.58, 0.0014, 66.32 (misses) |
| 350 | 2.81, 0.0298, 5.82 (misses) | 1e-1 | 0.58, 0.0014, 66.23 (misses) |
| 176 | 3.78, 0.0395, 7.00 (misses) | 1e-1 | no solution |
| 88 | 3.48, 0.0298, 10.99 (misses) | 1e-2 | no solution |
| 44 | 5.68, 0.0258, 104.32 (misses) | 1e-3 | no solution |

## ss L pmos

| Points | Fusion: Id (%), log10 Id, gm/Id (%) | eta | Least squares: Id (%), log10 Id, gm/Id (%) |
|---|---|---|---|
| 1404 | 0.09, 0.0007, 0.34 | 1e-8 | 0.09, 0.0007, 0.34 |
| 1053 | 0.11, 0.0008, 0.34 | 1e-8 | 0.11, 0.0008, 0.34 |
| 702 | 0.13, 0.0008, 0.33 | 1e-8 | 0.13, 0.0008, 0.33 |
| 351 | 0.15, 0.0010, 6.05 (misses) | 1e-8 | 0.14, 0.0010, 1.12 |
| 296 | 0.18, 0.0041, 16.26 (misses) | 1e-8 | 0.17, 0.0041, 10.68 (misses) |
| 176 | 10.09, 0.0688, 16.78 (misses) | 1e-1 | no solution |
| 88 | 5.76, 0.0280, 379.67 (misses) | 1e-7 | no solution |
| 44 | 12.68, 0.0820, 69.80 (misses) | 1e-2 | no solution |

## ss SL nmos

| Points | Fusion: Id (%), log10 Id, gm/Id (%) | eta | Least squares: Id (%), log10 Id, gm/Id (%) |
|---|---|---|---|
| 1404 | 0.20, 0.0009, 0.56 | 1e-8 | 0.19, 0.0009, 0.51 |
| 1053 | 0.20, 0.0009, 0.55 | 1e-8 | 0.19, 0.0009, 0.50 |
| 702 | 0.31, 0.0012, 0.79 | 1e-6 | 0.20, 0.0010, 0.53 |
| 351 | 1.22, 0.0074, 2.83 | 1e-3 | 0.32, 0.0011, 29.83 (misses) |
| 350 | 1.22, 0.0074, 2.83 | 1e-3 | 0.32, 0.0011, 29.89 (misses) |
| 176 | 1.41, 0.0106, 3.55 | 1e-3 | no solution |
| 88 | 4.14, 0.0385, 53.49 (misses) | 1e-1 | no solution |
| 44 | 3.55, 0.0210, 626.28 (misses) | 1e-3 | no solution |

## ss SL pmos

| Points | Fusion: Id (%), log10 Id, gm/Id (%) | eta | Least squares: Id (%), log10 Id, gm/Id (%) |
|---|---|---|---|
| 1404 | 0.09, 0.0005, 0.22 | 1e-8 | 0.09, 0.0005, 0.22 |
| 1053 | 0.08, 0.0005, 0.36 | 1e-8 | 0.08, 0.0005, 0.34 |
| 702 | 0.23, 0.0010, 0.83 | 1e-6 | 0.09, 0.0005, 0.54 |
| 351 | 0.48, 0.0012, 14.26 (misses) | 1e-6 | 0.23, 0.0004, 15.14 (misses) |
| 296 | 1.31, 0.0045, 11.99 (misses) | 1e-6 | 0.21, 0.0012, 22.11 (misses) |
| 176 | 4.75, 0.0272, 9.82 (misses) | 1e-2 | no solution |
| 88 | 6.22, 0.0332, 62.87 (misses) | 1e-2 | no solution |
| 44 | 11.54, 0.0620, 102.65 (misses) | 1e-2 | no solution |

## ff R nmos

| Points | Fusion: Id (%), log10 Id, gm/Id (%) | eta | Least squares: Id (%), log10 Id, gm/Id (%) |
|---|---|---|---|
| 1404 | 0.70, 0.0096, 4.42 | 1e-5 | 0.75, 0.0092, 3.73 |
| 1053 | 0.76, 0.0094, 3.80 | 1e-8 | 0.76, 0.0094, 3.74 |
| 702 | 0.64, 0.0095, 4.38 | 1e-6 | 0.72, 0.0097, 6.70 (misses) |
| 351 | 7.59, 0.0833, 16.06 (misses) | 1e-1 | 2.66, 0.0093, 208.95 (misses) |
| 350 | 6.64, 0.0662, 10.85 (misses) | 1e-2 | 2.55, 0.0093, 205.54 (misses) |
| 176 | 5.54, 0.1158, 22.25 (misses) | 1e-1 | no solution |
| 88 | 5.23, 0.1176, 34.61 (misses) | 1e-1 | no solution |
| 44 | 38.28, 0.1392, 361.06 (misses) | 1e-3 | no solution |

## ff R pmos

| Points | Fusion: Id (%), log10 Id, gm/Id (%) | eta | Least squares: Id (%), log10 Id, gm/Id (%) |
|---|---|---|---|
| 1404 | 0.39, 0.0161, 3.53 | 1e-7 | 0.39, 0.0161, 3.54 |
| 1053 | 0.39, 0.0166, 3.58 | 1e-7 | 0.41, 0.0166, 3.60 |
| 702 | 0.35, 0.0168, 3.63 | 1e-6 | 0.36, 0.0167, 3.64 |
| 351 | 1.04, 0.0185, 4.37 | 1e-3 | 0.99, 0.0171, 16.24 (misses) |
| 296 | 1.27, 0.0190, 4.55 | 1e-3 | 0.96, 0.0216, 36.31 (misses) |
| 176 | 4.16, 0.0386, 5.41 (misses) | 1e-2 | no solution |
| 88 | 1.03, 0.0207, 41.33 (misses) | 1e-4 | no solution |
| 44 | 14.04, 0.0482, 37.99 (misses) | 1e-2 | no solution |

## ff L nmos

| Points | Fusion: Id (%), log10 Id, gm/Id (%) | eta | Least squares: Id (%), log10 Id, gm/Id (%) |
|---|---|---|---|
| 1404 | 0.66, 0.0039, 2.44 | 1e-8 | 0.64, 0.0039, 2.42 |
| 1053 | 0.71, 0.0063, 2.64 | 1e-3 | 0.72, 0.0046, 2.47 |
| 702 | 0.64, 0.0071, 2.46 | 1e-3 | 0.67, 0.0048, 2.88 |
| 351 | 0.56, 0.0066, 4.72 | 1e-4 | 2.54, 0.0061, 235.09 (misses) |
| 350 | 1.73, 0.0138, 2.83 | 1e-1 | 2.48, 0.0061, 232.21 (misses) |
| 176 | 1.07, 0.0139, 2.52 | 1e-2 | no solution |
| 88 | 0.83, 0.0129, 50.88 (misses) | 1e-3 | no solution |
| 44 | 2.33, 0.0134, 157.96 (misses) | 1e-4 | no solution |

## ff L pmos

| Points | Fusion: Id (%), log10 Id, gm/Id (%) | eta | Least squares: Id (%), log10 Id, gm/Id (%) |
|---|---|---|---|
| 1404 | 0.31, 0.0041, 1.40 | 1e-8 | 0.31, 0.0041, 1.40 |
| 1053 | 0.33, 0.0043, 2.01 | 1e-8 | 0.33, 0.0043, 2.01 |
| 702 | 0.30, 0.0048, 2.04 | 1e-8 | 0.30, 0.0048, 2.03 |
| 351 | 1.00, 0.0179, 4.14 | 1e-3 | 0.50, 0.0061, 29.78 (misses) |
| 296 | 1.69, 0.0318, 4.77 (misses) | 1e-2 | 0.76, 0.0103, 63.47 (misses) |
| 176 | 1.67, 0.0399, 5.31 (misses) | 1e-2 | no solution |
| 88 | 3.62, 0.0586, 7.42 (misses) | 1e-1 | no solution |
| 44 | 5.82, 0.0598, 43.75 (misses) | 1e-2 | no solution |

## ff SL nmos

| Points | Fusion: Id (%), log10 Id, gm/Id (%) | eta | Least squares: Id (%), log10 Id, gm/Id (%) |
|---|---|---|---|
| 1404 | 0.54, 0.0029, 1.64 | 1e-7 | 0.51, 0.0027, 1.64 |
| 1053 | 0.65, 0.0037, 2.23 | 1e-4 | 0.53, 0.0031, 2.10 |
| 702 | 0.73, 0.0055, 1.84 | 1e-3 | 0.55, 0.0032, 2.38 |
| 351 | 1.21, 0.0087, 2.18 | 1e-2 | 0.80, 0.0036, 100.03 (misses) |
| 350 | 1.21, 0.0087, 2.18 | 1e-2 | 0.76, 0.0036, 97.61 (misses) |
| 176 | 2.41, 0.0117, 3.03 | 1e-1 | no solution |
| 88 | 2.76, 0.0129, 11.97 (misses) | 1e-1 | no solution |
| 44 | 1.22, 0.0104, 260.87 (misses) | 1e-4 | no solution |

## ff SL pmos

| Points | Fusion: Id (%), log10 Id, gm/Id (%) | eta | Least squares: Id (%), log10 Id, gm/Id (%) |
|---|---|---|---|
| 1404 | 0.19, 0.0029, 1.01 | 1e-8 | 0.19, 0.0029, 1.01 |
| 1053 | 0.23, 0.0031, 1.07 | 1e-8 | 0.23, 0.0030, 1.06 |
| 702 | 0.25, 0.0031, 1.11 | 1e-8 | 0.26, 0.0030, 1.11 |
| 351 | 2.37, 0.0220, 4.15 (misses) | 1e-2 | 0.38, 0.0035, 9.99 (misses) |
| 296 | 2.10, 0.0252, 4.36 (misses) | 1e-2 | 0.43, 0.0086, 23.89 (misses) |
| 176 | 3.17, 0.0254, 4.86 (misses) | 1e-2 | no solution |
| 88 | 3.30, 0.0346, 28.58 (misses) | 1e-2 | no solution |
| 44 | 13.64, 0.0615, 851.35 (misses) | 1e-8 | no solution |
