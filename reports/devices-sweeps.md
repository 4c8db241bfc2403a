# Device sweeps

Written by `bin/ervolt sweep-report` from the sweeps in `build/devices/`. Do not edit it by hand.

Each flavour's n and p devices in each process (one fin, the channel length drawn in the kit's cells, source and bulk grounded) were swept in one ngspice session with the process's cards at its kit temperature (tt at 25 C, ss at 100 C, ff at 0 C), with abstol 1e-16 A, reltol 1e-6 and gmin 1e-15 S. The training grid takes Vgs from 0 to 700 mV in 20 mV steps, and Vds from 2 to 8 mV in 2 mV steps and from 20 to 700 mV in 20 mV steps, and the held-out grid Vgs from 10 to 690 mV in 20 mV steps, and Vds from 1 to 7 mV in 2 mV steps and from 10 to 690 mV in 20 mV steps. Voltages and currents below are magnitudes.

## On-current and leakage

Ion is the drain current at Vgs = Vds = 0.700 V. The shares are the largest, over Vds, of each current in the drain terminal current at Vgs = 0 V: GIDL (the model's igidl), gate tunnelling at the drain (igd), and all current that is not the channel current (drain current less ids).

| Process | Flavour | Device | Ion (uA) | GIDL share | Gate share | Non-channel share |
|---|---|---|---|---|---|---|
| tt | R | nmos | 35.87 | 36.4 % at Vds = 0.70 V | 2.0 % at Vds = 0.70 V | 38.2 % at Vds = 0.70 V |
| tt | R | pmos | 31.86 | 0 | 0.1 % at Vds = 0.70 V | 1.0 % at Vds = 0.26 V |
| tt | L | nmos | 43.34 | 3.9 % at Vds = 0.70 V | 0.2 % at Vds = 0.70 V | 4.1 % at Vds = 0.70 V |
| tt | L | pmos | 38.92 | 0 | 0.0 % at Vds = 0.24 V | 0.1 % at Vds = 0.52 V |
| tt | SL | nmos | 49.12 | 0.4 % at Vds = 0.70 V | 0.0 % at Vds = 0.70 V | 0.4 % at Vds = 0.70 V |
| tt | SL | pmos | 44.75 | 0 | 0.0 % at Vds = 0.22 V | 0.0 % at Vds = 0.70 V |
| ss | R | nmos | 26.82 | 3.1 % at Vds = 0.70 V | 0.4 % at Vds = 0.70 V | 3.5 % at Vds = 0.70 V |
| ss | R | pmos | 22.49 | 0 | 0.0 % at Vds = 0.70 V | 0.0 % at Vds = 0.26 V |
| ss | L | nmos | 32.70 | 0.4 % at Vds = 0.70 V | 0.0 % at Vds = 0.70 V | 0.4 % at Vds = 0.70 V |
| ss | L | pmos | 27.56 | 0 | 0.0 % at Vds = 0.70 V | 0.0 % at Vds = 0.64 V |
| ss | SL | nmos | 37.32 | 0.0 % at Vds = 0.70 V | 0.0 % at Vds = 0.70 V | 0.1 % at Vds = 0.70 V |
| ss | SL | pmos | 31.79 | 0 | 0.0 % at Vds = 0.24 V | 0.0 % at Vds = 0.60 V |
| ff | R | nmos | 47.10 | 66.4 % at Vds = 0.70 V | 2.2 % at Vds = 0.70 V | 68.6 % at Vds = 0.70 V |
| ff | R | pmos | 43.22 | 0 | 0.2 % at Vds = 0.22 V | 3.2 % at Vds = 0.62 V |
| ff | L | nmos | 56.55 | 10.5 % at Vds = 0.70 V | 0.3 % at Vds = 0.70 V | 10.7 % at Vds = 0.70 V |
| ff | L | pmos | 52.52 | 0 | 0.0 % at Vds = 0.22 V | 0.4 % at Vds = 0.26 V |
| ff | SL | nmos | 63.83 | 0.8 % at Vds = 0.70 V | 0.0 % at Vds = 0.70 V | 0.9 % at Vds = 0.70 V |
| ff | SL | pmos | 60.26 | 0 | 0.0 % at Vds = 0.20 V | 0.0 % at Vds = 0.16 V |

## gm references

Every held-out point carries four references for the transconductance of the drain terminal current: a low-frequency AC analysis (gm_ac, the real part of the drain current at 1 Hz per volt of gate) and central differences over +-1, +-2 and +-5 mV (gm_d1, gm_d2, gm_d5) from the same sweeps with the gate grid shifted by those voltages. gm_ids is the model's own gm of its channel current over ids, which is not the terminal current and is listed only to compare the noise.

The noise of a reference is its scatter in gm/Id about a cubic through its four neighbours along Vds (two either side), as an RMS over every held-out point that has those neighbours. The worst scatter is listed with its bias. Part of that scatter is true curvature, where GIDL sets in at the lowest Vgs. Strong inversion is Vgs at least 0.2 V past the model's threshold, where the worst disagreement with the other differences is listed.

| Process | Flavour | Device | Reference | Noise, RMS (%) | Worst scatter (%) at Vgs, Vds (V) | Strong inversion, worst disagreement (%) |
|---|---|---|---|---|---|---|
| tt | R | nmos | gm_ac | 0.084 | 0.98 at 0.01, 0.65 | 0.0091 (gm_d5) |
| tt | R | nmos | gm_d1 | 2.218 | 30.35 at 0.01, 0.53 | 0.0087 (gm_d5) |
| tt | R | nmos | gm_d2 | 0.924 | 13.59 at 0.01, 0.47 | 0.0076 (gm_d5) |
| tt | R | nmos | gm_d5 | 0.409 | 4.16 at 0.01, 0.57 | 0.0087 (gm_d1) |
| tt | R | nmos | gm_ids | 0.021 | 0.27 at 0.33, 0.05 | - |
| tt | R | pmos | gm_ac | 0.067 | 0.92 at 0.01, 0.27 | 0.0121 (gm_d5) |
| tt | R | pmos | gm_d1 | 1.068 | 14.37 at 0.01, 0.53 | 0.0116 (gm_d5) |
| tt | R | pmos | gm_d2 | 0.515 | 6.08 at 0.01, 0.35 | 0.0102 (gm_d5) |
| tt | R | pmos | gm_d5 | 0.198 | 1.82 at 0.01, 0.27 | 0.0116 (gm_d1) |
| tt | R | pmos | gm_ids | 0.016 | 0.22 at 0.31, 0.05 | - |
| tt | L | nmos | gm_ac | 0.022 | 0.29 at 0.27, 0.05 | 0.0082 (gm_d5) |
| tt | L | nmos | gm_d1 | 0.143 | 1.80 at 0.01, 0.35 | 0.0079 (gm_d5) |
| tt | L | nmos | gm_d2 | 0.104 | 1.45 at 0.01, 0.57 | 0.0069 (gm_d5) |
| tt | L | nmos | gm_d5 | 0.035 | 0.44 at 0.01, 0.55 | 0.0079 (gm_d1) |
| tt | L | nmos | gm_ids | 0.021 | 0.29 at 0.27, 0.05 | - |
| tt | L | pmos | gm_ac | 0.018 | 0.22 at 0.25, 0.05 | 0.0122 (gm_d5) |
| tt | L | pmos | gm_d1 | 0.109 | 1.43 at 0.01, 0.17 | 0.0117 (gm_d5) |
| tt | L | pmos | gm_d2 | 0.084 | 1.55 at 0.01, 0.55 | 0.0102 (gm_d5) |
| tt | L | pmos | gm_d5 | 0.030 | 0.30 at 0.01, 0.55 | 0.0117 (gm_d1) |
| tt | L | pmos | gm_ids | 0.016 | 0.22 at 0.25, 0.05 | - |
| tt | SL | nmos | gm_ac | 0.021 | 0.29 at 0.21, 0.05 | 0.0087 (gm_d5) |
| tt | SL | nmos | gm_d1 | 0.028 | 0.29 at 0.21, 0.05 | 0.0083 (gm_d5) |
| tt | SL | nmos | gm_d2 | 0.022 | 0.29 at 0.21, 0.05 | 0.0073 (gm_d5) |
| tt | SL | nmos | gm_d5 | 0.021 | 0.29 at 0.21, 0.05 | 0.0083 (gm_d1) |
| tt | SL | nmos | gm_ids | 0.021 | 0.29 at 0.21, 0.05 | - |
| tt | SL | pmos | gm_ac | 0.016 | 0.22 at 0.19, 0.05 | 0.0121 (gm_d5) |
| tt | SL | pmos | gm_d1 | 0.020 | 0.22 at 0.19, 0.05 | 0.0116 (gm_d5) |
| tt | SL | pmos | gm_d2 | 0.017 | 0.22 at 0.19, 0.05 | 0.0102 (gm_d5) |
| tt | SL | pmos | gm_d5 | 0.016 | 0.22 at 0.19, 0.05 | 0.0116 (gm_d1) |
| tt | SL | pmos | gm_ids | 0.016 | 0.22 at 0.19, 0.05 | - |
| ss | R | nmos | gm_ac | 0.015 | 0.14 at 0.35, 0.07 | 0.0078 (gm_d5) |
| ss | R | nmos | gm_d1 | 0.196 | 2.46 at 0.01, 0.63 | 0.0076 (gm_d5) |
| ss | R | nmos | gm_d2 | 0.115 | 1.56 at 0.01, 0.55 | 0.0066 (gm_d5) |
| ss | R | nmos | gm_d5 | 0.039 | 0.46 at 0.01, 0.51 | 0.0076 (gm_d1) |
| ss | R | nmos | gm_ids | 0.013 | 0.14 at 0.35, 0.07 | - |
| ss | R | pmos | gm_ac | 0.010 | 0.12 at 0.25, 0.05 | 0.0096 (gm_d5) |
| ss | R | pmos | gm_d1 | 0.054 | 0.84 at 0.01, 0.53 | 0.0093 (gm_d5) |
| ss | R | pmos | gm_d2 | 0.032 | 0.33 at 0.01, 0.63 | 0.0081 (gm_d5) |
| ss | R | pmos | gm_d5 | 0.017 | 0.13 at 0.01, 0.47 | 0.0093 (gm_d1) |
| ss | R | pmos | gm_ids | 0.010 | 0.12 at 0.25, 0.05 | - |
| ss | L | nmos | gm_ac | 0.013 | 0.14 at 0.29, 0.07 | 0.0081 (gm_d5) |
| ss | L | nmos | gm_d1 | 0.025 | 0.20 at 0.01, 0.57 | 0.0077 (gm_d5) |
| ss | L | nmos | gm_d2 | 0.016 | 0.14 at 0.29, 0.07 | 0.0068 (gm_d5) |
| ss | L | nmos | gm_d5 | 0.014 | 0.14 at 0.29, 0.07 | 0.0077 (gm_d1) |
| ss | L | nmos | gm_ids | 0.013 | 0.14 at 0.29, 0.07 | - |
| ss | L | pmos | gm_ac | 0.010 | 0.12 at 0.21, 0.05 | 0.0097 (gm_d5) |
| ss | L | pmos | gm_d1 | 0.016 | 0.18 at 0.01, 0.55 | 0.0094 (gm_d5) |
| ss | L | pmos | gm_d2 | 0.011 | 0.12 at 0.21, 0.05 | 0.0082 (gm_d5) |
| ss | L | pmos | gm_d5 | 0.010 | 0.12 at 0.21, 0.05 | 0.0094 (gm_d1) |
| ss | L | pmos | gm_ids | 0.010 | 0.12 at 0.21, 0.05 | - |
| ss | SL | nmos | gm_ac | 0.013 | 0.14 at 0.23, 0.07 | 0.0077 (gm_d5) |
| ss | SL | nmos | gm_d1 | 0.014 | 0.14 at 0.23, 0.07 | 0.0074 (gm_d5) |
| ss | SL | nmos | gm_d2 | 0.014 | 0.14 at 0.23, 0.07 | 0.0064 (gm_d5) |
| ss | SL | nmos | gm_d5 | 0.013 | 0.14 at 0.23, 0.07 | 0.0074 (gm_d1) |
| ss | SL | nmos | gm_ids | 0.013 | 0.14 at 0.23, 0.07 | - |
| ss | SL | pmos | gm_ac | 0.010 | 0.12 at 0.15, 0.05 | 0.0097 (gm_d5) |
| ss | SL | pmos | gm_d1 | 0.010 | 0.12 at 0.15, 0.05 | 0.0094 (gm_d5) |
| ss | SL | pmos | gm_d2 | 0.010 | 0.12 at 0.15, 0.05 | 0.0082 (gm_d5) |
| ss | SL | pmos | gm_d5 | 0.010 | 0.12 at 0.15, 0.05 | 0.0094 (gm_d1) |
| ss | SL | pmos | gm_ids | 0.010 | 0.12 at 0.15, 0.05 | - |
| ff | R | nmos | gm_ac | 0.199 | 2.29 at 0.01, 0.29 | 0.0113 (gm_d5) |
| ff | R | nmos | gm_d1 | 5.325 | 80.27 at 0.01, 0.51 | 0.0109 (gm_d5) |
| ff | R | nmos | gm_d2 | 2.611 | 44.21 at 0.01, 0.53 | 0.0095 (gm_d5) |
| ff | R | nmos | gm_d5 | 0.646 | 7.82 at 0.01, 0.27 | 0.0109 (gm_d1) |
| ff | R | nmos | gm_ids | 0.024 | 0.36 at 0.35, 0.05 | - |
| ff | R | pmos | gm_ac | 0.230 | 2.37 at 0.01, 0.39 | 0.0129 (gm_d5) |
| ff | R | pmos | gm_d1 | 3.781 | 66.05 at 0.01, 0.65 | 0.0124 (gm_d5) |
| ff | R | pmos | gm_d2 | 1.402 | 14.74 at 0.01, 0.53 | 0.0109 (gm_d5) |
| ff | R | pmos | gm_d5 | 0.943 | 13.82 at 0.01, 0.49 | 0.0124 (gm_d1) |
| ff | R | pmos | gm_ids | 0.019 | 0.27 at 0.33, 0.05 | - |
| ff | L | nmos | gm_ac | 0.027 | 0.35 at 0.27, 0.05 | 0.0118 (gm_d5) |
| ff | L | nmos | gm_d1 | 0.308 | 4.86 at 0.01, 0.65 | 0.0113 (gm_d5) |
| ff | L | nmos | gm_d2 | 0.134 | 1.30 at 0.01, 0.33 | 0.0099 (gm_d5) |
| ff | L | nmos | gm_d5 | 0.074 | 1.37 at 0.01, 0.53 | 0.0113 (gm_d1) |
| ff | L | nmos | gm_ids | 0.024 | 0.35 at 0.27, 0.05 | - |
| ff | L | pmos | gm_ac | 0.034 | 0.30 at 0.01, 0.55 | 0.0130 (gm_d5) |
| ff | L | pmos | gm_d1 | 0.379 | 6.98 at 0.01, 0.57 | 0.0125 (gm_d5) |
| ff | L | pmos | gm_d2 | 0.181 | 2.40 at 0.01, 0.57 | 0.0109 (gm_d5) |
| ff | L | pmos | gm_d5 | 0.079 | 0.88 at 0.01, 0.63 | 0.0125 (gm_d1) |
| ff | L | pmos | gm_ids | 0.019 | 0.26 at 0.27, 0.05 | - |
| ff | SL | nmos | gm_ac | 0.024 | 0.35 at 0.21, 0.05 | 0.0121 (gm_d5) |
| ff | SL | nmos | gm_d1 | 0.035 | 0.37 at 0.01, 0.63 | 0.0116 (gm_d5) |
| ff | SL | nmos | gm_d2 | 0.028 | 0.35 at 0.21, 0.05 | 0.0101 (gm_d5) |
| ff | SL | nmos | gm_d5 | 0.025 | 0.35 at 0.21, 0.05 | 0.0116 (gm_d1) |
| ff | SL | nmos | gm_ids | 0.024 | 0.35 at 0.21, 0.05 | - |
| ff | SL | pmos | gm_ac | 0.019 | 0.26 at 0.21, 0.05 | 0.0128 (gm_d5) |
| ff | SL | pmos | gm_d1 | 0.029 | 0.26 at 0.21, 0.05 | 0.0123 (gm_d5) |
| ff | SL | pmos | gm_d2 | 0.025 | 0.26 at 0.21, 0.05 | 0.0108 (gm_d5) |
| ff | SL | pmos | gm_d5 | 0.021 | 0.26 at 0.21, 0.05 | 0.0123 (gm_d1) |
| ff | SL | pmos | gm_ids | 0.019 | 0.26 at 0.21, 0.05 | - |

## Largest disagreements

The three points of each device where a difference strays furthest from gm_ac:

| Process | Flavour | Device | Vgs, Vds (V) | gm_ac/Id (1/V) | gm_d1/Id | gm_d2/Id | gm_d5/Id | Largest difference from gm_ac (%) |
|---|---|---|---|---|---|---|---|---|
| tt | R | nmos | 0.01, 0.27 | 36.85 | 29.41 | 34.76 | 38.50 | 20.2 |
| tt | R | nmos | 0.01, 0.55 | 30.33 | 24.65 | 29.93 | 30.99 | 18.7 |
| tt | R | nmos | 0.01, 0.53 | 30.74 | 36.23 | 30.80 | 31.16 | 17.9 |
| tt | R | pmos | 0.01, 0.53 | 38.11 | 31.91 | 37.23 | 38.83 | 16.3 |
| tt | R | pmos | 0.01, 0.27 | 38.16 | 33.21 | 37.82 | 38.01 | 13.0 |
| tt | R | pmos | 0.01, 0.57 | 38.43 | 43.37 | 38.27 | 38.27 | 12.9 |
| tt | L | nmos | 0.01, 0.33 | 37.66 | 36.99 | 37.97 | 37.86 | 1.8 |
| tt | L | nmos | 0.01, 0.57 | 36.86 | 36.24 | 37.20 | 37.08 | 1.7 |
| tt | L | nmos | 0.01, 0.53 | 37.04 | 37.54 | 37.04 | 37.28 | 1.3 |
| tt | L | pmos | 0.01, 0.17 | 38.28 | 37.90 | 38.38 | 38.53 | 1.0 |
| tt | L | pmos | 0.01, 0.37 | 38.25 | 37.89 | 38.29 | 38.47 | 0.9 |
| tt | L | pmos | 0.01, 0.47 | 38.22 | 37.88 | 38.31 | 38.48 | 0.9 |
| tt | SL | nmos | 0.01, 0.51 | 37.45 | 37.44 | 37.48 | 37.69 | 0.6 |
| tt | SL | nmos | 0.01, 0.57 | 37.38 | 37.43 | 37.42 | 37.60 | 0.6 |
| tt | SL | nmos | 0.01, 0.27 | 37.74 | 37.73 | 37.77 | 37.97 | 0.6 |
| tt | SL | pmos | 0.01, 0.29 | 37.93 | 37.94 | 37.98 | 38.16 | 0.6 |
| tt | SL | pmos | 0.01, 0.61 | 37.72 | 37.74 | 37.75 | 37.94 | 0.6 |
| tt | SL | pmos | 0.01, 0.47 | 37.81 | 37.80 | 37.85 | 38.04 | 0.6 |
| ss | R | nmos | 0.01, 0.61 | 29.42 | 28.88 | 29.33 | 29.54 | 1.9 |
| ss | R | nmos | 0.01, 0.67 | 29.22 | 29.70 | 29.27 | 29.24 | 1.6 |
| ss | R | nmos | 0.01, 0.51 | 29.73 | 30.22 | 29.65 | 29.79 | 1.6 |
| ss | R | pmos | 0.01, 0.63 | 30.50 | 30.27 | 30.57 | 30.63 | 0.7 |
| ss | R | pmos | 0.01, 0.61 | 30.50 | 30.31 | 30.51 | 30.59 | 0.6 |
| ss | R | pmos | 0.01, 0.67 | 30.48 | 30.66 | 30.51 | 30.62 | 0.6 |
| ss | L | nmos | 0.01, 0.59 | 29.90 | 29.90 | 29.89 | 30.04 | 0.4 |
| ss | L | nmos | 0.01, 0.57 | 29.92 | 29.88 | 29.90 | 30.05 | 0.4 |
| ss | L | nmos | 0.01, 0.63 | 29.86 | 29.90 | 29.86 | 29.98 | 0.4 |
| ss | L | pmos | 0.01, 0.29 | 30.22 | 30.22 | 30.23 | 30.33 | 0.4 |
| ss | L | pmos | 0.01, 0.33 | 30.20 | 30.22 | 30.21 | 30.31 | 0.4 |
| ss | L | pmos | 0.01, 0.39 | 30.17 | 30.17 | 30.18 | 30.28 | 0.4 |
| ss | SL | nmos | 0.01, 0.31 | 30.06 | 30.06 | 30.08 | 30.17 | 0.4 |
| ss | SL | nmos | 0.01, 0.09 | 30.22 | 30.23 | 30.24 | 30.33 | 0.4 |
| ss | SL | nmos | 0.01, 0.07 | 30.23 | 30.23 | 30.25 | 30.34 | 0.4 |
| ss | SL | pmos | 0.01, 0.13 | 29.45 | 29.45 | 29.46 | 29.54 | 0.3 |
| ss | SL | pmos | 0.01, 0.11 | 29.45 | 29.45 | 29.47 | 29.55 | 0.3 |
| ss | SL | pmos | 0.01, 0.09 | 29.45 | 29.45 | 29.46 | 29.54 | 0.3 |
| ff | R | nmos | 0.01, 0.65 | 17.66 | 8.85 | 17.70 | 16.81 | 49.9 |
| ff | R | nmos | 0.01, 0.59 | 19.87 | 10.42 | 20.83 | 19.79 | 47.6 |
| ff | R | nmos | 0.01, 0.33 | 35.72 | 51.72 | 34.48 | 37.93 | 44.8 |
| ff | R | pmos | 0.01, 0.29 | 42.86 | 64.29 | 46.43 | 42.86 | 50.0 |
| ff | R | pmos | 0.01, 0.63 | 41.51 | 24.59 | 36.89 | 42.62 | 40.8 |
| ff | R | pmos | 0.01, 0.61 | 41.62 | 25.42 | 38.14 | 42.37 | 38.9 |
| ff | L | nmos | 0.01, 0.67 | 38.01 | 39.14 | 38.31 | 38.04 | 3.0 |
| ff | L | nmos | 0.01, 0.65 | 38.26 | 37.25 | 38.66 | 38.37 | 2.7 |
| ff | L | nmos | 0.01, 0.55 | 39.28 | 38.46 | 39.41 | 39.72 | 2.1 |
| ff | L | pmos | 0.01, 0.59 | 41.68 | 40.20 | 42.31 | 41.89 | 3.6 |
| ff | L | pmos | 0.01, 0.57 | 41.63 | 42.88 | 41.42 | 41.86 | 3.0 |
| ff | L | pmos | 0.01, 0.55 | 41.74 | 40.60 | 42.11 | 41.80 | 2.7 |
| ff | SL | nmos | 0.01, 0.35 | 41.13 | 41.14 | 41.18 | 41.43 | 0.7 |
| ff | SL | nmos | 0.01, 0.59 | 40.73 | 40.71 | 40.81 | 41.02 | 0.7 |
| ff | SL | nmos | 0.01, 0.51 | 40.87 | 40.92 | 40.92 | 41.17 | 0.7 |
| ff | SL | pmos | 0.01, 0.31 | 41.60 | 41.60 | 41.66 | 41.92 | 0.8 |
| ff | SL | pmos | 0.01, 0.55 | 41.49 | 41.57 | 41.48 | 41.81 | 0.8 |
| ff | SL | pmos | 0.01, 0.27 | 41.62 | 41.62 | 41.66 | 41.93 | 0.8 |

## Choice

A reference is chosen when its RMS noise is below the limit on every device and it agrees with the differences in strong inversion within the limit; of those, the least noisy is taken. The device fits score gm/Id against the chosen reference, always on the drain terminal current.

| Reference | Largest RMS noise (%), limit 1.0 | Largest disagreement in strong inversion (%), limit 0.1 | Choice |
|---|---|---|---|
| gm_ac | 0.230 | 0.0130 | chosen |
| gm_d1 | 5.325 | 0.0125 | not chosen |
| gm_d2 | 2.611 | 0.0109 | not chosen |
| gm_d5 | 0.943 | 0.0125 | not chosen |
