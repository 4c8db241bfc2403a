# Device fits

Written by `bin/ervolt device-report` from the fits in `build/devices/*/fit.tcl` and the held-out sweeps beside them. Do not edit it by hand.

Each device's drain terminal current is fitted as Id = tanh(Vds / 2Vt) exp(P(v, w)), with w = sqrt(Vds^2 + (2Vt)^2) and v = Vg - (Vd + Vs) / 2 + (w - 2Vt) / 2, about the gate voltage over the lower of drain and source. A swap of drain and source keeps v and w and turns the sign of Id. P is a sum of products of Legendre polynomials in v and w, each scaled to the training range, up to degree 16 in v and 10 in w. Value rows fit ln Id, and gm/Id rows fit the slope of ln Id in Vgs against gm_ac, each divided by its own gm/Id so that a 1 % error in either counts alike. The R terms are chosen by matching pursuit, term count by 5-fold cross-validation, every lower v degree of each term added, because the flavours differ mostly in threshold and a shift in v mixes each v degree with the lower ones. The other flavours are fitted on those terms by Bayesian model fusion on 75 % of the training points, prior on the R coefficients, with eta chosen by cross-validation.

## Gates

Scored at the 1,225 held-out points of each device (Vgs and Vds from 0.01 to 0.69 V in 20 mV steps), which no fit reads. The Id error is relative where Id exceeds 1 % of the on-current (Vgs = Vds = 0.70 V) and in log10 below it. The bounds are 5 %, 0.02 decades and 5 %.

| Flavour | Device | Terms | Id error (%) | at Vgs, Vds (V) | log10 Id error (decades) | at Vgs, Vds (V) | gm/Id error (%) | at Vgs, Vds (V) |
|---|---|---|---|---|---|---|---|---|
| R | nmos | 152 | 0.65 | 0.33, 0.03 | 0.0044 | 0.01, 0.29 | 1.99 | 0.01, 0.29 |
| R | pmos | 146 | 0.39 | 0.31, 0.03 | 0.0030 | 0.23, 0.05 | 3.74 | 0.69, 0.01 |
| L | nmos | 152 | 0.82 | 0.27, 0.03 | 0.0039 | 0.21, 0.05 | 1.27 | 0.23, 0.03 |
| L | pmos | 146 | 0.56 | 0.25, 0.05 | 0.0033 | 0.17, 0.05 | 1.50 | 0.25, 0.01 |
| SL | nmos | 152 | 0.46 | 0.21, 0.03 | 0.0028 | 0.13, 0.01 | 1.13 | 0.29, 0.01 |
| SL | pmos | 146 | 0.38 | 0.19, 0.05 | 0.0024 | 0.23, 0.01 | 1.19 | 0.27, 0.01 |

## Playback

Each fit is written as an ngspice subcircuit per device (`build/devices/FLAVOUR/fit.sp`), a behavioural current source in v and w that carries the fitted drain terminal current from drain to source, so it models the drain current with source and bulk at one potential. It is played back over the held-out grid in one ngspice session per flavour beside the kit's transistors, with the sweeps' tolerances. The figures below come from ngspice's currents and AC transconductances of the subcircuits, scored against the transistors' in the same session, and the device gates judge these. The Tcl evaluation of the same fit must agree with ngspice within 1e-5 at every point, for Id and for gm/Id.

| Flavour | Device | ngspice: Id (%), log10 Id, gm/Id (%) | Tcl: Id (%), log10 Id, gm/Id (%) | Largest difference, ngspice against Tcl |
|---|---|---|---|---|
| R | nmos | 0.654, 0.00443, 1.988 | 0.654, 0.00443, 1.988 | 6.2e-06 (Id at 0.01, 0.15 V) |
| R | pmos | 0.394, 0.00296, 3.744 | 0.394, 0.00296, 3.744 | 6.5e-06 (Id at 0.01, 0.15 V) |
| L | nmos | 0.821, 0.00385, 1.270 | 0.821, 0.00385, 1.270 | 1.7e-06 (gm/Id at 0.69, 0.01 V) |
| L | pmos | 0.558, 0.00334, 1.504 | 0.558, 0.00334, 1.504 | 1.6e-06 (gm/Id at 0.01, 0.19 V) |
| SL | nmos | 0.460, 0.00283, 1.134 | 0.460, 0.00283, 1.134 | 3.3e-06 (gm/Id at 0.69, 0.01 V) |
| SL | pmos | 0.375, 0.00242, 1.191 | 0.375, 0.00242, 1.191 | 9.7e-07 (gm/Id at 0.29, 0.13 V) |

In one more run, each subcircuit and each transistor is placed forward (drain held high) and swapped (source held high), bulk at 0 V, and the current into the node held high is read. The subcircuit's must be the same in both orientations.

| Flavour | Device | Vg, Vds (V) | Fit forward (A) | Fit swapped (A) | Transistor forward (A) | Transistor swapped (A) |
|---|---|---|---|---|---|---|
| R | nmos | 0.50, 0.30 | 1.265362e-05 | 1.265362e-05 | 1.264894e-05 | 1.264894e-05 |
| R | nmos | 0.30, 0.10 | 4.090745e-07 | 4.090745e-07 | 4.091774e-07 | 4.091774e-07 |
| R | nmos | 0.66, 0.62 | 3.115002e-05 | 3.115002e-05 | 3.114684e-05 | 3.114684e-05 |
| R | nmos | 0.10, 0.46 | 3.641092e-10 | 3.641092e-10 | 3.645937e-10 | 3.645937e-10 |
| R | pmos | 0.50, 0.30 | -9.521455e-06 | -9.521455e-06 | -9.517139e-06 | -9.517139e-06 |
| R | pmos | 0.30, 0.10 | -4.423939e-07 | -4.423939e-07 | -4.429403e-07 | -4.429403e-07 |
| R | pmos | 0.66, 0.62 | -2.691403e-05 | -2.691403e-05 | -2.691163e-05 | -2.691163e-05 |
| R | pmos | 0.10, 0.46 | -6.125050e-10 | -6.125050e-10 | -6.122036e-10 | -6.122036e-10 |
| L | nmos | 0.50, 0.30 | 1.944979e-05 | 1.944979e-05 | 1.944486e-05 | 1.944486e-05 |
| L | nmos | 0.30, 0.10 | 2.227613e-06 | 2.227613e-06 | 2.228242e-06 | 2.228242e-06 |
| L | nmos | 0.66, 0.62 | 3.875644e-05 | 3.875644e-05 | 3.875426e-05 | 3.875426e-05 |
| L | nmos | 0.10, 0.46 | 4.717952e-09 | 4.717952e-09 | 4.710557e-09 | 4.710557e-09 |
| L | pmos | 0.50, 0.30 | -1.439818e-05 | -1.439818e-05 | -1.440124e-05 | -1.440124e-05 |
| L | pmos | 0.30, 0.10 | -1.554496e-06 | -1.554496e-06 | -1.555229e-06 | -1.555229e-06 |
| L | pmos | 0.66, 0.62 | -3.385556e-05 | -3.385556e-05 | -3.386297e-05 | -3.386297e-05 |
| L | pmos | 0.10, 0.46 | -6.018048e-09 | -6.018048e-09 | -6.021992e-09 | -6.021992e-09 |
| SL | nmos | 0.50, 0.30 | 2.527773e-05 | 2.527773e-05 | 2.527139e-05 | 2.527139e-05 |
| SL | nmos | 0.30, 0.10 | 5.372960e-06 | 5.372960e-06 | 5.375189e-06 | 5.375189e-06 |
| SL | nmos | 0.66, 0.62 | 4.478274e-05 | 4.478274e-05 | 4.477392e-05 | 4.477392e-05 |
| SL | nmos | 0.10, 0.46 | 4.785265e-08 | 4.785265e-08 | 4.790752e-08 | 4.790758e-08 |
| SL | pmos | 0.50, 0.30 | -1.928892e-05 | -1.928892e-05 | -1.928633e-05 | -1.928633e-05 |
| SL | pmos | 0.30, 0.10 | -3.423397e-06 | -3.423397e-06 | -3.427529e-06 | -3.427529e-06 |
| SL | pmos | 0.66, 0.62 | -3.980204e-05 | -3.980204e-05 | -3.981630e-05 | -3.981630e-05 |
| SL | pmos | 0.10, 0.46 | -5.675015e-08 | -5.675015e-08 | -5.665623e-08 | -5.665629e-08 |

## Terms of the R fit

nmos: cross-validation chose 120 terms, and every lower v degree of each makes 152:

- L0(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L1(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L2(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L3(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L4(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L5(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9
- L6(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9
- L7(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9
- L8(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9
- L9(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9
- L10(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9
- L11(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9
- L12(v') times L(w') of degree 0, 1, 3, 5, 6, 7, 8, 9
- L13(v') times L(w') of degree 0, 1, 3, 5, 6, 8, 9
- L14(v') times L(w') of degree 0, 1, 3, 5, 6, 8
- L15(v') times L(w') of degree 0, 1, 8
- L16(v') times L(w') of degree 0, 1, 8

pmos: cross-validation chose 113 terms, and every lower v degree of each makes 146:

- L0(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L1(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L2(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L3(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L4(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L5(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 10
- L6(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 10
- L7(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 10
- L8(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 10
- L9(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 10
- L10(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 10
- L11(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 10
- L12(v') times L(w') of degree 0, 1, 2, 5, 6, 10
- L13(v') times L(w') of degree 0, 1, 2, 5, 6, 10
- L14(v') times L(w') of degree 0, 1, 5, 10
- L15(v') times L(w') of degree 0, 1, 5, 10
- L16(v') times L(w') of degree 0, 1, 5

## Cross-validation

The weighted mean squared error of the held-out folds over all training rows, for the first terms of each matching pursuit.

| Terms | nmos CV error | pmos CV error |
|---|---|---|
| 1 | 23.1 | 20.7 |
| 2 | 8.77 | 6.74 |
| 5 | 0.0942 | 0.0854 |
| 10 | 0.0368 | 0.0296 |
| 20 | 0.00623 | 0.00245 |
| 50 | 0.000169 | 0.000196 |
| 100 | 0.000168 | 2.37e-5 |
| 113 | 3.79e-5 | **9.1e-06** (chosen) |
| 120 | **2.86e-05** (chosen) | 4.41e-5 |
| 150 | 9.46e-5 | 1.7e-5 |
| 187 | 0.000145 | 1.15e-5 |

## Fusion

Each fused device's training points used, its eta and how eta was chosen (5 folds of at least 20 points, or leave-one-out below 100 points):

| Flavour | Device | Training points used | eta | Chosen by |
|---|---|---|---|---|
| L | nmos | 945 | 1e-7 | 5-fold cross-validation |
| L | pmos | 945 | 1e-5 | 5-fold cross-validation |
| SL | nmos | 945 | 1e-8 | 5-fold cross-validation |
| SL | pmos | 945 | 1e-5 | 5-fold cross-validation |

## Non-channel current

The fit follows the drain terminal current, which holds GIDL and gate current beside the channel current (the model's ids). At the held-out point where that other current is the largest share of the drain current, the table gives that share, and the share of the fitted current that is not channel current (the fit less ids).

| Flavour | Device | Vgs, Vds (V) | Non-channel share, ngspice | Non-channel share, fit |
|---|---|---|---|---|
| R | nmos | 0.01, 0.69 | 29.31 % | 29.11 % |
| R | pmos | 0.01, 0.57 | 0.74 % | 0.08 % |
| L | nmos | 0.01, 0.69 | 2.67 % | 2.59 % |
| L | pmos | 0.01, 0.27 | 0.08 % | 0.05 % |
| SL | nmos | 0.01, 0.69 | 0.24 % | 0.01 % |
| SL | pmos | 0.01, 0.59 | 0.01 % | 0.07 % |

## Fit time

| Flavour | Method | Seconds |
|---|---|---|
| R | matching pursuit, term count by 5-fold cross-validation, every lower v degree of each term added | 332.0 |
| L | Bayesian model fusion on 75 % of the training points, prior on the R coefficients | 67.1 |
| SL | Bayesian model fusion on 75 % of the training points, prior on the R coefficients | 68.1 |
