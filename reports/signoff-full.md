# Sign-off summary

Summary of `build/signoff/ervolt/report.json`, verdict OPEN, written by `bin/ervolt report` on 2026-12-20, at commit c5408cb.

## Worst delay and slew error per flavour

| Flavour | Figure | Place | Worst error | Share of bound | Item |
|---|---|---|---|---|---|
| L | delay | between | -2.40 % (-1.46 ps) | 0.48 | NAND2xp5_ASAP7_75t_L/tt0p70/delay/B-Y/fall/between |
| L | delay | grid | +0.48 % (+0.23 ps) | 0.10 | INVx1_ASAP7_75t_L/tt0p70/delay/A-Y/fall |
| L | slew | between | -2.48 % (-2.34 ps) | 0.50 | NAND2xp5_ASAP7_75t_L/tt0p70/slew/B-Y/fall/between |
| L | slew | grid | -1.33 % (-0.89 ps) | 0.27 | INVx1_ASAP7_75t_L/tt0p70/slew/A-Y/fall |
| R | delay | between | -2.45 % (-1.21 ps) | 0.49 | AOI22xp5_ASAP7_75t_R/tt0p70/delay/B1-Y@(!A1&!A2&B2)/rise/between |
| R | delay | grid | -0.55 % (-0.42 ps) | 0.11 | NAND2xp5_ASAP7_75t_R/tt0p70/delay/B-Y/rise |
| R | slew | between | -2.69 % (-2.09 ps) | 0.54 | AOI22xp5_ASAP7_75t_R/tt0p70/slew/A2-Y@(A1&B2&!B1)/fall/between |
| R | slew | grid | -1.31 % (-0.55 ps) | 0.26 | AOI22xp5_ASAP7_75t_R/tt0p70/slew/A2-Y@(A1&!B2&B1)/rise |
| SL | delay | between | -2.20 % (-0.94 ps) | 0.44 | NAND3xp33_ASAP7_75t_SL/tt0p70/delay/A-Y/rise/between |
| SL | delay | grid | -0.55 % (-0.72 ps) | 0.11 | AOI22xp5_ASAP7_75t_SL/tt0p70/delay/A2-Y/rise |
| SL | slew | between | -1.65 % (-1.38 ps) | 0.33 | OAI21xp5_ASAP7_75t_SL/tt0p70/slew/A1-Y/fall/between |
| SL | slew | grid | -0.96 % (-0.92 ps) | 0.19 | AOI22xp5_ASAP7_75t_SL/tt0p70/slew/A2-Y@(A1&B2&!B1)/fall |

## Worst error per cell

| Cell | Flavour | Delay, grid | Delay, between | Slew, grid | Slew, between | Arcs items passed |
|---|---|---|---|---|---|---|
| AOI22xp5 | R | -0.38 % (-0.38 ps) | -2.45 % (-1.21 ps) | -1.31 % (-0.55 ps) | -2.69 % (-2.09 ps) | 137 of 137 |
| AOI22xp5 | L | +0.42 % (+0.20 ps) | -2.32 % (-1.15 ps) | -1.10 % (-0.73 ps) | -2.33 % (-2.19 ps) | 137 of 137 |
| AOI22xp5 | SL | -0.55 % (-0.72 ps) | -2.39 % (-0.88 ps) | -0.96 % (-0.92 ps) | -1.53 % (-1.06 ps) | 137 of 137 |
| BUFx8 | R | +0.16 % (+0.11 ps) | -1.35 % (-1.01 ps) | -1.25 % (-0.31 ps) | -1.85 % (-0.46 ps) | 13 of 13 |
| BUFx8 | L | +0.20 % (+0.06 ps) | -1.10 % (-0.40 ps) | -0.80 % (-0.10 ps) | -0.94 % (-0.15 ps) | 13 of 13 |
| BUFx8 | SL | -0.08 % (-0.01 ps) | -0.45 % (-0.55 ps) | -0.76 % (-0.18 ps) | +0.21 % (+0.14 ps) | 13 of 13 |
| FAx1 | R | +0.32 % (+0.13 ps) | -2.39 % (-2.63 ps) | -0.74 % (-0.33 ps) | -1.60 % (-1.65 ps) | 261 of 261 |
| FAx1 | L | +0.41 % (+0.15 ps) | -1.79 % (-0.89 ps) | -0.65 % (-0.32 ps) | -1.26 % (-1.42 ps) | 261 of 261 |
| FAx1 | SL | -0.45 % (-0.91 ps) | -1.97 % (-0.73 ps) | -0.85 % (-0.26 ps) | -1.04 % (-0.92 ps) | 249 of 249 |
| INVx1 | R | +0.57 % (+0.15 ps) | -0.39 % (-0.04 ps) | -1.14 % (-0.35 ps) | +0.31 % (+0.75 ps) | 13 of 13 |
| INVx1 | L | +0.48 % (+0.23 ps) | -1.88 % (-0.16 ps) | -1.33 % (-0.89 ps) | +0.31 % (+0.06 ps) | 13 of 13 |
| INVx1 | SL | -0.25 % (-0.04 ps) | -1.84 % (-0.13 ps) | -0.18 % (-0.06 ps) | +0.40 % (+0.13 ps) | 13 of 13 |
| NAND2xp5 | R | -0.55 % (-0.42 ps) | -2.41 % (-1.25 ps) | -0.80 % (-0.18 ps) | -2.36 % (-1.21 ps) | 23 of 23 |
| NAND2xp5 | L | -0.26 % (-0.08 ps) | -2.40 % (-1.46 ps) | -0.53 % (-0.50 ps) | -2.48 % (-2.34 ps) | 22 of 22 |
| NAND2xp5 | SL | -0.25 % (-0.14 ps) | -3.75 % (-0.58 ps) | -0.49 % (-0.32 ps) | -1.53 % (-1.09 ps) | 22 of 22 |
| NAND3xp33 | R | -0.36 % (-0.27 ps) | -1.95 % (-1.19 ps) | -0.71 % (-1.12 ps) | -2.63 % (-1.71 ps) | 32 of 32 |
| NAND3xp33 | L | -0.23 % (-0.10 ps) | -2.21 % (-2.53 ps) | -0.72 % (-0.21 ps) | -1.89 % (-0.92 ps) | 32 of 32 |
| NAND3xp33 | SL | -0.36 % (-0.40 ps) | -2.20 % (-0.94 ps) | -0.41 % (-0.97 ps) | -1.56 % (-1.25 ps) | 32 of 32 |
| OAI21xp5 | R | -0.25 % (-0.11 ps) | -1.91 % (-1.09 ps) | -0.72 % (-0.36 ps) | -2.82 % (-0.86 ps) | 56 of 56 |
| OAI21xp5 | L | -0.36 % (-0.19 ps) | -2.09 % (-0.89 ps) | -0.72 % (-0.30 ps) | -2.19 % (-1.27 ps) | 56 of 56 |
| OAI21xp5 | SL | -0.50 % (-0.68 ps) | -1.47 % (-0.50 ps) | -0.57 % (-0.26 ps) | -1.65 % (-1.38 ps) | 56 of 56 |
| XNOR2xp5 | R | -0.30 % (-0.49 ps) | -1.72 % (-1.90 ps) | -0.66 % (-0.30 ps) | -0.67 % (-0.18 ps) | 71 of 71 |
| XNOR2xp5 | L | -0.43 % (-0.19 ps) | -2.01 % (-1.67 ps) | -0.64 % (-1.13 ps) | -2.08 % (-2.34 ps) | 70 of 70 |
| XNOR2xp5 | SL | -0.39 % (-0.30 ps) | -1.18 % (-0.46 ps) | -0.65 % (-0.30 ps) | -1.28 % (-0.77 ps) | 71 of 71 |

## Kit median

| Figure | Value |
|---|---|
| kit_median_error_tt0p70_plain_pct | 2.34 % |

| Reference item | Result |
|---|---|
| tt0p70/plain | pass: 2.3421 % (at most 25), the median of 37632 entries; NAND3xp33_ASAP7_75t_R is furthest, at 3.11% |

## Planted faults

| Fault | Result |
|---|---|
| sl_uses_r_models | pass: caught by arcs:INVx1_ASAP7_75t_SL/tt0p70/delay/A-Y/rise: the table gives 9.771 ps at slew 5 ps (a straight ramp), load 1.44 fF; ngspice 7.008 ps (+39.4%, allowed 2 ps) from A=1 |

## Run counts

| Set | Corner | Jobs | Grid points | Edges | Transients | Transients per edge | Most per edge |
|---|---|---|---|---|---|---|---|
| full | tt0p70 | 24 | 6762 | 13524 | 14179 | 1.05 | XNOR2xp5_ASAP7_75t_SL (1.23) |

One transient measures one edge of a grid point, so the floor is 1.0 transient per edge.
