# Device fits

Written by `bin/ervolt device-report` from the fits in `build/devices/PROCESS/FLAVOUR/fit.tcl` and the held-out sweeps beside them. Do not edit it by hand.

Each device's drain terminal current is fitted as Id = tanh(Vds / 2Vt) exp(P(v, w)), with w = sqrt(Vds^2 + (2Vt)^2) and v = Vg - (Vd + Vs) / 2 + (w - 2Vt) / 2, about the gate voltage over the lower of drain and source. A swap of drain and source keeps v and w and turns the sign of Id. P is a sum of products of Legendre polynomials in v and w, each scaled to the training range, up to degree 16 in v and 10 in w. Value rows fit ln Id, and gm/Id rows fit the slope of ln Id in Vgs against gm_ac, each divided by its own gm/Id so that a 1 % error in either counts alike.

In process tt, the R terms are chosen by matching pursuit, term count by 5-fold cross-validation, every lower v degree of each term added, because the flavours differ mostly in threshold and a shift in v mixes each v degree with the lower ones. The other flavours are fitted on those terms by Bayesian model fusion on 75 % of the training points, prior on the coefficients of R in process tt, with eta chosen by cross-validation.

Each flavour in every other process is fitted by Bayesian model fusion on 75 % of the training points, prior on the coefficients of R in process tt, at the kit temperature of its process. The process corners are an early model and a late one of the same devices, the case that fusion was made for.

## Gates

Scored at the 1,365 held-out points of each device (Vgs from 10 to 690 mV in 20 mV steps, and Vds from 1 to 7 mV in 2 mV steps and from 10 to 690 mV in 20 mV steps), which no fit reads. The Id error is relative where Id exceeds 1 % of the on-current (Vgs = Vds = 0.70 V) and in log10 below it. The bounds are 5 %, 0.02 decades and 5 %.

| Process | Flavour | Device | Terms | Id error (%) | at Vgs, Vds (V) | log10 Id error (decades) | at Vgs, Vds (V) | gm/Id error (%) | at Vgs, Vds (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | R | nmos | 175 | 0.54 | 0.330, 0.030 | 0.0043 | 0.010, 0.290 | 2.03 | 0.690, 0.001 |
| tt | R | pmos | 148 | 0.38 | 0.310, 0.030 | 0.0031 | 0.230, 0.030 | 2.47 | 0.690, 0.001 |
| tt | L | nmos | 175 | 0.57 | 0.270, 0.030 | 0.0031 | 0.190, 0.001 | 1.50 | 0.690, 0.690 |
| tt | L | pmos | 148 | 0.21 | 0.230, 0.210 | 0.0026 | 0.170, 0.030 | 1.82 | 0.690, 0.690 |
| tt | SL | nmos | 175 | 0.52 | 0.210, 0.030 | 0.0022 | 0.130, 0.001 | 1.64 | 0.690, 0.690 |
| tt | SL | pmos | 148 | 0.15 | 0.230, 0.130 | 0.0016 | 0.170, 0.010 | 0.94 | 0.690, 0.690 |
| ss | R | nmos | 175 | 0.33 | 0.310, 0.050 | 0.0014 | 0.230, 0.070 | 1.66 | 0.690, 0.690 |
| ss | R | pmos | 148 | 0.13 | 0.270, 0.030 | 0.0009 | 0.190, 0.050 | 0.58 | 0.690, 0.690 |
| ss | L | nmos | 175 | 0.59 | 0.250, 0.050 | 0.0029 | 0.230, 0.030 | 1.30 | 0.690, 0.530 |
| ss | L | pmos | 148 | 0.11 | 0.210, 0.050 | 0.0008 | 0.190, 0.030 | 0.34 | 0.010, 0.190 |
| ss | SL | nmos | 175 | 0.20 | 0.190, 0.030 | 0.0009 | 0.090, 0.030 | 0.55 | 0.010, 0.070 |
| ss | SL | pmos | 148 | 0.08 | 0.130, 0.090 | 0.0005 | 0.130, 0.030 | 0.36 | 0.690, 0.690 |
| ff | R | nmos | 175 | 0.76 | 0.330, 0.030 | 0.0094 | 0.010, 0.590 | 3.80 | 0.010, 0.670 |
| ff | R | pmos | 148 | 0.39 | 0.330, 0.050 | 0.0166 | 0.010, 0.570 | 3.58 | 0.010, 0.570 |
| ff | L | nmos | 175 | 0.71 | 0.270, 0.030 | 0.0063 | 0.190, 0.001 | 2.64 | 0.690, 0.690 |
| ff | L | pmos | 148 | 0.33 | 0.250, 0.210 | 0.0043 | 0.190, 0.030 | 2.01 | 0.690, 0.690 |
| ff | SL | nmos | 175 | 0.65 | 0.210, 0.030 | 0.0037 | 0.130, 0.001 | 2.23 | 0.690, 0.690 |
| ff | SL | pmos | 148 | 0.23 | 0.210, 0.050 | 0.0031 | 0.130, 0.030 | 1.07 | 0.210, 0.005 |

## Low drain voltages

Every switching edge ends with its devices at a few millivolts across. The probe scores each fit at 495 points a device (Vgs from 7 to 693 mV in 7 mV steps, and Vds from 1 to 5 mV in 1 mV steps) against the same bounds, gm/Id against ngspice's AC transconductance. No fit reads these points, though a few of them share a bias with the training grid. A device that misses stands on `signoff/pending` as `build:devices:low-vds`.

| Process | Flavour | Device | Id error (%) | log10 Id error (decades) | gm/Id error (%) | at Vgs, Vds (V) | gm/Id points past 5 % |
|---|---|---|---|---|---|---|---|
| tt | R | nmos | 0.09 | 0.0031 | 2.25 | 0.693, 0.001 | 0 of 495 |
| tt | R | pmos | 0.05 | 0.0028 | 2.59 | 0.693, 0.002 | 0 of 495 |
| tt | L | nmos | 0.08 | 0.0031 | 1.53 | 0.693, 0.001 | 0 of 495 |
| tt | L | pmos | 0.03 | 0.0024 | 1.51 | 0.693, 0.001 | 0 of 495 |
| tt | SL | nmos | 0.04 | 0.0023 | 0.87 | 0.161, 0.001 | 0 of 495 |
| tt | SL | pmos | 0.03 | 0.0015 | 0.74 | 0.189, 0.001 | 0 of 495 |
| ss | R | nmos | 0.06 | 0.0008 | 1.49 | 0.693, 0.001 | 0 of 495 |
| ss | R | pmos | 0.01 | 0.0008 | 0.38 | 0.259, 0.002 | 0 of 495 |
| ss | L | nmos | 0.06 | 0.0019 | 0.98 | 0.693, 0.001 | 0 of 495 |
| ss | L | pmos | 0.00 | 0.0006 | 0.30 | 0.210, 0.005 | 0 of 495 |
| ss | SL | nmos | 0.01 | 0.0006 | 0.39 | 0.693, 0.001 | 0 of 495 |
| ss | SL | pmos | 0.01 | 0.0004 | 0.22 | 0.147, 0.005 | 0 of 495 |
| ff | R | nmos | 0.09 | 0.0044 | 3.89 | 0.693, 0.001 | 0 of 495 |
| ff | R | pmos | 0.05 | 0.0047 | 2.63 | 0.693, 0.001 | 0 of 495 |
| ff | L | nmos | 0.08 | 0.0062 | 2.23 | 0.693, 0.001 | 0 of 495 |
| ff | L | pmos | 0.06 | 0.0040 | 1.35 | 0.210, 0.002 | 0 of 495 |
| ff | SL | nmos | 0.06 | 0.0038 | 1.31 | 0.161, 0.001 | 0 of 495 |
| ff | SL | pmos | 0.03 | 0.0028 | 1.07 | 0.210, 0.005 | 0 of 495 |

## Playback

Each fit is written as an ngspice subcircuit per device (`build/devices/PROCESS/FLAVOUR/fit.sp`), a behavioural current source in v and w that carries the fitted drain terminal current from drain to source, so it models the drain current with source and bulk at one potential. It is played back over the held-out grid beside the kit's transistors, the subcircuits and the transistors each in an ngspice session of their own, with the process's cards at its kit temperature and the sweeps' tolerances but an abstol of 1e-18 A. The figures below come from ngspice's currents and AC transconductances of the subcircuits, scored against the transistors' in the same session, and the device gates judge these. The Tcl evaluation of the same fit must agree with ngspice within 1e-5 at every point, for Id and for gm/Id.

| Process | Flavour | Device | ngspice: Id (%), log10 Id, gm/Id (%) | Tcl: Id (%), log10 Id, gm/Id (%) | Largest difference, ngspice against Tcl |
|---|---|---|---|---|---|
| tt | R | nmos | 0.540, 0.00428, 2.028 | 0.540, 0.00428, 2.028 | 1.2e-06 (gm/Id at 0.690, 0.003 V) |
| tt | R | pmos | 0.385, 0.00305, 2.473 | 0.385, 0.00305, 2.473 | 9.2e-07 (Id at 0.310, 0.170 V) |
| tt | L | nmos | 0.567, 0.00308, 1.502 | 0.567, 0.00308, 1.502 | 9.8e-07 (Id at 0.630, 0.090 V) |
| tt | L | pmos | 0.211, 0.00262, 1.821 | 0.211, 0.00262, 1.821 | 9.5e-07 (Id at 0.250, 0.170 V) |
| tt | SL | nmos | 0.520, 0.00223, 1.638 | 0.520, 0.00223, 1.638 | 5.6e-06 (gm/Id at 0.690, 0.001 V) |
| tt | SL | pmos | 0.146, 0.00161, 0.937 | 0.146, 0.00161, 0.937 | 9.9e-07 (Id at 0.290, 0.130 V) |
| ss | R | nmos | 0.327, 0.00139, 1.660 | 0.327, 0.00139, 1.660 | 1e-06 (Id at 0.230, 0.210 V) |
| ss | R | pmos | 0.132, 0.00094, 0.581 | 0.132, 0.00094, 0.581 | 9.7e-07 (Id at 0.170, 0.210 V) |
| ss | L | nmos | 0.587, 0.00294, 1.297 | 0.587, 0.00294, 1.297 | 2.9e-06 (gm/Id at 0.690, 0.001 V) |
| ss | L | pmos | 0.110, 0.00077, 0.338 | 0.110, 0.00077, 0.339 | 9.8e-07 (Id at 0.110, 0.210 V) |
| ss | SL | nmos | 0.203, 0.00090, 0.553 | 0.203, 0.00090, 0.553 | 1e-06 (gm/Id at 0.170, 0.190 V) |
| ss | SL | pmos | 0.082, 0.00051, 0.359 | 0.082, 0.00051, 0.359 | 9.8e-07 (Id at 0.650, 0.110 V) |
| ff | R | nmos | 0.756, 0.00944, 3.802 | 0.756, 0.00944, 3.802 | 2e-06 (gm/Id at 0.690, 0.001 V) |
| ff | R | pmos | 0.394, 0.01662, 3.582 | 0.394, 0.01662, 3.582 | 1.8e-06 (gm/Id at 0.690, 0.003 V) |
| ff | L | nmos | 0.707, 0.00626, 2.640 | 0.707, 0.00626, 2.640 | 2.3e-06 (gm/Id at 0.690, 0.003 V) |
| ff | L | pmos | 0.330, 0.00434, 2.014 | 0.330, 0.00434, 2.014 | 9.9e-07 (Id at 0.350, 0.130 V) |
| ff | SL | nmos | 0.648, 0.00372, 2.228 | 0.648, 0.00372, 2.228 | 1e-06 (Id at 0.650, 0.090 V) |
| ff | SL | pmos | 0.228, 0.00305, 1.066 | 0.228, 0.00305, 1.066 | 9.7e-07 (gm/Id at 0.290, 0.130 V) |

In one more run, each subcircuit and each transistor is placed forward (drain held high) and swapped (source held high), bulk at 0 V, and the current into the node held high is read. The subcircuit's must be the same in both orientations.

| Process | Flavour | Device | Vg, Vds (V) | Fit forward (A) | Fit swapped (A) | Transistor forward (A) | Transistor swapped (A) |
|---|---|---|---|---|---|---|---|
| tt | R | nmos | 0.50, 0.30 | 1.265495e-05 | 1.265495e-05 | 1.264894e-05 | 1.264894e-05 |
| tt | R | nmos | 0.30, 0.10 | 4.088798e-07 | 4.088798e-07 | 4.091774e-07 | 4.091774e-07 |
| tt | R | nmos | 0.66, 0.62 | 3.115092e-05 | 3.115092e-05 | 3.114684e-05 | 3.114684e-05 |
| tt | R | nmos | 0.10, 0.46 | 3.639172e-10 | 3.639172e-10 | 3.645937e-10 | 3.645937e-10 |
| tt | R | pmos | 0.50, 0.30 | -9.519516e-06 | -9.519516e-06 | -9.517139e-06 | -9.517139e-06 |
| tt | R | pmos | 0.30, 0.10 | -4.425116e-07 | -4.425116e-07 | -4.429403e-07 | -4.429403e-07 |
| tt | R | pmos | 0.66, 0.62 | -2.691469e-05 | -2.691469e-05 | -2.691163e-05 | -2.691163e-05 |
| tt | R | pmos | 0.10, 0.46 | -6.123320e-10 | -6.123320e-10 | -6.122036e-10 | -6.122036e-10 |
| tt | L | nmos | 0.50, 0.30 | 1.944919e-05 | 1.944919e-05 | 1.944486e-05 | 1.944486e-05 |
| tt | L | nmos | 0.30, 0.10 | 2.227257e-06 | 2.227257e-06 | 2.228242e-06 | 2.228242e-06 |
| tt | L | nmos | 0.66, 0.62 | 3.875761e-05 | 3.875761e-05 | 3.875426e-05 | 3.875426e-05 |
| tt | L | nmos | 0.10, 0.46 | 4.722701e-09 | 4.722701e-09 | 4.710557e-09 | 4.710557e-09 |
| tt | L | pmos | 0.50, 0.30 | -1.440494e-05 | -1.440494e-05 | -1.440124e-05 | -1.440124e-05 |
| tt | L | pmos | 0.30, 0.10 | -1.556323e-06 | -1.556323e-06 | -1.555229e-06 | -1.555229e-06 |
| tt | L | pmos | 0.66, 0.62 | -3.386280e-05 | -3.386280e-05 | -3.386297e-05 | -3.386297e-05 |
| tt | L | pmos | 0.10, 0.46 | -6.024663e-09 | -6.024663e-09 | -6.021992e-09 | -6.021992e-09 |
| tt | SL | nmos | 0.50, 0.30 | 2.527833e-05 | 2.527833e-05 | 2.527139e-05 | 2.527139e-05 |
| tt | SL | nmos | 0.30, 0.10 | 5.374472e-06 | 5.374472e-06 | 5.375189e-06 | 5.375189e-06 |
| tt | SL | nmos | 0.66, 0.62 | 4.477798e-05 | 4.477798e-05 | 4.477392e-05 | 4.477392e-05 |
| tt | SL | nmos | 0.10, 0.46 | 4.783281e-08 | 4.783281e-08 | 4.790752e-08 | 4.790758e-08 |
| tt | SL | pmos | 0.50, 0.30 | -1.929257e-05 | -1.929257e-05 | -1.928633e-05 | -1.928633e-05 |
| tt | SL | pmos | 0.30, 0.10 | -3.424596e-06 | -3.424596e-06 | -3.427529e-06 | -3.427529e-06 |
| tt | SL | pmos | 0.66, 0.62 | -3.982795e-05 | -3.982795e-05 | -3.981630e-05 | -3.981630e-05 |
| tt | SL | pmos | 0.10, 0.46 | -5.666396e-08 | -5.666396e-08 | -5.665623e-08 | -5.665629e-08 |
| ss | R | nmos | 0.50, 0.30 | 9.795600e-06 | 9.795600e-06 | 9.794733e-06 | 9.794733e-06 |
| ss | R | nmos | 0.30, 0.10 | 5.723968e-07 | 5.723968e-07 | 5.727632e-07 | 5.727632e-07 |
| ss | R | nmos | 0.66, 0.62 | 2.330859e-05 | 2.330859e-05 | 2.330253e-05 | 2.330253e-05 |
| ss | R | nmos | 0.10, 0.46 | 2.503632e-09 | 2.503632e-09 | 2.503327e-09 | 2.503327e-09 |
| ss | R | pmos | 0.50, 0.30 | -7.591403e-06 | -7.591403e-06 | -7.591145e-06 | -7.591145e-06 |
| ss | R | pmos | 0.30, 0.10 | -7.798315e-07 | -7.798315e-07 | -7.795550e-07 | -7.795550e-07 |
| ss | R | pmos | 0.66, 0.62 | -1.920793e-05 | -1.920793e-05 | -1.920781e-05 | -1.920781e-05 |
| ss | R | pmos | 0.10, 0.46 | -7.600933e-09 | -7.600933e-09 | -7.598146e-09 | -7.598146e-09 |
| ss | L | nmos | 0.50, 0.30 | 1.483327e-05 | 1.483327e-05 | 1.482336e-05 | 1.482336e-05 |
| ss | L | nmos | 0.30, 0.10 | 2.102628e-06 | 2.102628e-06 | 2.108365e-06 | 2.108365e-06 |
| ss | L | nmos | 0.66, 0.62 | 2.921194e-05 | 2.921194e-05 | 2.920092e-05 | 2.920092e-05 |
| ss | L | nmos | 0.10, 0.46 | 1.979593e-08 | 1.979593e-08 | 1.976252e-08 | 1.976252e-08 |
| ss | L | pmos | 0.50, 0.30 | -1.087343e-05 | -1.087343e-05 | -1.087220e-05 | -1.087220e-05 |
| ss | L | pmos | 0.30, 0.10 | -1.745003e-06 | -1.745003e-06 | -1.745843e-06 | -1.745843e-06 |
| ss | L | pmos | 0.66, 0.62 | -2.411252e-05 | -2.411252e-05 | -2.411063e-05 | -2.411063e-05 |
| ss | L | pmos | 0.10, 0.46 | -4.481310e-08 | -4.481310e-08 | -4.482331e-08 | -4.482331e-08 |
| ss | SL | nmos | 0.50, 0.30 | 1.917776e-05 | 1.917776e-05 | 1.917531e-05 | 1.917531e-05 |
| ss | SL | nmos | 0.30, 0.10 | 4.357246e-06 | 4.357246e-06 | 4.357245e-06 | 4.357245e-06 |
| ss | SL | nmos | 0.66, 0.62 | 3.393350e-05 | 3.393350e-05 | 3.393232e-05 | 3.393232e-05 |
| ss | SL | nmos | 0.10, 0.46 | 1.243422e-07 | 1.243422e-07 | 1.243966e-07 | 1.243966e-07 |
| ss | SL | pmos | 0.50, 0.30 | -1.412522e-05 | -1.412522e-05 | -1.412362e-05 | -1.412362e-05 |
| ss | SL | pmos | 0.30, 0.10 | -3.000301e-06 | -3.000301e-06 | -3.000784e-06 | -3.000784e-06 |
| ss | SL | pmos | 0.66, 0.62 | -2.834884e-05 | -2.834884e-05 | -2.834747e-05 | -2.834747e-05 |
| ss | SL | pmos | 0.10, 0.46 | -2.302880e-07 | -2.302880e-07 | -2.302551e-07 | -2.302551e-07 |
| ff | R | nmos | 0.50, 0.30 | 1.652609e-05 | 1.652609e-05 | 1.651241e-05 | 1.651241e-05 |
| ff | R | nmos | 0.30, 0.10 | 4.442758e-07 | 4.442758e-07 | 4.449275e-07 | 4.449275e-07 |
| ff | R | nmos | 0.66, 0.62 | 4.092244e-05 | 4.092244e-05 | 4.090690e-05 | 4.090690e-05 |
| ff | R | nmos | 0.10, 0.46 | 2.004365e-10 | 2.004365e-10 | 2.009415e-10 | 2.009415e-10 |
| ff | R | pmos | 0.50, 0.30 | -1.218443e-05 | -1.218443e-05 | -1.217783e-05 | -1.217783e-05 |
| ff | R | pmos | 0.30, 0.10 | -3.632827e-07 | -3.632827e-07 | -3.642582e-07 | -3.642582e-07 |
| ff | R | pmos | 0.66, 0.62 | -3.633141e-05 | -3.633141e-05 | -3.630871e-05 | -3.630871e-05 |
| ff | R | pmos | 0.10, 0.46 | -2.290173e-10 | -2.290173e-10 | -2.291927e-10 | -2.291927e-10 |
| ff | L | nmos | 0.50, 0.30 | 2.523423e-05 | 2.523423e-05 | 2.524568e-05 | 2.524568e-05 |
| ff | L | nmos | 0.30, 0.10 | 2.751150e-06 | 2.751150e-06 | 2.751156e-06 | 2.751156e-06 |
| ff | L | nmos | 0.66, 0.62 | 5.053389e-05 | 5.053389e-05 | 5.055753e-05 | 5.055753e-05 |
| ff | L | nmos | 0.10, 0.46 | 3.234681e-09 | 3.234681e-09 | 3.222283e-09 | 3.222283e-09 |
| ff | L | pmos | 0.50, 0.30 | -1.878655e-05 | -1.878655e-05 | -1.878107e-05 | -1.878107e-05 |
| ff | L | pmos | 0.30, 0.10 | -1.626980e-06 | -1.626980e-06 | -1.624717e-06 | -1.624717e-06 |
| ff | L | pmos | 0.66, 0.62 | -4.550620e-05 | -4.550620e-05 | -4.550668e-05 | -4.550668e-05 |
| ff | L | pmos | 0.10, 0.46 | -2.793998e-09 | -2.793998e-09 | -2.790159e-09 | -2.790102e-09 |
| ff | SL | nmos | 0.50, 0.30 | 3.265989e-05 | 3.265989e-05 | 3.265189e-05 | 3.265189e-05 |
| ff | SL | nmos | 0.30, 0.10 | 6.842716e-06 | 6.842716e-06 | 6.847732e-06 | 6.847732e-06 |
| ff | SL | nmos | 0.66, 0.62 | 5.818020e-05 | 5.818020e-05 | 5.817441e-05 | 5.817441e-05 |
| ff | SL | nmos | 0.10, 0.46 | 4.033695e-08 | 4.033695e-08 | 4.042630e-08 | 4.042630e-08 |
| ff | SL | pmos | 0.50, 0.30 | -2.538683e-05 | -2.538683e-05 | -2.537512e-05 | -2.537512e-05 |
| ff | SL | pmos | 0.30, 0.10 | -4.090976e-06 | -4.090976e-06 | -4.095472e-06 | -4.095472e-06 |
| ff | SL | pmos | 0.66, 0.62 | -5.344385e-05 | -5.344385e-05 | -5.342368e-05 | -5.342368e-05 |
| ff | SL | pmos | 0.10, 0.46 | -3.368761e-08 | -3.368761e-08 | -3.370866e-08 | -3.370866e-08 |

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

pmos: cross-validation chose 110 terms, and every lower v degree of each makes 148:

- L0(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L1(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L2(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L3(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L4(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L5(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L6(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10
- L7(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 10
- L8(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8, 10
- L9(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8
- L10(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 6, 7, 8
- L11(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 8
- L12(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 8
- L13(v') times L(w') of degree 0, 1, 2, 3, 4, 5, 8
- L14(v') times L(w') of degree 0, 1, 2, 3, 5, 8
- L15(v') times L(w') of degree 0, 1, 2, 3, 5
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
| 50 | 0.000232 | 0.000268 |
| 100 | 4.02e-5 | 2.39e-5 |
| 110 | 4.86e-5 | **1.99e-05** (chosen) |
| 130 | **1.57e-05** (chosen) | 8.25e-5 |
| 150 | 8.55e-5 | 0.000104 |
| 160 | 0.000149 | 0.000102 (stopped) |
| 180 | 0.000192 (stopped) | not scored |

## Fusion

Each fused device's prior, training points used, its eta and how eta was chosen (5 folds of at least 20 points, or leave-one-out below 100 points):

| Process | Flavour | Device | Prior | Training points used | eta | Chosen by |
|---|---|---|---|---|---|---|
| tt | L | nmos | tt R | 1053 | 1e-6 | 5-fold cross-validation |
| tt | L | pmos | tt R | 1053 | 1e-8 | 5-fold cross-validation |
| tt | SL | nmos | tt R | 1053 | 1e-6 | 5-fold cross-validation |
| tt | SL | pmos | tt R | 1053 | 1e-8 | 5-fold cross-validation |
| ss | R | nmos | tt R | 1053 | 1e-5 | 5-fold cross-validation |
| ss | R | pmos | tt R | 1053 | 1e-8 | 5-fold cross-validation |
| ss | L | nmos | tt L | 1053 | 1e-4 | 5-fold cross-validation |
| ss | L | pmos | tt L | 1053 | 1e-8 | 5-fold cross-validation |
| ss | SL | nmos | tt SL | 1053 | 1e-8 | 5-fold cross-validation |
| ss | SL | pmos | tt SL | 1053 | 1e-8 | 5-fold cross-validation |
| ff | R | nmos | tt R | 1053 | 1e-8 | 5-fold cross-validation |
| ff | R | pmos | tt R | 1053 | 1e-7 | 5-fold cross-validation |
| ff | L | nmos | tt L | 1053 | 1e-3 | 5-fold cross-validation |
| ff | L | pmos | tt L | 1053 | 1e-8 | 5-fold cross-validation |
| ff | SL | nmos | tt SL | 1053 | 1e-4 | 5-fold cross-validation |
| ff | SL | pmos | tt SL | 1053 | 1e-8 | 5-fold cross-validation |

## Non-channel current

The fit follows the drain terminal current, which holds GIDL and gate current beside the channel current (the model's ids). At the held-out point where that other current is the largest share of the drain current, the table gives that share, and the share of the fitted current that is not channel current (the fit less ids).

| Process | Flavour | Device | Vgs, Vds (V) | Non-channel share, ngspice | Non-channel share, fit |
|---|---|---|---|---|---|
| tt | R | nmos | 0.010, 0.690 | 29.31 % | 29.14 % |
| tt | R | pmos | 0.010, 0.270 | 0.58 % | -0.04 % |
| tt | L | nmos | 0.010, 0.690 | 2.67 % | 2.73 % |
| tt | L | pmos | 0.010, 0.670 | 0.08 % | -0.03 % |
| tt | SL | nmos | 0.010, 0.690 | 0.24 % | 0.12 % |
| tt | SL | pmos | 0.010, 0.590 | 0.01 % | -0.06 % |
| ss | R | nmos | 0.010, 0.690 | 2.32 % | 2.42 % |
| ss | R | pmos | 0.010, 0.450 | 0.02 % | 0.02 % |
| ss | L | nmos | 0.010, 0.690 | 0.28 % | 0.29 % |
| ss | L | pmos | 0.010, 0.610 | 0.00 % | -0.02 % |
| ss | SL | nmos | 0.010, 0.690 | 0.04 % | 0.04 % |
| ss | SL | pmos | 0.010, 0.550 | 0.00 % | -0.00 % |
| ff | R | nmos | 0.010, 0.690 | 57.66 % | 58.01 % |
| ff | R | pmos | 0.010, 0.570 | 3.19 % | -0.59 % |
| ff | L | nmos | 0.010, 0.690 | 7.18 % | 6.96 % |
| ff | L | pmos | 0.010, 0.610 | 0.30 % | 0.05 % |
| ff | SL | nmos | 0.010, 0.690 | 0.54 % | 0.46 % |
| ff | SL | pmos | 0.010, 0.610 | 0.01 % | -0.04 % |

## Fit time

| Process | Temperature (C) | Flavour | Method | Seconds |
|---|---|---|---|---|
| tt | 25 | R | matching pursuit, term count by 5-fold cross-validation, every lower v degree of each term added | 226.7 |
| tt | 25 | L | Bayesian model fusion on 75 % of the training points, prior on the coefficients of R in process tt | 62.1 |
| tt | 25 | SL | Bayesian model fusion on 75 % of the training points, prior on the coefficients of R in process tt | 64.8 |
| ss | 100 | R | Bayesian model fusion on 75 % of the training points, prior on the coefficients of R in process tt | 63.5 |
| ss | 100 | L | Bayesian model fusion on 75 % of the training points, prior on the coefficients of L in process tt | 60.0 |
| ss | 100 | SL | Bayesian model fusion on 75 % of the training points, prior on the coefficients of SL in process tt | 57.6 |
| ff | 0 | R | Bayesian model fusion on 75 % of the training points, prior on the coefficients of R in process tt | 70.4 |
| ff | 0 | L | Bayesian model fusion on 75 % of the training points, prior on the coefficients of L in process tt | 59.2 |
| ff | 0 | SL | Bayesian model fusion on 75 % of the training points, prior on the coefficients of SL in process tt | 62.7 |
