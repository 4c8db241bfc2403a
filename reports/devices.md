# Device fits

Written by `bin/ervolt device-report` from the fits in `build/devices/*/fit.tcl` and the held-out sweeps beside them. Do not edit it by hand.

Each device's drain terminal current is fitted as Id = tanh(Vds / 2Vt) exp(P(v, w)), with w = sqrt(Vds^2 + (2Vt)^2) and v = Vg - (Vd + Vs) / 2 + (w - 2Vt) / 2, about the gate voltage over the lower of drain and source. A swap of drain and source keeps v and w and turns the sign of Id. P is a sum of products of Legendre polynomials in v and w, each scaled to the training range, up to degree 16 in v and 10 in w. Value rows fit ln Id, and gm/Id rows fit the slope of ln Id in Vgs against gm_ac, each divided by its own gm/Id so that a 1 % error in either counts alike. The R terms are chosen by matching pursuit, term count by 5-fold cross-validation, every lower v degree of each term added, because the flavours differ mostly in threshold and a shift in v mixes each v degree with the lower ones. The other flavours are fitted on those terms by Bayesian model fusion on 75 % of the training points, prior on the R coefficients, with eta chosen by cross-validation.

## Gates

Scored at the 1,365 held-out points of each device (Vgs from 10 to 690 mV in 20 mV steps, and Vds from 1 to 7 mV in 2 mV steps and from 10 to 690 mV in 20 mV steps), which no fit reads. The Id error is relative where Id exceeds 1 % of the on-current (Vgs = Vds = 0.70 V) and in log10 below it. The bounds are 5 %, 0.02 decades and 5 %.

| Flavour | Device | Terms | Id error (%) | at Vgs, Vds (V) | log10 Id error (decades) | at Vgs, Vds (V) | gm/Id error (%) | at Vgs, Vds (V) |
|---|---|---|---|---|---|---|---|---|
| R | nmos | 175 | 0.54 | 0.330, 0.030 | 0.0043 | 0.010, 0.290 | 2.03 | 0.690, 0.001 |
| R | pmos | 143 | 0.49 | 0.310, 0.030 | 0.0034 | 0.230, 0.030 | 2.62 | 0.690, 0.001 |
| L | nmos | 175 | 0.57 | 0.270, 0.030 | 0.0031 | 0.190, 0.001 | 1.50 | 0.690, 0.690 |
| L | pmos | 143 | 0.34 | 0.250, 0.050 | 0.0032 | 0.170, 0.030 | 1.40 | 0.690, 0.670 |
| SL | nmos | 175 | 0.52 | 0.210, 0.030 | 0.0022 | 0.130, 0.001 | 1.64 | 0.690, 0.690 |
| SL | pmos | 143 | 0.45 | 0.210, 0.050 | 0.0025 | 0.110, 0.030 | 1.11 | 0.690, 0.670 |

## Low drain voltages

Every switching edge ends with its devices at a few millivolts across. The probe scores each fit at 495 points a device (Vgs from 7 to 693 mV in 7 mV steps, and Vds from 1 to 5 mV in 1 mV steps) against the same bounds, gm/Id against ngspice's AC transconductance. No fit reads these points, though a few of them share a bias with the training grid. A device that misses stands on `signoff/pending` as `build:devices:low-vds`.

| Flavour | Device | Id error (%) | log10 Id error (decades) | gm/Id error (%) | at Vgs, Vds (V) | gm/Id points past 5 % |
|---|---|---|---|---|---|---|
| R | nmos | 0.09 | 0.0031 | 2.25 | 0.693, 0.001 | 0 of 495 |
| R | pmos | 0.05 | 0.0030 | 2.74 | 0.693, 0.001 | 0 of 495 |
| L | nmos | 0.08 | 0.0031 | 1.53 | 0.693, 0.001 | 0 of 495 |
| L | pmos | 0.03 | 0.0027 | 1.51 | 0.693, 0.001 | 0 of 495 |
| SL | nmos | 0.04 | 0.0023 | 0.87 | 0.161, 0.001 | 0 of 495 |
| SL | pmos | 0.03 | 0.0021 | 0.90 | 0.196, 0.005 | 0 of 495 |

## Playback

Each fit is written as an ngspice subcircuit per device (`build/devices/FLAVOUR/fit.sp`), a behavioural current source in v and w that carries the fitted drain terminal current from drain to source, so it models the drain current with source and bulk at one potential. It is played back over the held-out grid in one ngspice session per flavour beside the kit's transistors, with the sweeps' tolerances. The figures below come from ngspice's currents and AC transconductances of the subcircuits, scored against the transistors' in the same session, and the device gates judge these. The Tcl evaluation of the same fit must agree with ngspice within 1e-5 at every point, for Id and for gm/Id.

| Flavour | Device | ngspice: Id (%), log10 Id, gm/Id (%) | Tcl: Id (%), log10 Id, gm/Id (%) | Largest difference, ngspice against Tcl |
|---|---|---|---|---|
| R | nmos | 0.540, 0.00428, 2.028 | 0.540, 0.00428, 2.028 | 6.3e-06 (Id at 0.010, 0.150 V) |
| R | pmos | 0.492, 0.00345, 2.615 | 0.492, 0.00345, 2.615 | 6.5e-06 (gm/Id at 0.010, 0.150 V) |
| L | nmos | 0.567, 0.00308, 1.502 | 0.567, 0.00308, 1.502 | 4.9e-06 (gm/Id at 0.690, 0.001 V) |
| L | pmos | 0.342, 0.00319, 1.401 | 0.342, 0.00319, 1.401 | 1.9e-06 (gm/Id at 0.690, 0.003 V) |
| SL | nmos | 0.520, 0.00223, 1.639 | 0.520, 0.00223, 1.639 | 9.8e-07 (Id at 0.370, 0.090 V) |
| SL | pmos | 0.446, 0.00251, 1.115 | 0.446, 0.00251, 1.115 | 9.7e-07 (gm/Id at 0.290, 0.130 V) |

In one more run, each subcircuit and each transistor is placed forward (drain held high) and swapped (source held high), bulk at 0 V, and the current into the node held high is read. The subcircuit's must be the same in both orientations.

| Flavour | Device | Vg, Vds (V) | Fit forward (A) | Fit swapped (A) | Transistor forward (A) | Transistor swapped (A) |
|---|---|---|---|---|---|---|
| R | nmos | 0.50, 0.30 | 1.265495e-05 | 1.265495e-05 | 1.264894e-05 | 1.264894e-05 |
| R | nmos | 0.30, 0.10 | 4.088798e-07 | 4.088798e-07 | 4.091774e-07 | 4.091774e-07 |
| R | nmos | 0.66, 0.62 | 3.115092e-05 | 3.115092e-05 | 3.114684e-05 | 3.114684e-05 |
| R | nmos | 0.10, 0.46 | 3.639172e-10 | 3.639172e-10 | 3.645937e-10 | 3.645937e-10 |
| R | pmos | 0.50, 0.30 | -9.521254e-06 | -9.521254e-06 | -9.517139e-06 | -9.517139e-06 |
| R | pmos | 0.30, 0.10 | -4.429193e-07 | -4.429193e-07 | -4.429403e-07 | -4.429403e-07 |
| R | pmos | 0.66, 0.62 | -2.691584e-05 | -2.691584e-05 | -2.691163e-05 | -2.691163e-05 |
| R | pmos | 0.10, 0.46 | -6.117255e-10 | -6.117255e-10 | -6.122036e-10 | -6.122036e-10 |
| L | nmos | 0.50, 0.30 | 1.944919e-05 | 1.944919e-05 | 1.944486e-05 | 1.944486e-05 |
| L | nmos | 0.30, 0.10 | 2.227257e-06 | 2.227257e-06 | 2.228242e-06 | 2.228242e-06 |
| L | nmos | 0.66, 0.62 | 3.875761e-05 | 3.875761e-05 | 3.875426e-05 | 3.875426e-05 |
| L | nmos | 0.10, 0.46 | 4.722701e-09 | 4.722701e-09 | 4.710557e-09 | 4.710557e-09 |
| L | pmos | 0.50, 0.30 | -1.440234e-05 | -1.440234e-05 | -1.440124e-05 | -1.440124e-05 |
| L | pmos | 0.30, 0.10 | -1.554933e-06 | -1.554933e-06 | -1.555229e-06 | -1.555229e-06 |
| L | pmos | 0.66, 0.62 | -3.386518e-05 | -3.386518e-05 | -3.386297e-05 | -3.386297e-05 |
| L | pmos | 0.10, 0.46 | -6.031486e-09 | -6.031486e-09 | -6.021992e-09 | -6.021992e-09 |
| SL | nmos | 0.50, 0.30 | 2.527834e-05 | 2.527834e-05 | 2.527139e-05 | 2.527139e-05 |
| SL | nmos | 0.30, 0.10 | 5.374472e-06 | 5.374472e-06 | 5.375189e-06 | 5.375189e-06 |
| SL | nmos | 0.66, 0.62 | 4.477796e-05 | 4.477796e-05 | 4.477392e-05 | 4.477392e-05 |
| SL | nmos | 0.10, 0.46 | 4.783284e-08 | 4.783284e-08 | 4.790752e-08 | 4.790758e-08 |
| SL | pmos | 0.50, 0.30 | -1.928805e-05 | -1.928805e-05 | -1.928633e-05 | -1.928633e-05 |
| SL | pmos | 0.30, 0.10 | -3.422951e-06 | -3.422951e-06 | -3.427529e-06 | -3.427529e-06 |
| SL | pmos | 0.66, 0.62 | -3.981089e-05 | -3.981089e-05 | -3.981630e-05 | -3.981630e-05 |
| SL | pmos | 0.10, 0.46 | -5.671393e-08 | -5.671393e-08 | -5.665623e-08 | -5.665629e-08 |

## Terms of the R fit

nmos: cross-validation chose 130 terms, and every lower v degree of each makes 175:

- L0(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L1(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L2(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L3(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L4(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L5(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L6(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L7(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L8(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L9(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L10(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L11(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L12(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9
- L13(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9
- L14(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9
- L15(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 7, 8, 9
- L16(v') times L(w') of degree 0, 1, 3, 9

pmos: cross-validation chose 100 terms, and every lower v degree of each makes 143:

- L0(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L1(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L2(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L3(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L4(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L5(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 10
- L6(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 10
- L7(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 10
- L8(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 10
- L9(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 7, 8, 10
- L10(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 7, 8, 10
- L11(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 8, 10
- L12(v') times L(w') of degree 0, 1, 3, 5, 8, 10
- L13(v') times L(w') of degree 0, 1, 3, 5, 10
- L14(v') times L(w') of degree 0, 1, 3, 5, 10
- L15(v') times L(w') of degree 0, 1, 3, 5, 10
- L16(v') times L(w') of degree 0

## Cross-validation

The weighted mean squared error of the held-out folds over all training rows, for the first terms of each matching pursuit, which stops 50 counts past its least error.

| Terms | nmos CV error | pmos CV error |
|---|---|---|
| 1 | 22.6 | 20.2 |
| 2 | 9.74 | 7.23 |
| 5 | 0.126 | 0.121 |
| 10 | 0.0444 | 0.0407 |
| 20 | 0.00698 | 0.00324 |
| 50 | 0.000232 | 0.000261 |
| 100 | 4.02e-5 | **2.16e-05** (chosen) |
| 130 | **1.57e-05** (chosen) | 0.000128 |
| 150 | 8.55e-5 | 7.09e-05 (stopped) |
| 180 | 0.000192 (stopped) | not scored |

## Fusion

Each fused device's training points used, its eta and how eta was chosen (5 folds of at least 20 points, or leave-one-out below 100 points):

| Flavour | Device | Training points used | eta | Chosen by |
|---|---|---|---|---|
| L | nmos | 1053 | 1e-6 | 5-fold cross-validation |
| L | pmos | 1053 | 1e-7 | 5-fold cross-validation |
| SL | nmos | 1053 | 1e-6 | 5-fold cross-validation |
| SL | pmos | 1053 | 1e-5 | 5-fold cross-validation |

## Non-channel current

The fit follows the drain terminal current, which holds GIDL and gate current beside the channel current (the model's ids). At the held-out point where that other current is the largest share of the drain current, the table gives that share, and the share of the fitted current that is not channel current (the fit less ids).

| Flavour | Device | Vgs, Vds (V) | Non-channel share, ngspice | Non-channel share, fit |
|---|---|---|---|---|
| R | nmos | 0.010, 0.690 | 29.31 % | 29.14 % |
| R | pmos | 0.010, 0.270 | 0.58 % | -0.05 % |
| L | nmos | 0.010, 0.690 | 2.67 % | 2.73 % |
| L | pmos | 0.010, 0.670 | 0.08 % | -0.10 % |
| SL | nmos | 0.010, 0.690 | 0.24 % | 0.12 % |
| SL | pmos | 0.010, 0.590 | 0.01 % | 0.01 % |

## Fit time

| Flavour | Method | Seconds |
|---|---|---|
| R | matching pursuit, term count by 5-fold cross-validation, every lower v degree of each term added | 674.0 |
| L | Bayesian model fusion on 75 % of the training points, prior on the R coefficients | 155.3 |
| SL | Bayesian model fusion on 75 % of the training points, prior on the R coefficients | 149.5 |
