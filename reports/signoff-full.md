# Sign-off summary

Summary of `build/signoff/ervolt/report.json`, verdict OPEN, written by `bin/ervolt report` on 2026-12-20, at commit a7e631e.

## Worst delay and slew error per flavour

| Flavour | Figure | Place | Worst error | Share of bound | Item |
|---|---|---|---|---|---|
| L | delay | between | -2.41 % (-1.47 ps) | 0.48 | NAND2xp5_ASAP7_75t_L/tt0p70/delay/B-Y/fall/between |
| L | delay | grid | -5.26 % (-1.16 ps) | 0.58 | FAx1_ASAP7_75t_L/tt0p70/delay/A-SN~neg/rise |
| L | slew | between | -2.40 % (-2.26 ps) | 0.48 | NAND2xp5_ASAP7_75t_L/tt0p70/slew/B-Y/fall/between |
| L | slew | grid | -1.17 % (-0.78 ps) | 0.23 | INVx1_ASAP7_75t_L/tt0p70/slew/A-Y/fall |
| R | delay | between | -4.03 % (-1.82 ps) | 0.81 | FAx1_ASAP7_75t_R/tt0p70/delay/B-CON@(A&!CI)/rise/between |
| R | delay | grid | -3.47 % (-1.34 ps) | 0.67 | FAx1_ASAP7_75t_R/tt0p70/delay/CI-SN@(A&B)/rise |
| R | slew | between | -2.48 % (-1.92 ps) | 0.50 | AOI22xp5_ASAP7_75t_R/tt0p70/slew/A2-Y@(A1&B2&!B1)/fall/between |
| R | slew | grid | +1.70 % (+0.71 ps) | 0.34 | FAx1_ASAP7_75t_R/tt0p70/slew/A-SN@(B&CI)/rise |
| SL | delay | between | -2.23 % (-0.95 ps) | 0.45 | NAND3xp33_ASAP7_75t_SL/tt0p70/delay/A-Y/rise/between |
| SL | delay | grid | -1.55 % (-1.56 ps) | 0.31 | FAx1_ASAP7_75t_SL/tt0p70/delay/A-SN@(!B&!CI)/rise |
| SL | slew | between | -1.55 % (-1.29 ps) | 0.31 | OAI21xp5_ASAP7_75t_SL/tt0p70/slew/A1-Y/fall/between |
| SL | slew | grid | +7.20 % (+0.70 ps) | 0.35 | XNOR2xp5_ASAP7_75t_SL/tt0p70/slew/A-Y~pos/rise |

## Worst error per cell

| Cell | Flavour | Delay, grid | Delay, between | Slew, grid | Slew, between | Arcs items passed |
|---|---|---|---|---|---|---|
| AOI22xp5 | R | -1.11 % (-0.29 ps) | -2.48 % (-1.22 ps) | +1.75 % (+0.49 ps) | -2.48 % (-1.92 ps) | 137 of 137 |
| AOI22xp5 | L | -0.78 % (-0.19 ps) | -2.34 % (-1.15 ps) | -0.97 % (-0.89 ps) | -2.24 % (-2.12 ps) | 137 of 137 |
| AOI22xp5 | SL | -0.56 % (-0.72 ps) | -2.41 % (-0.88 ps) | -0.91 % (-0.88 ps) | -1.38 % (-0.96 ps) | 137 of 137 |
| BUFx8 | R | +0.22 % (+0.14 ps) | -1.33 % (-1.00 ps) | -0.16 % (-0.28 ps) | -0.58 % (-0.14 ps) | 13 of 13 |
| BUFx8 | L | +0.21 % (+0.06 ps) | -1.05 % (-0.38 ps) | +2.99 % (+0.38 ps) | +1.58 % (+0.24 ps) | 13 of 13 |
| BUFx8 | SL | +0.15 % (+0.05 ps) | -0.46 % (-0.55 ps) | -0.15 % (-0.02 ps) | +0.27 % (+0.18 ps) | 13 of 13 |
| FAx1 | R | -3.47 % (-1.34 ps) | -4.03 % (-1.82 ps) | +1.70 % (+0.71 ps) | +1.82 % (+1.24 ps) | 261 of 261 |
| FAx1 | L | -5.26 % (-1.16 ps) | -2.34 % (-1.75 ps) | +1.49 % (+0.31 ps) | +1.68 % (+0.91 ps) | 261 of 261 |
| FAx1 | SL | -1.55 % (-1.56 ps) | -1.98 % (-0.90 ps) | +0.95 % (+0.42 ps) | -1.28 % (-1.13 ps) | 249 of 249 |
| INVx1 | R | +0.40 % (+0.10 ps) | -0.44 % (-0.05 ps) | -0.35 % (-0.73 ps) | +0.30 % (+0.74 ps) | 13 of 13 |
| INVx1 | L | +0.46 % (+0.22 ps) | -1.96 % (-0.16 ps) | -1.17 % (-0.78 ps) | +1.03 % (+0.10 ps) | 13 of 13 |
| INVx1 | SL | -0.25 % (-0.04 ps) | -1.89 % (-0.13 ps) | -0.19 % (-0.06 ps) | +0.45 % (+0.14 ps) | 13 of 13 |
| NAND2xp5 | R | -0.55 % (-0.42 ps) | -2.43 % (-1.26 ps) | +0.48 % (+0.11 ps) | -2.08 % (-1.07 ps) | 23 of 23 |
| NAND2xp5 | L | -0.25 % (-0.08 ps) | -2.41 % (-1.47 ps) | -0.47 % (-0.45 ps) | -2.40 % (-2.26 ps) | 22 of 22 |
| NAND2xp5 | SL | -0.25 % (-0.14 ps) | -3.86 % (-0.59 ps) | -0.40 % (-0.26 ps) | -1.43 % (-1.02 ps) | 22 of 22 |
| NAND3xp33 | R | -0.36 % (-0.27 ps) | -1.97 % (-1.20 ps) | -0.71 % (-1.13 ps) | -2.40 % (-1.56 ps) | 32 of 32 |
| NAND3xp33 | L | -0.27 % (-0.12 ps) | -2.21 % (-2.53 ps) | +0.24 % (+0.07 ps) | -1.55 % (-0.76 ps) | 32 of 32 |
| NAND3xp33 | SL | -0.36 % (-0.40 ps) | -2.23 % (-0.95 ps) | -0.41 % (-0.98 ps) | -1.46 % (-1.18 ps) | 32 of 32 |
| OAI21xp5 | R | -1.36 % (-0.15 ps) | -1.96 % (-1.12 ps) | -0.65 % (-0.32 ps) | -1.73 % (-1.11 ps) | 56 of 56 |
| OAI21xp5 | L | -0.38 % (-0.20 ps) | -2.10 % (-0.89 ps) | +1.03 % (+0.21 ps) | -1.98 % (-1.15 ps) | 56 of 56 |
| OAI21xp5 | SL | -0.50 % (-0.68 ps) | -1.54 % (-0.53 ps) | +1.03 % (+0.22 ps) | -1.55 % (-1.29 ps) | 56 of 56 |
| XNOR2xp5 | R | -0.54 % (-0.47 ps) | -1.72 % (-1.90 ps) | +1.25 % (+0.22 ps) | +0.89 % (+0.31 ps) | 71 of 71 |
| XNOR2xp5 | L | -0.58 % (-0.40 ps) | -2.01 % (-1.67 ps) | +1.58 % (+0.27 ps) | -2.03 % (-2.28 ps) | 70 of 70 |
| XNOR2xp5 | SL | -0.45 % (-0.35 ps) | -1.18 % (-0.46 ps) | +7.20 % (+0.70 ps) | -1.13 % (-0.67 ps) | 71 of 71 |

## Kit median

| Figure | Value |
|---|---|
| kit_median_error_tt0p70_plain_pct | 2.33 % |

| Reference item | Result |
|---|---|
| tt0p70/plain | pass: 2.3263 % (at most 25), the median of 37632 entries; FAx1_ASAP7_75t_R is furthest, at 3.02% |

## Planted faults

| Fault | Result |
|---|---|
| sl_uses_r_models | pass: caught by arcs:INVx1_ASAP7_75t_SL/tt0p70/delay/A-Y/rise: the table gives 9.77 ps at slew 5 ps (a straight ramp), load 1.44 fF; ngspice 7.008 ps (+39.4%, allowed 2 ps) from A=1 |

## Run counts

| Set | Corners | Jobs | Grid points | Transients | Transients per grid point | Most per grid point |
|---|---|---|---|---|---|---|
| full | tt0p70 | 24 | 6762 | 6867 | 1.02 | FAx1_ASAP7_75t_R tt0p70 (1.12) |

One transient measures both edges of a grid point, so the floor is 1.0 transient per grid point.
