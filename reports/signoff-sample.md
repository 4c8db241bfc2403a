# Sign-off summary

Summary of `build/signoff/ervolt/report.json`, verdict OPEN, written by `bin/ervolt report` on 2026-12-20, at commit a7e631e.

## Worst delay and slew error per flavour

| Flavour | Figure | Place | Worst error | Share of bound | Item |
|---|---|---|---|---|---|
| L | delay | between | -2.41 % (-1.47 ps) | 0.48 | NAND2xp5_ASAP7_75t_L/tt0p70/delay/B-Y/fall/between |
| L | delay | grid | -0.58 % (-0.40 ps) | 0.12 | XNOR2xp5_ASAP7_75t_L/tt0p70/delay/B-Y@A/fall |
| L | slew | between | -2.40 % (-2.26 ps) | 0.48 | NAND2xp5_ASAP7_75t_L/tt0p70/slew/B-Y/fall/between |
| L | slew | grid | -1.17 % (-0.78 ps) | 0.23 | INVx1_ASAP7_75t_L/tt0p70/slew/A-Y/fall |
| R | delay | between | -2.43 % (-1.26 ps) | 0.49 | NAND2xp5_ASAP7_75t_R/tt0p70/delay/A-Y/rise/between |
| R | delay | grid | -0.55 % (-0.42 ps) | 0.11 | NAND2xp5_ASAP7_75t_R/tt0p70/delay/B-Y/rise |
| R | slew | between | -2.40 % (-1.56 ps) | 0.48 | NAND3xp33_ASAP7_75t_R/tt0p70/slew/C-Y/rise/between |
| R | slew | grid | -0.71 % (-1.13 ps) | 0.14 | NAND3xp33_ASAP7_75t_R/tt0p70/slew/A-Y/rise |
| SL | delay | between | -2.23 % (-0.95 ps) | 0.45 | NAND3xp33_ASAP7_75t_SL/tt0p70/delay/A-Y/rise/between |
| SL | delay | grid | -0.56 % (-0.72 ps) | 0.11 | AOI22xp5_ASAP7_75t_SL/tt0p70/delay/A1-Y@(A2&B2&!B1)/rise |
| SL | slew | between | -1.46 % (-1.18 ps) | 0.29 | NAND3xp33_ASAP7_75t_SL/tt0p70/slew/A-Y/rise/between |
| SL | slew | grid | +7.20 % (+0.70 ps) | 0.35 | XNOR2xp5_ASAP7_75t_SL/tt0p70/slew/A-Y~pos/rise |

## Worst error per cell

| Cell | Flavour | Delay, grid | Delay, between | Slew, grid | Slew, between | Arcs items passed |
|---|---|---|---|---|---|---|
| AOI22xp5 | SL | -0.56 % (-0.72 ps) | -2.41 % (-0.88 ps) | -0.91 % (-0.88 ps) | -1.38 % (-0.96 ps) | 137 of 137 |
| BUFx8 | R | +0.22 % (+0.14 ps) | -1.33 % (-1.00 ps) | -0.16 % (-0.28 ps) | -0.58 % (-0.14 ps) | 13 of 13 |
| INVx1 | R | +0.40 % (+0.10 ps) | -0.44 % (-0.05 ps) | -0.35 % (-0.73 ps) | +0.30 % (+0.74 ps) | 13 of 13 |
| INVx1 | L | +0.46 % (+0.22 ps) | -1.96 % (-0.16 ps) | -1.17 % (-0.78 ps) | +1.03 % (+0.10 ps) | 13 of 13 |
| INVx1 | SL | -0.25 % (-0.04 ps) | -1.89 % (-0.13 ps) | -0.19 % (-0.06 ps) | +0.45 % (+0.14 ps) | 13 of 13 |
| NAND2xp5 | R | -0.55 % (-0.42 ps) | -2.43 % (-1.26 ps) | +0.48 % (+0.11 ps) | -2.08 % (-1.07 ps) | 23 of 23 |
| NAND2xp5 | L | -0.25 % (-0.08 ps) | -2.41 % (-1.47 ps) | -0.47 % (-0.45 ps) | -2.40 % (-2.26 ps) | 22 of 22 |
| NAND2xp5 | SL | -0.25 % (-0.14 ps) | -3.86 % (-0.59 ps) | -0.40 % (-0.26 ps) | -1.43 % (-1.02 ps) | 22 of 22 |
| NAND3xp33 | R | -0.36 % (-0.27 ps) | -1.97 % (-1.20 ps) | -0.71 % (-1.13 ps) | -2.40 % (-1.56 ps) | 32 of 32 |
| NAND3xp33 | L | -0.27 % (-0.12 ps) | -2.21 % (-2.53 ps) | +0.24 % (+0.07 ps) | -1.55 % (-0.76 ps) | 32 of 32 |
| NAND3xp33 | SL | -0.36 % (-0.40 ps) | -2.23 % (-0.95 ps) | -0.41 % (-0.98 ps) | -1.46 % (-1.18 ps) | 32 of 32 |
| OAI21xp5 | L | -0.38 % (-0.20 ps) | -2.10 % (-0.89 ps) | +1.03 % (+0.21 ps) | -1.98 % (-1.15 ps) | 56 of 56 |
| XNOR2xp5 | R | -0.54 % (-0.47 ps) | -1.72 % (-1.90 ps) | +1.25 % (+0.22 ps) | +0.89 % (+0.31 ps) | 71 of 71 |
| XNOR2xp5 | L | -0.58 % (-0.40 ps) | -2.01 % (-1.67 ps) | +1.58 % (+0.27 ps) | -2.03 % (-2.28 ps) | 70 of 70 |
| XNOR2xp5 | SL | -0.45 % (-0.35 ps) | -1.18 % (-0.46 ps) | +7.20 % (+0.70 ps) | -1.13 % (-0.67 ps) | 71 of 71 |

## Kit median

| Figure | Value |
|---|---|
| kit_median_error_tt0p70_plain_pct | 2.32 % |

| Reference item | Result |
|---|---|
| tt0p70/plain | pass: 2.3153 % (at most 25), the median of 12740 entries; NAND3xp33_ASAP7_75t_R is furthest, at 3.01% |

## Planted faults

| Fault | Result |
|---|---|
| sl_uses_r_models | pass: caught by arcs:INVx1_ASAP7_75t_SL/tt0p70/delay/A-Y/rise: the table gives 9.77 ps at slew 5 ps (a straight ramp), load 1.44 fF; ngspice 7.008 ps (+39.4%, allowed 2 ps) from A=1 |

## Run counts

| Set | Corners | Jobs | Grid points | Transients | Transients per grid point | Most per grid point |
|---|---|---|---|---|---|---|
| sample | tt0p70 | 15 | 2352 | 2352 | 1.00 | every job at 1.00 |

One transient measures both edges of a grid point, so the floor is 1.0 transient per grid point.
