# Cross-validation study

Written by `bin/ervolt cv-report` from `build/devices/*/cv_study.*.tcl`, which `make cv-study` writes. Do not edit it by hand.

Each device's matching pursuit was cross-validated at every term count up to the whole basis, on its flavour's training sweep, with the folds and seed of the R fit. Only the R fit chooses its terms this way, and the L and SL curves are scored here to choose how far past its least error the R fit's cross-validation runs. A wait is the run of counts from one new least error to the next. The fit stops 50 counts past the least error, which chooses the least count of the whole curve wherever the longest wait before it is 50 or less.

| Flavour | Device | Training points | Least error at | Least error | Longest wait | Stopped at, patience 50 | Chosen, patience 50 | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| R | nmos | 1404 | 130 | 1.57e-05 | 18 | 180 | 130 | 250.8 |
| R | pmos | 1404 | 100 | 2.16e-05 | 17 | 150 | 100 | 255.2 |
| L | nmos | 1404 | 144 | 1.07e-05 | 45 | 187 | 144 | 252.0 |
| L | pmos | 1404 | 128 | 1.29e-05 | 33 | 178 | 128 | 253.2 |
| SL | nmos | 1404 | 110 | 1.89e-05 | 9 | 160 | 110 | 246.6 |
| SL | pmos | 1404 | 151 | 7.38e-06 | 24 | 187 | 151 | 261.6 |
