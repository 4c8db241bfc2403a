# Device sweeps

Written by `bin/ervolt sweep-report` from the sweeps in `build/devices/`. Do not edit it by hand.

Each flavour's n and p devices (one fin, the channel length drawn in the kit's cells, source and bulk grounded) were swept in one ngspice session at 25 C with abstol 1e-16 A, reltol 1e-6 and gmin 1e-15 S. The training grid takes Vgs from 0 to 700 mV in 20 mV steps, and Vds from 2 to 8 mV in 2 mV steps and from 20 to 700 mV in 20 mV steps, and the held-out grid Vgs from 10 to 690 mV in 20 mV steps, and Vds from 1 to 7 mV in 2 mV steps and from 10 to 690 mV in 20 mV steps. Voltages and currents below are magnitudes.

## On-current and leakage

Ion is the drain current at Vgs = Vds = 0.700 V. The shares are the largest, over Vds, of each current in the drain terminal current at Vgs = 0 V: GIDL (the model's igidl), gate tunnelling at the drain (igd), and all current that is not the channel current (drain current less ids).

| Flavour | Device | Ion (uA) | GIDL share | Gate share | Non-channel share |
|---|---|---|---|---|---|
| R | nmos | 35.87 | 36.4 % at Vds = 0.70 V | 2.0 % at Vds = 0.70 V | 38.2 % at Vds = 0.70 V |
| R | pmos | 31.86 | 0 | 0.1 % at Vds = 0.70 V | 1.0 % at Vds = 0.56 V |
| L | nmos | 43.34 | 3.9 % at Vds = 0.70 V | 0.2 % at Vds = 0.70 V | 4.1 % at Vds = 0.70 V |
| L | pmos | 38.92 | 0 | 0.0 % at Vds = 0.24 V | 0.1 % at Vds = 0.70 V |
| SL | nmos | 49.12 | 0.4 % at Vds = 0.70 V | 0.0 % at Vds = 0.70 V | 0.4 % at Vds = 0.70 V |
| SL | pmos | 44.75 | 0 | 0.0 % at Vds = 0.22 V | 0.0 % at Vds = 0.70 V |

## gm references

Every held-out point carries four references for the transconductance of the drain terminal current: a low-frequency AC analysis (gm_ac, the real part of the drain current at 1 Hz per volt of gate) and central differences over +-1, +-2 and +-5 mV (gm_d1, gm_d2, gm_d5) from a 1 mV sweep of Vgs. gm_ids is the model's own gm of its channel current over ids, which is not the terminal current and is listed only to compare the noise.

The noise of a reference is its scatter in gm/Id about a cubic through its four neighbours along Vds (two either side), as an RMS over every held-out point that has those neighbours. The worst scatter is listed with its bias. Part of that scatter is true curvature, where GIDL sets in at the lowest Vgs. Strong inversion is Vgs at least 0.2 V past the model's threshold, where the worst disagreement with the other differences is listed.

| Flavour | Device | Reference | Noise, RMS (%) | Worst scatter (%) at Vgs, Vds (V) | Strong inversion, worst disagreement (%) |
|---|---|---|---|---|---|
| R | nmos | gm_ac | 0.086 | 1.03 at 0.01, 0.47 | 0.0128 (gm_d1) |
| R | nmos | gm_d1 | 2.528 | 42.93 at 0.01, 0.53 | 0.0092 (gm_d5) |
| R | nmos | gm_d2 | 1.158 | 19.16 at 0.01, 0.55 | 0.0084 (gm_d5) |
| R | nmos | gm_d5 | 0.406 | 4.56 at 0.01, 0.55 | 0.0092 (gm_d1) |
| R | nmos | gm_ids | 0.021 | 0.27 at 0.33, 0.05 | - |
| R | pmos | gm_ac | 0.067 | 0.92 at 0.01, 0.27 | 0.0125 (gm_d5) |
| R | pmos | gm_d1 | 1.023 | 12.30 at 0.01, 0.65 | 0.0124 (gm_d5) |
| R | pmos | gm_d2 | 0.672 | 12.29 at 0.01, 0.55 | 0.0107 (gm_d5) |
| R | pmos | gm_d5 | 0.302 | 3.73 at 0.01, 0.47 | 0.0124 (gm_d1) |
| R | pmos | gm_ids | 0.016 | 0.22 at 0.31, 0.05 | - |
| L | nmos | gm_ac | 0.023 | 0.29 at 0.27, 0.05 | 0.0132 (gm_d1) |
| L | nmos | gm_d1 | 0.142 | 1.64 at 0.01, 0.57 | 0.0094 (gm_d5) |
| L | nmos | gm_d2 | 0.080 | 1.12 at 0.01, 0.57 | 0.0085 (gm_d5) |
| L | nmos | gm_d5 | 0.034 | 0.33 at 0.01, 0.65 | 0.0094 (gm_d1) |
| L | nmos | gm_ids | 0.021 | 0.29 at 0.27, 0.05 | - |
| L | pmos | gm_ac | 0.018 | 0.22 at 0.25, 0.05 | 0.0135 (gm_d5) |
| L | pmos | gm_d1 | 0.091 | 1.11 at 0.03, 0.53 | 0.0131 (gm_d5) |
| L | pmos | gm_d2 | 0.090 | 1.49 at 0.01, 0.55 | 0.0116 (gm_d5) |
| L | pmos | gm_d5 | 0.033 | 0.44 at 0.01, 0.57 | 0.0131 (gm_d1) |
| L | pmos | gm_ids | 0.016 | 0.22 at 0.25, 0.05 | - |
| SL | nmos | gm_ac | 0.021 | 0.29 at 0.21, 0.05 | 0.0147 (gm_d1) |
| SL | nmos | gm_d1 | 0.026 | 0.29 at 0.21, 0.05 | 0.0101 (gm_d5) |
| SL | nmos | gm_d2 | 0.022 | 0.29 at 0.21, 0.05 | 0.0091 (gm_d5) |
| SL | nmos | gm_d5 | 0.021 | 0.29 at 0.21, 0.05 | 0.0101 (gm_d1) |
| SL | nmos | gm_ids | 0.021 | 0.29 at 0.21, 0.05 | - |
| SL | pmos | gm_ac | 0.016 | 0.22 at 0.19, 0.05 | 0.0129 (gm_d5) |
| SL | pmos | gm_d1 | 0.021 | 0.22 at 0.19, 0.05 | 0.0125 (gm_d5) |
| SL | pmos | gm_d2 | 0.017 | 0.22 at 0.19, 0.05 | 0.0112 (gm_d5) |
| SL | pmos | gm_d5 | 0.016 | 0.22 at 0.19, 0.05 | 0.0125 (gm_d1) |
| SL | pmos | gm_ids | 0.016 | 0.22 at 0.19, 0.05 | - |

## Largest disagreements

The three points of each device where a difference strays furthest from gm_ac:

| Flavour | Device | Vgs, Vds (V) | gm_ac/Id (1/V) | gm_d1/Id | gm_d2/Id | gm_d5/Id | Largest difference from gm_ac (%) |
|---|---|---|---|---|---|---|---|
| R | nmos | 0.01, 0.55 | 30.12 | 20.98 | 26.22 | 29.37 | 30.3 |
| R | nmos | 0.01, 0.39 | 34.61 | 40.91 | 34.09 | 34.55 | 18.2 |
| R | nmos | 0.01, 0.53 | 30.74 | 36.23 | 32.61 | 31.16 | 17.9 |
| R | pmos | 0.01, 0.65 | 38.33 | 43.78 | 36.87 | 39.63 | 14.2 |
| R | pmos | 0.01, 0.27 | 38.16 | 33.21 | 39.67 | 37.64 | 13.0 |
| R | pmos | 0.01, 0.53 | 38.11 | 34.57 | 37.23 | 38.83 | 9.3 |
| L | nmos | 0.01, 0.57 | 36.84 | 36.22 | 37.18 | 36.99 | 1.7 |
| L | nmos | 0.01, 0.53 | 37.02 | 37.52 | 37.02 | 37.38 | 1.3 |
| L | nmos | 0.03, 0.67 | 36.95 | 37.39 | 36.96 | 37.19 | 1.2 |
| L | pmos | 0.01, 0.51 | 38.19 | 38.54 | 38.14 | 38.36 | 0.9 |
| L | pmos | 0.01, 0.57 | 38.18 | 38.10 | 37.84 | 38.35 | 0.9 |
| L | pmos | 0.01, 0.65 | 38.16 | 38.04 | 38.04 | 38.50 | 0.9 |
| SL | nmos | 0.01, 0.51 | 37.46 | 37.44 | 37.49 | 37.69 | 0.6 |
| SL | nmos | 0.01, 0.59 | 37.35 | 37.34 | 37.39 | 37.58 | 0.6 |
| SL | nmos | 0.01, 0.27 | 37.75 | 37.71 | 37.76 | 37.98 | 0.6 |
| SL | pmos | 0.01, 0.29 | 37.93 | 37.95 | 37.97 | 38.16 | 0.6 |
| SL | pmos | 0.01, 0.07 | 38.02 | 38.02 | 38.06 | 38.25 | 0.6 |
| SL | pmos | 0.01, 0.47 | 37.81 | 37.78 | 37.85 | 38.04 | 0.6 |

## Choice

A reference is chosen when its RMS noise is below the limit on every device and it agrees with the differences in strong inversion within the limit; of those, the least noisy is taken. The device fits score gm/Id against the chosen reference, always on the drain terminal current.

| Reference | Largest RMS noise (%), limit 1.0 | Largest disagreement in strong inversion (%), limit 0.1 | Choice |
|---|---|---|---|
| gm_ac | 0.086 | 0.0147 | chosen |
| gm_d1 | 2.528 | 0.0131 | not chosen |
| gm_d2 | 1.158 | 0.0116 | not chosen |
| gm_d5 | 0.406 | 0.0131 | not chosen |
