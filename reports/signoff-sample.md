# Sign-off summary

Summary of `build/signoff/ervolt/report.json`, verdict PASS, written by `bin/ervolt report` on 2026-12-21, at commit ccf2f60.

## Worst delay and slew error per flavour

| Flavour | Figure | Place | Worst error | Share of bound | Item |
|---|---|---|---|---|---|
| L | delay | between | -2.68 % (-2.12 ps) | 0.54 | INVx1_ASAP7_75t_L/tt0p65/delay/A-Y/fall/between |
| L | delay | grid | -0.53 % (-1.06 ps) | 0.11 | OAI21xp5_ASAP7_75t_L/tt0p60/delay/A1-Y/rise |
| L | slew | between | -3.06 % (-2.54 ps) | 0.61 | NAND3xp33_ASAP7_75t_L/tt0p60/slew/B-Y/rise/between |
| L | slew | grid | -1.33 % (-0.89 ps) | 0.27 | INVx1_ASAP7_75t_L/tt0p70/slew/A-Y/fall |
| R | delay | between | -2.42 % (-2.98 ps) | 0.48 | NAND2xp5_ASAP7_75t_R/tt0p60/delay/A-Y/rise/between |
| R | delay | grid | +0.83 % (+0.27 ps) | 0.13 | INVx1_ASAP7_75t_R/tt0p65/delay/A-Y/fall |
| R | slew | between | -2.69 % (-2.01 ps) | 0.54 | XNOR2xp5_ASAP7_75t_R/tt0p65/slew/B-Y~neg/rise/between |
| R | slew | grid | -1.00 % (-0.47 ps) | 0.20 | XNOR2xp5_ASAP7_75t_R/tt0p65/slew/B-Y~neg/fall |
| SL | delay | between | -2.59 % (-1.10 ps) | 0.52 | AOI22xp5_ASAP7_75t_SL/tt0p60/delay/B1-Y@(A1&!A2&B2)/fall/between |
| SL | delay | grid | -0.57 % (-0.35 ps) | 0.11 | NAND2xp5_ASAP7_75t_SL/tt0p65/delay/A-Y/rise |
| SL | slew | between | -2.03 % (-2.09 ps) | 0.41 | NAND3xp33_ASAP7_75t_SL/tt0p65/slew/A-Y/rise/between |
| SL | slew | grid | -1.08 % (-0.51 ps) | 0.22 | AOI22xp5_ASAP7_75t_SL/tt0p65/slew/A2-Y@(A1&B2&!B1)/fall |

## Worst error per cell

The share is the worst delay or slew item's error as a share of the 5 % or 2 ps bound.

| Cell | Flavour | Corner | Delay, grid | Delay, between | Slew, grid | Slew, between | Worst share, grid | Worst share, between | Arcs items passed |
|---|---|---|---|---|---|---|---|---|---|
| AOI22xp5 | SL | tt0p70 | -0.55 % (-0.72 ps) | -2.39 % (-0.88 ps) | -0.96 % (-0.92 ps) | -1.50 % (-1.09 ps) | 0.19 | 0.44 | 137 of 137 |
| AOI22xp5 | SL | tt0p65 | -0.55 % (-0.41 ps) | -1.90 % (-1.58 ps) | -1.08 % (-0.51 ps) | -1.89 % (-1.28 ps) | 0.22 | 0.38 | 137 of 137 |
| AOI22xp5 | SL | tt0p60 | -0.45 % (-0.69 ps) | -2.59 % (-1.10 ps) | -0.91 % (-0.42 ps) | -1.77 % (-1.17 ps) | 0.18 | 0.52 | 137 of 137 |
| BUFx8 | R | tt0p70 | +0.16 % (+0.11 ps) | -1.35 % (-1.01 ps) | -1.25 % (-0.31 ps) | -1.85 % (-0.46 ps) | 0.16 | 0.27 | 13 of 13 |
| BUFx8 | R | tt0p65 | -0.17 % (-0.22 ps) | -0.43 % (-0.20 ps) | -0.18 % (-0.45 ps) | -0.45 % (-0.19 ps) | 0.04 | 0.09 | 13 of 13 |
| BUFx8 | R | tt0p60 | -0.17 % (-0.23 ps) | -1.14 % (-1.38 ps) | -0.61 % (-0.11 ps) | -0.42 % (-0.26 ps) | 0.05 | 0.23 | 13 of 13 |
| INVx1 | R | tt0p70 | +0.57 % (+0.15 ps) | -0.39 % (-0.04 ps) | -1.14 % (-0.35 ps) | +0.31 % (+0.75 ps) | 0.18 | 0.06 | 13 of 13 |
| INVx1 | R | tt0p65 | +0.83 % (+0.27 ps) | -0.19 % (-0.13 ps) | -0.89 % (-0.29 ps) | -0.28 % (-0.97 ps) | 0.15 | 0.06 | 13 of 13 |
| INVx1 | R | tt0p60 | -0.51 % (-0.18 ps) | -0.30 % (-0.30 ps) | -0.90 % (-0.62 ps) | -0.32 % (-0.64 ps) | 0.18 | 0.06 | 13 of 13 |
| INVx1 | L | tt0p70 | +0.48 % (+0.23 ps) | -1.88 % (-0.16 ps) | -1.33 % (-0.89 ps) | +0.31 % (+0.06 ps) | 0.27 | 0.08 | 13 of 13 |
| INVx1 | L | tt0p65 | -0.31 % (-0.44 ps) | -2.68 % (-2.12 ps) | -0.83 % (-0.28 ps) | -2.96 % (-3.03 ps) | 0.14 | 0.59 | 13 of 13 |
| INVx1 | L | tt0p60 | -0.52 % (-0.51 ps) | -1.76 % (-2.59 ps) | -0.74 % (-1.55 ps) | +0.65 % (+1.22 ps) | 0.15 | 0.35 | 13 of 13 |
| INVx1 | SL | tt0p70 | -0.25 % (-0.04 ps) | -1.84 % (-0.13 ps) | -0.18 % (-0.06 ps) | +0.40 % (+0.13 ps) | 0.03 | 0.06 | 13 of 13 |
| INVx1 | SL | tt0p65 | -0.55 % (-0.21 ps) | -2.35 % (-0.57 ps) | -0.17 % (-0.11 ps) | -1.30 % (-0.48 ps) | 0.11 | 0.29 | 13 of 13 |
| INVx1 | SL | tt0p60 | +0.69 % (+0.07 ps) | -2.44 % (-0.64 ps) | -1.03 % (-0.22 ps) | -0.99 % (-0.37 ps) | 0.11 | 0.32 | 13 of 13 |
| NAND2xp5 | R | tt0p70 | -0.55 % (-0.42 ps) | -2.41 % (-1.25 ps) | -0.80 % (-0.18 ps) | -2.36 % (-1.21 ps) | 0.11 | 0.48 | 23 of 23 |
| NAND2xp5 | R | tt0p65 | -0.37 % (-0.69 ps) | -2.04 % (-1.79 ps) | -0.90 % (-3.12 ps) | -1.39 % (-1.29 ps) | 0.18 | 0.41 | 22 of 22 |
| NAND2xp5 | R | tt0p60 | +0.23 % (+0.09 ps) | -2.42 % (-2.98 ps) | -0.84 % (-0.27 ps) | -1.16 % (-3.49 ps) | 0.13 | 0.48 | 22 of 22 |
| NAND2xp5 | L | tt0p70 | -0.26 % (-0.08 ps) | -2.40 % (-1.46 ps) | -0.53 % (-0.50 ps) | -2.48 % (-2.34 ps) | 0.11 | 0.50 | 22 of 22 |
| NAND2xp5 | L | tt0p65 | -0.38 % (-0.54 ps) | -2.48 % (-1.31 ps) | -1.38 % (-0.21 ps) | -1.04 % (-0.74 ps) | 0.11 | 0.50 | 23 of 23 |
| NAND2xp5 | L | tt0p60 | -0.28 % (-0.20 ps) | -0.38 % (-0.23 ps) | -0.85 % (-0.33 ps) | -0.65 % (-0.78 ps) | 0.16 | 0.13 | 23 of 23 |
| NAND2xp5 | SL | tt0p70 | -0.25 % (-0.14 ps) | -3.75 % (-0.58 ps) | -0.49 % (-0.32 ps) | -1.53 % (-1.09 ps) | 0.10 | 0.31 | 22 of 22 |
| NAND2xp5 | SL | tt0p65 | -0.57 % (-0.35 ps) | -1.64 % (-1.15 ps) | -0.46 % (-0.14 ps) | -1.89 % (-1.91 ps) | 0.11 | 0.38 | 22 of 22 |
| NAND2xp5 | SL | tt0p60 | -0.51 % (-0.17 ps) | -2.43 % (-1.30 ps) | -0.53 % (-0.37 ps) | -1.56 % (-0.58 ps) | 0.11 | 0.49 | 22 of 22 |
| NAND3xp33 | R | tt0p70 | -0.36 % (-0.27 ps) | -1.95 % (-1.19 ps) | -0.71 % (-1.12 ps) | -2.63 % (-1.71 ps) | 0.14 | 0.53 | 32 of 32 |
| NAND3xp33 | R | tt0p65 | +0.31 % (+0.11 ps) | -1.31 % (-0.53 ps) | -1.25 % (-0.38 ps) | -0.77 % (-0.31 ps) | 0.19 | 0.26 | 32 of 32 |
| NAND3xp33 | R | tt0p60 | +0.37 % (+0.24 ps) | -1.82 % (-1.01 ps) | -0.93 % (-1.10 ps) | -2.61 % (-1.59 ps) | 0.19 | 0.52 | 31 of 31 |
| NAND3xp33 | L | tt0p70 | -0.23 % (-0.10 ps) | -2.21 % (-2.53 ps) | -0.72 % (-0.21 ps) | -1.89 % (-0.92 ps) | 0.10 | 0.44 | 32 of 32 |
| NAND3xp33 | L | tt0p65 | +0.54 % (+0.19 ps) | -1.99 % (-0.98 ps) | -1.12 % (-0.50 ps) | -1.65 % (-1.30 ps) | 0.22 | 0.40 | 32 of 32 |
| NAND3xp33 | L | tt0p60 | +0.19 % (+0.23 ps) | -2.30 % (-1.64 ps) | -0.86 % (-0.48 ps) | -3.06 % (-2.54 ps) | 0.17 | 0.61 | 32 of 32 |
| NAND3xp33 | SL | tt0p70 | -0.36 % (-0.40 ps) | -2.20 % (-0.94 ps) | -0.41 % (-0.97 ps) | -1.56 % (-1.25 ps) | 0.08 | 0.44 | 32 of 32 |
| NAND3xp33 | SL | tt0p65 | -0.51 % (-0.30 ps) | -2.32 % (-1.52 ps) | -1.17 % (-0.29 ps) | -2.03 % (-2.09 ps) | 0.14 | 0.46 | 31 of 31 |
| NAND3xp33 | SL | tt0p60 | -0.47 % (-0.34 ps) | -2.33 % (-1.27 ps) | -0.36 % (-0.50 ps) | -1.02 % (-0.61 ps) | 0.09 | 0.47 | 32 of 32 |
| OAI21xp5 | L | tt0p70 | -0.36 % (-0.19 ps) | -2.09 % (-0.89 ps) | -0.72 % (-0.30 ps) | -2.19 % (-1.27 ps) | 0.14 | 0.44 | 56 of 56 |
| OAI21xp5 | L | tt0p65 | -0.34 % (-0.52 ps) | -2.65 % (-1.33 ps) | -0.27 % (-0.52 ps) | -2.36 % (-1.62 ps) | 0.07 | 0.53 | 56 of 56 |
| OAI21xp5 | L | tt0p60 | -0.53 % (-1.06 ps) | -1.93 % (-1.33 ps) | -1.31 % (-0.91 ps) | -2.36 % (-1.09 ps) | 0.26 | 0.47 | 56 of 56 |
| XNOR2xp5 | R | tt0p70 | -0.30 % (-0.49 ps) | -1.72 % (-1.90 ps) | -0.66 % (-0.30 ps) | -0.67 % (-0.18 ps) | 0.13 | 0.34 | 71 of 71 |
| XNOR2xp5 | R | tt0p65 | +0.38 % (+0.14 ps) | -2.06 % (-1.39 ps) | -1.00 % (-0.47 ps) | -2.69 % (-2.01 ps) | 0.20 | 0.54 | 71 of 71 |
| XNOR2xp5 | R | tt0p60 | -0.31 % (-0.45 ps) | -2.28 % (-2.29 ps) | -0.96 % (-2.58 ps) | -2.15 % (-1.27 ps) | 0.19 | 0.46 | 71 of 71 |
| XNOR2xp5 | L | tt0p70 | -0.43 % (-0.19 ps) | -2.01 % (-1.67 ps) | -0.64 % (-1.13 ps) | -2.08 % (-2.34 ps) | 0.13 | 0.42 | 70 of 70 |
| XNOR2xp5 | L | tt0p65 | -0.38 % (-0.16 ps) | -2.17 % (-0.85 ps) | -1.20 % (-0.32 ps) | -1.85 % (-1.20 ps) | 0.16 | 0.43 | 71 of 71 |
| XNOR2xp5 | L | tt0p60 | -0.35 % (-0.61 ps) | -2.48 % (-2.50 ps) | -1.01 % (-0.51 ps) | -1.55 % (-1.96 ps) | 0.20 | 0.50 | 70 of 70 |
| XNOR2xp5 | SL | tt0p70 | -0.39 % (-0.30 ps) | -1.18 % (-0.46 ps) | -0.65 % (-0.30 ps) | -1.28 % (-0.77 ps) | 0.13 | 0.26 | 71 of 71 |
| XNOR2xp5 | SL | tt0p65 | -0.41 % (-0.34 ps) | -1.27 % (-0.73 ps) | -0.62 % (-0.46 ps) | -1.01 % (-0.88 ps) | 0.12 | 0.25 | 70 of 70 |
| XNOR2xp5 | SL | tt0p60 | -0.41 % (-0.18 ps) | -2.05 % (-0.93 ps) | -0.44 % (-0.22 ps) | -0.98 % (-0.92 ps) | 0.09 | 0.41 | 70 of 70 |

## Kit median

| Figure | Value |
|---|---|
| kit_median_error_tt0p70_plain_pct | 2.29 % |

| Reference item | Result |
|---|---|
| tt0p70/plain | pass: 2.2929 % (at most 25), the median of 12740 entries; NAND3xp33_ASAP7_75t_R is furthest, at 3.11% |

## Planted faults

| Fault | Result |
|---|---|
| sl_uses_r_models | pass: caught by arcs:INVx1_ASAP7_75t_SL/tt0p70/delay/A-Y/rise: the table gives 9.771 ps at slew 5 ps (a straight ramp), load 1.44 fF; ngspice 7.008 ps (+39.4%, allowed 2 ps) from A=1 |

## Run counts

| Set | Corner | Jobs | Grid points | Edges | Transients | Transients per edge | Most per edge |
|---|---|---|---|---|---|---|---|
| sample | tt0p70 | 15 | 2352 | 4704 | 5069 | 1.08 | XNOR2xp5_ASAP7_75t_SL (1.23) |
| sample | tt0p65 | 15 | 2352 | 4704 | 5260 | 1.12 | XNOR2xp5_ASAP7_75t_SL (1.33) |
| sample | tt0p60 | 15 | 2352 | 4704 | 5530 | 1.18 | XNOR2xp5_ASAP7_75t_SL (1.41) |

One transient measures one edge of a grid point, so the floor is 1.0 transient per edge.

Transients per edge of each cell and flavour:

| Cell | tt0p70 | tt0p65 | tt0p60 |
|---|---|---|---|
| AOI22xp5_ASAP7_75t_SL | 1.04 | 1.08 | 1.15 |
| BUFx8_ASAP7_75t_R | 1.04 | 1.04 | 1.02 |
| INVx1_ASAP7_75t_L | 1.07 | 1.13 | 1.16 |
| INVx1_ASAP7_75t_R | 1.07 | 1.09 | 1.09 |
| INVx1_ASAP7_75t_SL | 1.10 | 1.14 | 1.18 |
| NAND2xp5_ASAP7_75t_L | 1.08 | 1.14 | 1.17 |
| NAND2xp5_ASAP7_75t_R | 1.05 | 1.08 | 1.11 |
| NAND2xp5_ASAP7_75t_SL | 1.12 | 1.16 | 1.23 |
| NAND3xp33_ASAP7_75t_L | 1.02 | 1.03 | 1.04 |
| NAND3xp33_ASAP7_75t_R | 1.01 | 1.01 | 1.02 |
| NAND3xp33_ASAP7_75t_SL | 1.02 | 1.06 | 1.10 |
| OAI21xp5_ASAP7_75t_L | 1.10 | 1.16 | 1.28 |
| XNOR2xp5_ASAP7_75t_L | 1.15 | 1.21 | 1.33 |
| XNOR2xp5_ASAP7_75t_R | 1.08 | 1.08 | 1.09 |
| XNOR2xp5_ASAP7_75t_SL | 1.23 | 1.33 | 1.41 |
