# Fusion against least squares

Written by `bin/ervolt fusion-report` from the studies in `build/devices/*/fusion_study.*.tcl`, which `make fusion-study` wrote. Do not edit it by hand.

Each flavour other than R is fitted on the same nested subsets of its training points in two ways, both on the R terms and scaling: by Bayesian model fusion with a prior centred on the R coefficients, eta chosen by cross-validation, and by plain weighted least squares, which needs at least twice as many points as terms. Each fit is scored on the whole held-out sweep against the bounds of the device gates (5 %, 0.02 decades and 5 %). This is a finding and gates nothing.

| Flavour | Device | Terms | Least count meeting every bound, fusion | Least squares | Ratio |
|---|---|---|---|---|---|
| L | nmos | 152 | 945 | 630 | 0.7 |
| L | pmos | 146 | 630 | 1260 | 2.0 |
| SL | nmos | 152 | 945 | 945 | 1.0 |
| SL | pmos | 146 | 630 | 945 | 1.5 |

The least counts are among the counts tried, so each is an upper bound on the true least count.

## L nmos

| Points | Fusion: Id (%), log10 Id, gm/Id (%) | eta | Least squares: Id (%), log10 Id, gm/Id (%) |
|---|---|---|---|
| 1260 | 0.65, 0.0040, 1.19 | 1e-8 | 0.64, 0.0040, 1.18 |
| 945 | 0.82, 0.0039, 1.27 | 1e-7 | 0.73, 0.0039, 1.23 |
| 630 | 0.68, 0.0034, 14.48 (misses) | 1e-7 | 0.57, 0.0034, 2.70 |
| 315 | 5.25, 0.0335, 288.71 (misses) | 1e-3 | 3.81, 0.0044, 489.25 (misses) |
| 304 | 5.12, 0.0354, 315.90 (misses) | 1e-3 | 2.89, 0.0038, 457.99 (misses) |
| 160 | 11.92, 0.0702, 74.01 (misses) | 1e-2 | no solution |
| 80 | 15.22, 0.0743, 168.67 (misses) | 1e-2 | no solution |
| 40 | 21.71, 0.0236, 1323.30 (misses) | 1e-6 | no solution |

## L pmos

| Points | Fusion: Id (%), log10 Id, gm/Id (%) | eta | Least squares: Id (%), log10 Id, gm/Id (%) |
|---|---|---|---|
| 1260 | 0.31, 0.0026, 2.04 | 1e-8 | 0.27, 0.0025, 2.18 |
| 945 | 0.56, 0.0033, 1.50 | 1e-5 | 0.25, 0.0027, 5.16 (misses) |
| 630 | 0.58, 0.0043, 4.83 | 1e-5 | 0.25, 0.0027, 6.43 (misses) |
| 315 | 2.26, 0.0113, 55.65 (misses) | 1e-4 | 5.85, 0.0112, 353.03 (misses) |
| 292 | 2.24, 0.0110, 46.96 (misses) | 1e-4 | 9.67, 0.0103, 529.43 (misses) |
| 160 | 2.85, 0.0048, 230.33 (misses) | 1e-6 | no solution |
| 80 | 22.23, 0.0800, 48.14 (misses) | 1e-2 | no solution |
| 40 | 22.40, 0.1043, 30.52 (misses) | 1e-1 | no solution |

## SL nmos

| Points | Fusion: Id (%), log10 Id, gm/Id (%) | eta | Least squares: Id (%), log10 Id, gm/Id (%) |
|---|---|---|---|
| 1260 | 0.51, 0.0029, 1.34 | 1e-8 | 0.51, 0.0029, 1.36 |
| 945 | 0.46, 0.0028, 1.13 | 1e-8 | 0.46, 0.0028, 1.18 |
| 630 | 0.32, 0.0036, 27.92 (misses) | 1e-8 | 0.32, 0.0036, 27.06 (misses) |
| 315 | 5.71, 0.0128, 739.42 (misses) | 1e-8 | 4.48, 0.0105, 595.42 (misses) |
| 304 | 5.39, 0.0248, 482.98 (misses) | 1e-3 | 3.44, 0.0128, 494.78 (misses) |
| 160 | 15.00, 0.0725, 186.98 (misses) | 1e-2 | no solution |
| 80 | 27.25, 0.0830, 398.28 (misses) | 1e-2 | no solution |
| 40 | 25.20, 0.1216, 758.87 (misses) | 1e-2 | no solution |

## SL pmos

| Points | Fusion: Id (%), log10 Id, gm/Id (%) | eta | Least squares: Id (%), log10 Id, gm/Id (%) |
|---|---|---|---|
| 1260 | 0.27, 0.0022, 0.87 | 1e-6 | 0.25, 0.0023, 0.77 |
| 945 | 0.38, 0.0024, 1.19 | 1e-5 | 0.27, 0.0020, 1.95 |
| 630 | 0.39, 0.0028, 1.41 | 1e-5 | 0.26, 0.0021, 8.28 (misses) |
| 315 | 2.21, 0.0048, 77.99 (misses) | 1e-5 | 7.94, 0.0113, 592.76 (misses) |
| 292 | 2.62, 0.0048, 106.44 (misses) | 1e-5 | 9.52, 0.0089, 695.26 (misses) |
| 160 | 4.05, 0.0036, 66.65 (misses) | 1e-6 | no solution |
| 80 | 3.94, 0.0222, 288.17 (misses) | 1e-8 | no solution |
| 40 | 45.25, 0.1378, 59.91 (misses) | 1e-1 | no solution |
