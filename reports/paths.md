# Path correlation

Written by `bin/ervolt paths-report` from the path runs of `make` on the full set (at commit 855e6f7), at tt0p70, tt0p65, tt0p60, tt0p675, tt0p625.

OpenSTA times the mapped adder with each library, with a 20 ps input transition and 2 fF on each output (designs/add4.sdc). Each of the three worst paths is written by write_path_spice, corrected (the side state of the arc that STA used at each gate, the set_load capacitor on each output port, the real load on each side output, the corner's temperature) and simulated. The path error is STA's arrival less ngspice's path delay, as a share of ngspice's. Each gate is also run alone in ngspice at the slew, load and side state that STA looked up, as its table's decks run, and the arc error is report_dcalc's delay or slew less that run's, as a share of the run's. A stage is extrapolated where its slew or load lies outside its table's index, and the last column counts the arcs of the whole adder that `bin/ervolt extrapolation` lists.

## Summary

| Corner | Flavour | Mapping | Worst path error | Worst arc delay error | Worst arc slew error | Path stages extrapolated | Adder arcs extrapolated |
|---|---|---|---|---|---|---|---|
| tt0p70 | R | ABC | 1.38 % | -1.65 % (_58_ A2 to Y) | +0.96 % (_53_ B to Y) | 0 of 17 | 16 of 294 |
| tt0p70 | R | FAx1 | 3.02 % | -1.76 % (_11_ A to Y) | +1.24 % (_11_ A to Y) | 11 of 22 | 216 of 232 |
| tt0p70 | L | ABC | 2.29 % | -1.42 % (_54_ B to Y) | -1.03 % (_60_ A2 to Y) | 0 of 17 | 16 of 294 |
| tt0p70 | L | FAx1 | 3.87 % | -2.52 % (_11_ A to Y) | -0.85 % (_17_ A to Y) | 11 of 22 | 216 of 232 |
| tt0p70 | SL | ABC | 3.57 % | -1.41 % (_74_ B to Y) | -0.98 % (_60_ A2 to Y) | 0 of 17 | 16 of 294 |
| tt0p70 | SL | FAx1 | 4.29 % | -2.37 % (_11_ A to Y) | -1.22 % (_17_ A to Y) | 11 of 22 | 216 of 232 |
| tt0p65 | R | ABC | 0.83 % | -1.61 % (_58_ A2 to Y) | +1.27 % (_58_ A2 to Y) | 0 of 17 | 16 of 294 |
| tt0p65 | R | FAx1 | 2.30 % | -1.32 % (_13_ A to Y) | +1.20 % (_11_ A to Y) | 11 of 22 | 216 of 232 |
| tt0p65 | L | ABC | 1.75 % | -1.64 % (_54_ B to Y) | -0.91 % (_60_ A2 to Y) | 0 of 17 | 16 of 294 |
| tt0p65 | L | FAx1 | 3.65 % | -2.37 % (_11_ A to Y) | +0.79 % (_11_ A to Y) | 11 of 22 | 216 of 232 |
| tt0p65 | SL | ABC | 3.11 % | -1.15 % (_54_ B to Y) | -1.44 % (_60_ A2 to Y) | 0 of 17 | 16 of 294 |
| tt0p65 | SL | FAx1 | 4.09 % | -2.54 % (_11_ A to Y) | -1.32 % (_17_ A to Y) | 11 of 22 | 216 of 232 |
| tt0p60 | R | ABC | 0.78 % | -1.23 % (_58_ A2 to Y) | +1.28 % (_53_ B to Y) | 0 of 17 | 16 of 294 |
| tt0p60 | R | FAx1 | 1.66 % | -0.70 % (_17_ A to Y) | +1.25 % (_12_ A to Y) | 11 of 22 | 216 of 232 |
| tt0p60 | L | ABC | 1.66 % | -1.74 % (_58_ A2 to Y) | +0.93 % (_53_ B to Y) | 0 of 17 | 16 of 294 |
| tt0p60 | L | FAx1 | 3.36 % | -2.01 % (_11_ A to Y) | +1.08 % (_11_ A to Y) | 11 of 22 | 216 of 232 |
| tt0p60 | SL | ABC | 2.56 % | -1.57 % (_54_ B to Y) | -1.68 % (_60_ A2 to Y) | 0 of 17 | 16 of 294 |
| tt0p60 | SL | FAx1 | 3.89 % | -2.58 % (_11_ A to Y) | -1.20 % (_17_ A to Y) | 11 of 22 | 216 of 232 |
| tt0p675 | R | ABC | 0.99 % | -1.89 % (_58_ A2 to Y) | +1.15 % (_53_ B to Y) | 0 of 17 | 16 of 294 |
| tt0p675 | R | FAx1 | 2.54 % | -1.77 % (_15_ A to Y) | +1.30 % (_11_ A to Y) | 11 of 22 | 216 of 232 |
| tt0p675 | L | ABC | 1.89 % | -1.71 % (_54_ B to Y) | -1.03 % (_60_ A2 to Y) | 0 of 17 | 16 of 294 |
| tt0p675 | L | FAx1 | 3.61 % | -2.64 % (_11_ A to Y) | +0.66 % (_12_ A to Y) | 11 of 22 | 216 of 232 |
| tt0p675 | SL | ABC | 3.25 % | -1.36 % (_74_ B to Y) | -1.16 % (_60_ A2 to Y) | 0 of 17 | 16 of 294 |
| tt0p675 | SL | FAx1 | 4.10 % | -2.57 % (_11_ A to Y) | -1.25 % (_17_ A to Y) | 11 of 22 | 216 of 232 |
| tt0p625 | R | ABC | 0.47 % | -1.79 % (_58_ A2 to Y) | +1.39 % (_53_ B to Y) | 0 of 17 | 16 of 294 |
| tt0p625 | R | FAx1 | 1.78 % | -1.38 % (_13_ A to Y) | +1.26 % (_12_ A to Y) | 11 of 22 | 216 of 232 |
| tt0p625 | L | ABC | 1.79 % | -1.91 % (_53_ B to Y) | -0.90 % (_60_ A2 to Y) | 0 of 17 | 16 of 294 |
| tt0p625 | L | FAx1 | 3.34 % | -2.42 % (_11_ A to Y) | +0.93 % (_11_ A to Y) | 11 of 22 | 216 of 232 |
| tt0p625 | SL | ABC | 2.71 % | -1.52 % (_54_ B to Y) | -1.52 % (_60_ A2 to Y) | 0 of 17 | 16 of 294 |
| tt0p625 | SL | FAx1 | 3.85 % | -2.74 % (_11_ A to Y) | -1.23 % (_17_ A to Y) | 11 of 22 | 216 of 232 |

## tt0p70, R, ABC mapping

**path1**: a[0] fall to s[3] rise, STA 117.23 ps, ngspice 115.74 ps, error +1.29 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _50_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.305 | 29.49 | 28.03 | 29.50 | -0.06 % | +0.03 % | no |
| _52_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 24.61 | 0.930 | 19.36 | 18.91 | 19.41 | -0.27 % | +0.90 % | no |
| _53_ NAND2xp5 B to Y | rise to fall | A | 24.42 | 0.905 | 15.56 | 16.34 | 15.76 | -1.32 % | +0.96 % | no |
| _55_ AOI22xp5 B2 to Y | fall to rise | (!A1 * A2 * B1) | 17.57 | 0.926 | 18.82 | 18.46 | 18.82 | +0.02 % | +0.67 % | no |
| _60_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 26.80 | 0.425 | 13.38 | 12.67 | 13.60 | -1.60 % | +0.26 % | no |
| _72_ NAND2xp5 A to Y | fall to rise | B | 13.64 | 2.000 | 20.62 | 21.33 | 20.63 | -0.03 % | +0.51 % | no |

**path2**: a[0] fall to co rise, STA 116.69 ps, ngspice 115.10 ps, error +1.38 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _50_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.305 | 29.49 | 28.03 | 29.50 | -0.06 % | +0.03 % | no |
| _52_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 24.61 | 0.930 | 19.36 | 18.91 | 19.41 | -0.27 % | +0.90 % | no |
| _53_ NAND2xp5 B to Y | rise to fall | A | 24.42 | 0.905 | 15.56 | 16.34 | 15.76 | -1.32 % | +0.96 % | no |
| _55_ AOI22xp5 B2 to Y | fall to rise | (!A1 * A2 * B1) | 17.57 | 0.926 | 18.82 | 18.46 | 18.82 | +0.02 % | +0.67 % | no |
| _58_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 26.80 | 0.435 | 13.46 | 12.51 | 13.69 | -1.65 % | +0.32 % | no |
| _59_ NAND2xp5 B to Y | fall to rise | A | 13.72 | 2.000 | 20.00 | 20.85 | 20.01 | -0.06 % | +0.57 % | no |

**path3**: a[0] fall to s[2] rise, STA 104.43 ps, ngspice 103.53 ps, error +0.88 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _50_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.305 | 29.49 | 28.03 | 29.50 | -0.06 % | +0.03 % | no |
| _52_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 24.61 | 0.930 | 19.36 | 18.91 | 19.41 | -0.27 % | +0.90 % | no |
| _53_ NAND2xp5 B to Y | rise to fall | A | 24.42 | 0.905 | 15.56 | 16.39 | 15.76 | -1.32 % | +0.96 % | no |
| _74_ NAND2xp5 B to Y | fall to rise | A | 17.57 | 0.808 | 13.70 | 13.13 | 13.69 | +0.05 % | +0.78 % | no |
| _75_ XNOR2xp5 B to Y | rise to rise | A | 17.65 | 2.000 | 26.33 | 27.07 | 26.37 | -0.14 % | +0.09 % | no |

## tt0p70, R, FAx1 mapping

**path1**: b[0] fall to s[3] rise, STA 163.97 ps, ngspice 159.17 ps, error +3.02 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.525 | 22.88 | 22.22 | 22.84 | +0.17 % | -1.13 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 31.94 | 1.341 | 15.69 | 14.38 | 15.95 | -1.61 % | +0.48 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 15.55 | 0.525 | 19.75 | 19.99 | 19.68 | +0.33 % | -0.08 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 31.72 | 1.341 | 15.63 | 14.25 | 15.89 | -1.63 % | +0.49 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 15.50 | 0.525 | 19.74 | 19.96 | 19.67 | +0.33 % | -0.09 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 31.72 | 1.341 | 15.63 | 14.25 | 15.89 | -1.64 % | +0.49 % | no |
| _19_ FAx1 CI to SN | fall to fall | (!A * B) | 15.50 | 0.523 | 36.90 | 37.25 | 36.81 | +0.23 % | +0.04 % | load below 0.72 to 46.08 |
| _12_ INVx1 A to Y | fall to rise | none | 23.35 | 2.000 | 17.76 | 16.86 | 17.83 | -0.40 % | +0.97 % | no |

**path2**: b[0] fall to co fall, STA 147.38 ps, ngspice 143.40 ps, error +2.77 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.525 | 22.88 | 22.22 | 22.84 | +0.17 % | -1.13 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 31.94 | 1.341 | 15.69 | 14.38 | 15.95 | -1.61 % | +0.48 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 15.55 | 0.525 | 19.75 | 19.99 | 19.68 | +0.33 % | -0.08 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 31.72 | 1.341 | 15.63 | 14.25 | 15.89 | -1.63 % | +0.49 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 15.50 | 0.525 | 19.74 | 19.96 | 19.67 | +0.33 % | -0.09 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 31.72 | 1.341 | 15.63 | 14.25 | 15.89 | -1.64 % | +0.49 % | no |
| _19_ FAx1 CI to CON | fall to rise | (!A * B) | 15.50 | 0.525 | 19.73 | 19.97 | 19.67 | +0.33 % | -0.09 % | load below 0.72 to 46.08 |
| _11_ INVx1 A to Y | rise to fall | none | 31.72 | 2.000 | 18.33 | 18.37 | 18.66 | -1.76 % | +1.24 % | no |

**path3**: b[0] fall to s[2] rise, STA 128.60 ps, ngspice 124.96 ps, error +2.92 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.525 | 22.88 | 22.22 | 22.84 | +0.17 % | -1.13 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 31.94 | 1.341 | 15.69 | 14.38 | 15.95 | -1.61 % | +0.48 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 15.55 | 0.525 | 19.75 | 19.99 | 19.68 | +0.33 % | -0.08 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 31.72 | 1.341 | 15.63 | 14.25 | 15.89 | -1.63 % | +0.49 % | no |
| _20_ FAx1 CI to SN | fall to fall | (!A * B) | 15.50 | 0.523 | 36.90 | 37.25 | 36.81 | +0.23 % | +0.04 % | load below 0.72 to 46.08 |
| _14_ INVx1 A to Y | fall to rise | none | 23.35 | 2.000 | 17.76 | 16.86 | 17.83 | -0.40 % | +0.97 % | no |

## tt0p70, L, ABC mapping

**path1**: a[0] fall to s[3] rise, STA 93.97 ps, ngspice 91.90 ps, error +2.26 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _51_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.361 | 24.15 | 22.95 | 24.16 | -0.04 % | +0.02 % | no |
| _53_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 21.98 | 0.966 | 15.41 | 14.96 | 15.50 | -0.53 % | +0.46 % | no |
| _54_ NAND2xp5 B to Y | rise to fall | A | 21.58 | 0.926 | 11.81 | 11.97 | 11.98 | -1.42 % | +0.34 % | no |
| _55_ AOI22xp5 B1 to Y | fall to rise | (!A1 * A2 * B2) | 15.95 | 0.962 | 15.84 | 15.25 | 15.83 | +0.10 % | +0.57 % | no |
| _60_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 23.45 | 0.444 | 9.82 | 9.55 | 9.94 | -1.21 % | -1.03 % | no |
| _72_ NAND2xp5 A to Y | fall to rise | B | 12.82 | 2.000 | 16.94 | 17.22 | 16.94 | +0.01 % | +0.57 % | no |

**path2**: a[0] fall to co rise, STA 93.41 ps, ngspice 91.32 ps, error +2.29 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _51_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.361 | 24.15 | 22.95 | 24.16 | -0.04 % | +0.02 % | no |
| _53_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 21.98 | 0.966 | 15.41 | 14.96 | 15.50 | -0.53 % | +0.46 % | no |
| _54_ NAND2xp5 B to Y | rise to fall | A | 21.58 | 0.926 | 11.81 | 11.97 | 11.98 | -1.42 % | +0.34 % | no |
| _55_ AOI22xp5 B1 to Y | fall to rise | (!A1 * A2 * B2) | 15.95 | 0.962 | 15.84 | 15.25 | 15.83 | +0.10 % | +0.57 % | no |
| _58_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 23.45 | 0.453 | 9.89 | 9.41 | 10.01 | -1.24 % | -0.94 % | no |
| _59_ NAND2xp5 B to Y | fall to rise | A | 12.60 | 2.000 | 16.31 | 16.78 | 16.31 | -0.01 % | +0.67 % | no |

**path3**: a[0] fall to s[2] rise, STA 83.25 ps, ngspice 82.15 ps, error +1.34 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _51_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.361 | 24.15 | 22.95 | 24.16 | -0.04 % | +0.02 % | no |
| _53_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 21.98 | 0.966 | 15.41 | 14.95 | 15.50 | -0.53 % | +0.46 % | no |
| _54_ NAND2xp5 B to Y | rise to fall | A | 21.58 | 0.926 | 11.81 | 12.92 | 11.98 | -1.42 % | +0.34 % | no |
| _74_ NAND2xp5 B to Y | fall to rise | A | 15.95 | 0.833 | 11.11 | 10.35 | 11.15 | -0.31 % | +0.84 % | no |
| _75_ XNOR2xp5 B to Y | rise to rise | A | 16.31 | 2.000 | 20.77 | 20.98 | 20.86 | -0.43 % | +0.32 % | no |

## tt0p70, L, FAx1 mapping

**path1**: b[0] fall to s[3] rise, STA 129.63 ps, ngspice 124.81 ps, error +3.87 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.547 | 18.86 | 18.40 | 18.84 | +0.09 % | -0.25 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 29.39 | 1.389 | 11.78 | 10.81 | 11.98 | -1.63 % | -0.85 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 14.81 | 0.547 | 16.10 | 15.98 | 16.05 | +0.35 % | -0.01 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 29.11 | 1.389 | 11.74 | 10.66 | 11.94 | -1.63 % | -0.80 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 14.74 | 0.547 | 16.09 | 15.96 | 16.03 | +0.35 % | -0.01 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 29.11 | 1.389 | 11.74 | 10.65 | 11.94 | -1.63 % | -0.80 % | no |
| _19_ FAx1 CI to SN | fall to fall | (!A * B) | 14.74 | 0.544 | 29.01 | 28.93 | 28.94 | +0.24 % | +0.05 % | load below 0.72 to 46.08 |
| _12_ INVx1 A to Y | fall to rise | none | 21.64 | 2.000 | 14.31 | 13.42 | 14.41 | -0.72 % | +0.63 % | no |

**path2**: b[0] fall to co fall, STA 116.32 ps, ngspice 112.29 ps, error +3.59 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.547 | 18.86 | 18.40 | 18.84 | +0.09 % | -0.25 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 29.39 | 1.389 | 11.78 | 10.81 | 11.98 | -1.63 % | -0.85 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 14.81 | 0.547 | 16.10 | 15.98 | 16.05 | +0.35 % | -0.01 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 29.11 | 1.389 | 11.74 | 10.66 | 11.94 | -1.63 % | -0.80 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 14.74 | 0.547 | 16.09 | 15.96 | 16.03 | +0.35 % | -0.01 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 29.11 | 1.389 | 11.74 | 10.66 | 11.94 | -1.63 % | -0.80 % | no |
| _19_ FAx1 CI to CON | fall to rise | (!A * B) | 14.74 | 0.547 | 16.09 | 15.94 | 16.03 | +0.35 % | -0.01 % | load below 0.72 to 46.08 |
| _11_ INVx1 A to Y | rise to fall | none | 29.11 | 2.000 | 13.93 | 13.88 | 14.29 | -2.52 % | +0.46 % | no |

**path3**: b[0] fall to s[2] rise, STA 101.80 ps, ngspice 98.19 ps, error +3.68 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.547 | 18.86 | 18.40 | 18.84 | +0.09 % | -0.25 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 29.39 | 1.389 | 11.78 | 10.81 | 11.98 | -1.63 % | -0.85 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 14.81 | 0.547 | 16.10 | 15.98 | 16.05 | +0.35 % | -0.01 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 29.11 | 1.389 | 11.74 | 10.65 | 11.94 | -1.63 % | -0.80 % | no |
| _20_ FAx1 CI to SN | fall to fall | (!A * B) | 14.74 | 0.544 | 29.01 | 28.93 | 28.94 | +0.24 % | +0.05 % | load below 0.72 to 46.08 |
| _14_ INVx1 A to Y | fall to rise | none | 21.64 | 2.000 | 14.31 | 13.42 | 14.41 | -0.72 % | +0.63 % | no |

## tt0p70, SL, ABC mapping

**path1**: a[0] fall to s[3] rise, STA 79.79 ps, ngspice 77.04 ps, error +3.57 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _51_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.418 | 20.83 | 19.79 | 20.83 | -0.01 % | +0.03 % | no |
| _53_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 21.18 | 1.003 | 13.13 | 12.69 | 13.28 | -1.12 % | +0.46 % | no |
| _54_ NAND2xp5 B to Y | rise to fall | A | 20.15 | 0.964 | 9.69 | 9.43 | 9.77 | -0.83 % | +0.41 % | no |
| _55_ AOI22xp5 B1 to Y | fall to rise | (!A1 * A2 * B2) | 15.52 | 1.000 | 13.58 | 12.79 | 13.55 | +0.23 % | +0.57 % | no |
| _60_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 22.12 | 0.462 | 7.85 | 7.68 | 7.92 | -0.92 % | -0.98 % | no |
| _72_ NAND2xp5 A to Y | fall to rise | B | 13.06 | 2.000 | 14.71 | 14.67 | 14.69 | +0.13 % | +0.56 % | no |

**path2**: a[0] fall to co rise, STA 79.24 ps, ngspice 76.53 ps, error +3.54 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _51_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.418 | 20.83 | 19.79 | 20.83 | -0.01 % | +0.03 % | no |
| _53_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 21.18 | 1.003 | 13.13 | 12.69 | 13.28 | -1.12 % | +0.46 % | no |
| _54_ NAND2xp5 B to Y | rise to fall | A | 20.15 | 0.964 | 9.69 | 9.43 | 9.77 | -0.83 % | +0.41 % | no |
| _55_ AOI22xp5 B1 to Y | fall to rise | (!A1 * A2 * B2) | 15.52 | 1.000 | 13.58 | 12.79 | 13.55 | +0.23 % | +0.57 % | no |
| _58_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 22.12 | 0.472 | 7.91 | 7.57 | 7.98 | -0.94 % | -0.90 % | no |
| _59_ NAND2xp5 B to Y | fall to rise | A | 12.59 | 2.000 | 14.11 | 14.27 | 14.09 | +0.11 % | +0.58 % | no |

**path3**: a[0] fall to s[2] rise, STA 70.50 ps, ngspice 68.89 ps, error +2.34 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _51_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.418 | 20.83 | 19.79 | 20.83 | -0.01 % | +0.03 % | no |
| _53_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 21.18 | 1.003 | 13.13 | 12.68 | 13.28 | -1.12 % | +0.46 % | no |
| _54_ NAND2xp5 B to Y | rise to fall | A | 20.15 | 0.964 | 9.69 | 10.33 | 9.77 | -0.83 % | +0.41 % | no |
| _74_ NAND2xp5 B to Y | fall to rise | A | 15.52 | 0.856 | 9.52 | 8.76 | 9.65 | -1.41 % | +0.93 % | no |
| _75_ XNOR2xp5 B to Y | rise to rise | A | 15.83 | 2.000 | 17.34 | 17.32 | 17.44 | -0.58 % | +0.17 % | no |

## tt0p70, SL, FAx1 mapping

**path1**: b[0] fall to s[3] rise, STA 108.86 ps, ngspice 104.38 ps, error +4.29 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.569 | 16.30 | 16.02 | 16.30 | +0.02 % | -0.03 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 27.68 | 1.443 | 9.42 | 8.71 | 9.54 | -1.28 % | -1.22 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 14.69 | 0.569 | 13.88 | 13.57 | 13.83 | +0.36 % | +0.04 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 27.68 | 1.443 | 9.42 | 8.60 | 9.54 | -1.28 % | -1.22 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 14.69 | 0.569 | 13.88 | 13.56 | 13.83 | +0.36 % | +0.04 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 27.68 | 1.443 | 9.42 | 8.60 | 9.54 | -1.28 % | -1.22 % | no |
| _19_ FAx1 CI to SN | fall to fall | (!A * B) | 14.69 | 0.565 | 24.40 | 24.06 | 24.35 | +0.21 % | +0.12 % | load below 0.72 to 46.08 |
| _12_ INVx1 A to Y | fall to rise | none | 21.50 | 2.000 | 12.14 | 11.26 | 12.30 | -1.30 % | +0.57 % | no |

**path2**: b[0] fall to co fall, STA 97.39 ps, ngspice 93.77 ps, error +3.86 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.569 | 16.30 | 16.02 | 16.30 | +0.02 % | -0.03 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 27.68 | 1.443 | 9.42 | 8.71 | 9.54 | -1.28 % | -1.22 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 14.69 | 0.569 | 13.88 | 13.57 | 13.83 | +0.36 % | +0.04 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 27.68 | 1.443 | 9.42 | 8.60 | 9.54 | -1.28 % | -1.22 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 14.69 | 0.569 | 13.88 | 13.56 | 13.83 | +0.36 % | +0.04 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 27.68 | 1.443 | 9.42 | 8.60 | 9.54 | -1.28 % | -1.22 % | no |
| _19_ FAx1 CI to CON | fall to rise | (!A * B) | 14.69 | 0.569 | 13.88 | 13.51 | 13.83 | +0.36 % | +0.04 % | load below 0.72 to 46.08 |
| _11_ INVx1 A to Y | rise to fall | none | 27.68 | 2.000 | 11.19 | 11.20 | 11.46 | -2.37 % | -0.06 % | no |

**path3**: b[0] fall to s[2] rise, STA 85.56 ps, ngspice 82.22 ps, error +4.07 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.569 | 16.30 | 16.02 | 16.30 | +0.02 % | -0.03 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 27.68 | 1.443 | 9.42 | 8.71 | 9.54 | -1.28 % | -1.22 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 14.69 | 0.569 | 13.88 | 13.57 | 13.83 | +0.36 % | +0.04 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 27.68 | 1.443 | 9.42 | 8.60 | 9.54 | -1.28 % | -1.22 % | no |
| _20_ FAx1 CI to SN | fall to fall | (!A * B) | 14.69 | 0.565 | 24.40 | 24.06 | 24.35 | +0.21 % | +0.12 % | load below 0.72 to 46.08 |
| _14_ INVx1 A to Y | fall to rise | none | 21.50 | 2.000 | 12.14 | 11.26 | 12.30 | -1.30 % | +0.57 % | no |

## tt0p65, R, ABC mapping

**path1**: a[0] fall to s[3] rise, STA 132.48 ps, ngspice 131.51 ps, error +0.74 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _50_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.282 | 32.69 | 31.06 | 32.71 | -0.07 % | +0.04 % | no |
| _52_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 26.72 | 0.915 | 22.13 | 21.65 | 22.12 | +0.02 % | +1.07 % | no |
| _53_ NAND2xp5 B to Y | rise to fall | A | 26.83 | 0.889 | 17.76 | 18.96 | 17.94 | -1.02 % | +1.21 % | no |
| _55_ AOI22xp5 B2 to Y | fall to rise | (!A1 * A2 * B1) | 18.82 | 0.911 | 21.30 | 21.06 | 21.31 | -0.03 % | +0.39 % | no |
| _60_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 29.34 | 0.416 | 15.47 | 14.65 | 15.71 | -1.58 % | +1.23 % | no |
| _72_ NAND2xp5 A to Y | fall to rise | B | 14.60 | 2.000 | 23.14 | 24.14 | 23.15 | -0.03 % | +0.34 % | no |

**path2**: a[0] fall to co rise, STA 131.93 ps, ngspice 130.85 ps, error +0.83 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _50_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.282 | 32.69 | 31.06 | 32.71 | -0.07 % | +0.04 % | no |
| _52_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 26.72 | 0.915 | 22.13 | 21.65 | 22.12 | +0.02 % | +1.07 % | no |
| _53_ NAND2xp5 B to Y | rise to fall | A | 26.83 | 0.889 | 17.76 | 18.96 | 17.94 | -1.02 % | +1.21 % | no |
| _55_ AOI22xp5 B2 to Y | fall to rise | (!A1 * A2 * B1) | 18.82 | 0.911 | 21.30 | 21.06 | 21.31 | -0.03 % | +0.39 % | no |
| _58_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 29.34 | 0.427 | 15.56 | 14.48 | 15.81 | -1.61 % | +1.27 % | no |
| _59_ NAND2xp5 B to Y | fall to rise | A | 14.72 | 2.000 | 22.50 | 23.64 | 22.51 | -0.06 % | +0.32 % | no |

**path3**: a[0] fall to s[2] rise, STA 117.78 ps, ngspice 117.69 ps, error +0.07 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _50_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.282 | 32.69 | 31.06 | 32.71 | -0.07 % | +0.04 % | no |
| _52_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 26.72 | 0.915 | 22.13 | 21.65 | 22.12 | +0.02 % | +1.07 % | no |
| _53_ NAND2xp5 B to Y | rise to fall | A | 26.83 | 0.889 | 17.76 | 19.01 | 17.94 | -1.02 % | +1.21 % | no |
| _74_ NAND2xp5 B to Y | fall to rise | A | 18.82 | 0.797 | 15.37 | 15.05 | 15.37 | +0.01 % | +0.52 % | no |
| _75_ XNOR2xp5 B to Y | rise to rise | A | 18.98 | 2.000 | 29.83 | 30.93 | 29.86 | -0.12 % | +0.06 % | no |

## tt0p65, R, FAx1 mapping

**path1**: b[0] fall to s[3] rise, STA 185.74 ps, ngspice 181.56 ps, error +2.30 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.515 | 25.53 | 24.77 | 25.48 | +0.20 % | -0.39 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 34.26 | 1.318 | 17.91 | 16.59 | 18.15 | -1.32 % | +0.64 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 16.27 | 0.515 | 22.24 | 22.77 | 22.17 | +0.32 % | -0.71 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 34.23 | 1.318 | 17.90 | 16.46 | 18.14 | -1.32 % | +0.64 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 16.26 | 0.515 | 22.24 | 22.72 | 22.17 | +0.32 % | -0.71 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 34.23 | 1.318 | 17.90 | 16.46 | 18.14 | -1.32 % | +0.64 % | no |
| _19_ FAx1 CI to SN | fall to fall | (!A * B) | 16.26 | 0.513 | 41.96 | 42.59 | 41.87 | +0.23 % | +0.05 % | load below 0.72 to 46.08 |
| _12_ INVx1 A to Y | fall to rise | none | 24.86 | 2.000 | 20.04 | 19.20 | 20.08 | -0.22 % | +1.14 % | no |

**path2**: b[0] fall to co fall, STA 166.87 ps, ngspice 163.67 ps, error +1.95 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.515 | 25.53 | 24.77 | 25.48 | +0.20 % | -0.39 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 34.26 | 1.318 | 17.91 | 16.59 | 18.15 | -1.32 % | +0.64 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 16.27 | 0.515 | 22.24 | 22.77 | 22.17 | +0.32 % | -0.71 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 34.23 | 1.318 | 17.90 | 16.46 | 18.14 | -1.32 % | +0.64 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 16.26 | 0.515 | 22.24 | 22.72 | 22.17 | +0.32 % | -0.71 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 34.23 | 1.318 | 17.90 | 16.46 | 18.14 | -1.32 % | +0.64 % | no |
| _19_ FAx1 CI to CON | fall to rise | (!A * B) | 16.26 | 0.515 | 22.24 | 22.74 | 22.17 | +0.32 % | -0.71 % | load below 0.72 to 46.08 |
| _11_ INVx1 A to Y | rise to fall | none | 34.23 | 2.000 | 20.89 | 21.16 | 21.16 | -1.30 % | +1.20 % | no |

**path3**: b[0] fall to s[2] rise, STA 145.59 ps, ngspice 142.38 ps, error +2.25 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.515 | 25.53 | 24.77 | 25.48 | +0.20 % | -0.39 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 34.26 | 1.318 | 17.91 | 16.59 | 18.15 | -1.32 % | +0.64 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 16.27 | 0.515 | 22.24 | 22.77 | 22.17 | +0.32 % | -0.71 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 34.23 | 1.318 | 17.90 | 16.46 | 18.14 | -1.32 % | +0.64 % | no |
| _20_ FAx1 CI to SN | fall to fall | (!A * B) | 16.26 | 0.513 | 41.96 | 42.59 | 41.87 | +0.23 % | +0.05 % | load below 0.72 to 46.08 |
| _14_ INVx1 A to Y | fall to rise | none | 24.86 | 2.000 | 20.04 | 19.20 | 20.08 | -0.22 % | +1.14 % | no |

## tt0p65, L, ABC mapping

**path1**: a[0] fall to s[3] rise, STA 102.51 ps, ngspice 100.79 ps, error +1.71 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _51_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.339 | 26.03 | 24.74 | 26.04 | -0.05 % | +0.05 % | no |
| _53_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 22.92 | 0.951 | 16.88 | 16.47 | 16.96 | -0.47 % | +0.59 % | no |
| _54_ NAND2xp5 B to Y | rise to fall | A | 23.02 | 0.911 | 12.98 | 13.39 | 13.20 | -1.64 % | +0.54 % | no |
| _55_ AOI22xp5 B1 to Y | fall to rise | (!A1 * A2 * B2) | 16.67 | 0.948 | 17.34 | 16.79 | 17.32 | +0.06 % | +0.57 % | no |
| _60_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 24.99 | 0.436 | 10.91 | 10.59 | 11.07 | -1.46 % | -0.91 % | no |
| _72_ NAND2xp5 A to Y | fall to rise | B | 13.31 | 2.000 | 18.38 | 18.82 | 18.38 | -0.00 % | +0.59 % | no |

**path2**: a[0] fall to co rise, STA 101.94 ps, ngspice 100.19 ps, error +1.75 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _51_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.339 | 26.03 | 24.74 | 26.04 | -0.05 % | +0.05 % | no |
| _53_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 22.92 | 0.951 | 16.88 | 16.47 | 16.96 | -0.47 % | +0.59 % | no |
| _54_ NAND2xp5 B to Y | rise to fall | A | 23.02 | 0.911 | 12.98 | 13.39 | 13.20 | -1.64 % | +0.54 % | no |
| _55_ AOI22xp5 B1 to Y | fall to rise | (!A1 * A2 * B2) | 16.67 | 0.948 | 17.34 | 16.79 | 17.32 | +0.06 % | +0.57 % | no |
| _58_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 24.99 | 0.446 | 10.98 | 10.45 | 11.15 | -1.49 % | -0.82 % | no |
| _59_ NAND2xp5 B to Y | fall to rise | A | 13.16 | 2.000 | 17.74 | 18.36 | 17.74 | -0.02 % | +0.68 % | no |

**path3**: a[0] fall to s[2] rise, STA 90.80 ps, ngspice 90.08 ps, error +0.80 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _51_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.339 | 26.03 | 24.74 | 26.04 | -0.05 % | +0.05 % | no |
| _53_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 22.92 | 0.951 | 16.88 | 16.46 | 16.96 | -0.47 % | +0.59 % | no |
| _54_ NAND2xp5 B to Y | rise to fall | A | 23.02 | 0.911 | 12.98 | 14.38 | 13.20 | -1.64 % | +0.54 % | no |
| _74_ NAND2xp5 B to Y | fall to rise | A | 16.67 | 0.824 | 12.14 | 11.40 | 12.13 | +0.11 % | +0.84 % | no |
| _75_ XNOR2xp5 B to Y | rise to rise | A | 17.08 | 2.000 | 22.78 | 23.11 | 22.84 | -0.30 % | +0.18 % | no |

## tt0p65, L, FAx1 mapping

**path1**: b[0] fall to s[3] rise, STA 142.37 ps, ngspice 137.36 ps, error +3.65 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.538 | 20.44 | 19.91 | 20.42 | +0.12 % | -0.38 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 31.15 | 1.370 | 13.11 | 12.02 | 13.33 | -1.66 % | -0.38 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 15.43 | 0.538 | 17.61 | 17.55 | 17.55 | +0.34 % | -0.17 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 30.87 | 1.370 | 13.06 | 11.84 | 13.28 | -1.68 % | -0.33 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 15.36 | 0.538 | 17.59 | 17.53 | 17.53 | +0.34 % | -0.16 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 30.87 | 1.370 | 13.06 | 11.84 | 13.28 | -1.68 % | -0.33 % | no |
| _19_ FAx1 CI to SN | fall to fall | (!A * B) | 15.36 | 0.536 | 31.87 | 31.87 | 31.79 | +0.24 % | +0.04 % | load below 0.72 to 46.08 |
| _12_ INVx1 A to Y | fall to rise | none | 22.37 | 2.000 | 15.62 | 14.77 | 15.71 | -0.58 % | +0.77 % | no |

**path2**: b[0] fall to co fall, STA 127.93 ps, ngspice 123.64 ps, error +3.47 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.538 | 20.44 | 19.91 | 20.42 | +0.12 % | -0.38 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 31.15 | 1.370 | 13.11 | 12.02 | 13.33 | -1.66 % | -0.38 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 15.43 | 0.538 | 17.61 | 17.55 | 17.55 | +0.34 % | -0.17 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 30.87 | 1.370 | 13.06 | 11.84 | 13.28 | -1.68 % | -0.33 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 15.36 | 0.538 | 17.59 | 17.53 | 17.53 | +0.34 % | -0.16 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 30.87 | 1.370 | 13.06 | 11.85 | 13.28 | -1.68 % | -0.33 % | no |
| _19_ FAx1 CI to CON | fall to rise | (!A * B) | 15.36 | 0.538 | 17.59 | 17.52 | 17.53 | +0.34 % | -0.16 % | load below 0.72 to 46.08 |
| _11_ INVx1 A to Y | rise to fall | none | 30.87 | 2.000 | 15.47 | 15.41 | 15.84 | -2.37 % | +0.79 % | no |

**path3**: b[0] fall to s[2] rise, STA 111.71 ps, ngspice 107.98 ps, error +3.46 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.538 | 20.44 | 19.91 | 20.42 | +0.12 % | -0.38 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 31.15 | 1.370 | 13.11 | 12.02 | 13.33 | -1.66 % | -0.38 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 15.43 | 0.538 | 17.61 | 17.55 | 17.55 | +0.34 % | -0.17 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 30.87 | 1.370 | 13.06 | 11.84 | 13.28 | -1.68 % | -0.33 % | no |
| _20_ FAx1 CI to SN | fall to fall | (!A * B) | 15.36 | 0.536 | 31.87 | 31.87 | 31.79 | +0.24 % | +0.04 % | load below 0.72 to 46.08 |
| _14_ INVx1 A to Y | fall to rise | none | 22.37 | 2.000 | 15.62 | 14.77 | 15.71 | -0.58 % | +0.77 % | no |

## tt0p65, SL, ABC mapping

**path1**: a[0] fall to s[3] rise, STA 84.80 ps, ngspice 82.25 ps, error +3.11 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _51_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.399 | 21.97 | 20.88 | 21.97 | -0.02 % | +0.02 % | no |
| _53_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 21.65 | 0.990 | 14.01 | 13.58 | 14.12 | -0.79 % | +0.46 % | no |
| _54_ NAND2xp5 B to Y | rise to fall | A | 21.07 | 0.951 | 10.34 | 10.19 | 10.46 | -1.15 % | +0.31 % | no |
| _55_ AOI22xp5 B1 to Y | fall to rise | (!A1 * A2 * B2) | 15.93 | 0.988 | 14.48 | 13.72 | 14.45 | +0.19 % | +0.52 % | no |
| _60_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 23.10 | 0.456 | 8.44 | 8.26 | 8.54 | -1.11 % | -1.44 % | no |
| _72_ NAND2xp5 A to Y | fall to rise | B | 13.26 | 2.000 | 15.55 | 15.61 | 15.54 | +0.09 % | +0.57 % | no |

**path2**: a[0] fall to co rise, STA 84.24 ps, ngspice 81.72 ps, error +3.09 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _51_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.399 | 21.97 | 20.88 | 21.97 | -0.02 % | +0.02 % | no |
| _53_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 21.65 | 0.990 | 14.01 | 13.58 | 14.12 | -0.79 % | +0.46 % | no |
| _54_ NAND2xp5 B to Y | rise to fall | A | 21.07 | 0.951 | 10.34 | 10.19 | 10.46 | -1.15 % | +0.31 % | no |
| _55_ AOI22xp5 B1 to Y | fall to rise | (!A1 * A2 * B2) | 15.93 | 0.988 | 14.48 | 13.72 | 14.45 | +0.19 % | +0.52 % | no |
| _58_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 23.10 | 0.465 | 8.50 | 8.14 | 8.60 | -1.13 % | -1.34 % | no |
| _59_ NAND2xp5 B to Y | fall to rise | A | 12.84 | 2.000 | 14.93 | 15.20 | 14.92 | +0.08 % | +0.65 % | no |

**path3**: a[0] fall to s[2] rise, STA 74.98 ps, ngspice 73.50 ps, error +2.01 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _51_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.399 | 21.97 | 20.88 | 21.97 | -0.02 % | +0.02 % | no |
| _53_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 21.65 | 0.990 | 14.01 | 13.57 | 14.12 | -0.79 % | +0.46 % | no |
| _54_ NAND2xp5 B to Y | rise to fall | A | 21.07 | 0.951 | 10.34 | 11.12 | 10.46 | -1.15 % | +0.31 % | no |
| _74_ NAND2xp5 B to Y | fall to rise | A | 15.93 | 0.849 | 10.14 | 9.37 | 10.25 | -1.08 % | +0.83 % | no |
| _75_ XNOR2xp5 B to Y | rise to rise | A | 16.27 | 2.000 | 18.52 | 18.56 | 18.62 | -0.53 % | +0.30 % | no |

## tt0p65, SL, FAx1 mapping

**path1**: b[0] fall to s[3] rise, STA 116.23 ps, ngspice 111.67 ps, error +4.09 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.561 | 17.26 | 16.93 | 17.25 | +0.04 % | -0.04 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 28.86 | 1.425 | 10.14 | 9.39 | 10.28 | -1.41 % | -1.32 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 15.03 | 0.561 | 14.78 | 14.51 | 14.73 | +0.36 % | +0.01 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 28.86 | 1.425 | 10.14 | 9.26 | 10.28 | -1.41 % | -1.32 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 15.03 | 0.561 | 14.78 | 14.50 | 14.73 | +0.36 % | +0.01 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 28.86 | 1.425 | 10.14 | 9.25 | 10.28 | -1.41 % | -1.32 % | no |
| _19_ FAx1 CI to SN | fall to fall | (!A * B) | 15.03 | 0.558 | 26.05 | 25.76 | 25.99 | +0.23 % | +0.07 % | load below 0.72 to 46.08 |
| _12_ INVx1 A to Y | fall to rise | none | 21.86 | 2.000 | 12.95 | 12.08 | 13.13 | -1.35 % | +0.61 % | no |

**path2**: b[0] fall to co fall, STA 104.06 ps, ngspice 100.35 ps, error +3.70 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.561 | 17.26 | 16.93 | 17.25 | +0.04 % | -0.04 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 28.86 | 1.425 | 10.14 | 9.39 | 10.28 | -1.41 % | -1.32 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 15.03 | 0.561 | 14.78 | 14.51 | 14.73 | +0.36 % | +0.01 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 28.86 | 1.425 | 10.14 | 9.26 | 10.28 | -1.41 % | -1.32 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 15.03 | 0.561 | 14.78 | 14.50 | 14.73 | +0.36 % | +0.01 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 28.86 | 1.425 | 10.14 | 9.25 | 10.28 | -1.41 % | -1.32 % | no |
| _19_ FAx1 CI to CON | fall to rise | (!A * B) | 15.03 | 0.561 | 14.78 | 14.45 | 14.73 | +0.36 % | +0.01 % | load below 0.72 to 46.08 |
| _11_ INVx1 A to Y | rise to fall | none | 28.86 | 2.000 | 12.05 | 12.07 | 12.37 | -2.54 % | -0.01 % | no |

**path3**: b[0] fall to s[2] rise, STA 91.32 ps, ngspice 87.92 ps, error +3.87 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.561 | 17.26 | 16.93 | 17.25 | +0.04 % | -0.04 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 28.86 | 1.425 | 10.14 | 9.39 | 10.28 | -1.41 % | -1.32 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 15.03 | 0.561 | 14.78 | 14.51 | 14.73 | +0.36 % | +0.01 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 28.86 | 1.425 | 10.14 | 9.25 | 10.28 | -1.41 % | -1.32 % | no |
| _20_ FAx1 CI to SN | fall to fall | (!A * B) | 15.03 | 0.558 | 26.05 | 25.76 | 25.99 | +0.23 % | +0.07 % | load below 0.72 to 46.08 |
| _14_ INVx1 A to Y | fall to rise | none | 21.86 | 2.000 | 12.95 | 12.08 | 13.13 | -1.35 % | +0.61 % | no |

## tt0p60, R, ABC mapping

**path1**: a[0] fall to s[3] rise, STA 154.30 ps, ngspice 154.05 ps, error +0.16 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _50_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.255 | 37.20 | 35.32 | 37.23 | -0.07 % | +0.03 % | no |
| _52_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 29.87 | 0.898 | 26.04 | 25.57 | 26.01 | +0.11 % | +1.13 % | no |
| _53_ NAND2xp5 B to Y | rise to fall | A | 30.27 | 0.871 | 20.97 | 22.70 | 21.06 | -0.40 % | +1.28 % | no |
| _55_ AOI22xp5 B2 to Y | fall to rise | (!A1 * A2 * B1) | 20.64 | 0.894 | 24.83 | 24.73 | 24.84 | -0.05 % | +0.32 % | no |
| _60_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 33.05 | 0.407 | 18.50 | 17.51 | 18.72 | -1.21 % | +1.14 % | no |
| _72_ NAND2xp5 A to Y | fall to rise | B | 15.83 | 2.000 | 26.75 | 28.22 | 26.76 | -0.03 % | +0.13 % | no |

**path2**: a[0] fall to co rise, STA 153.73 ps, ngspice 153.37 ps, error +0.24 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _50_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.255 | 37.20 | 35.32 | 37.23 | -0.07 % | +0.03 % | no |
| _52_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 29.87 | 0.898 | 26.04 | 25.57 | 26.01 | +0.11 % | +1.13 % | no |
| _53_ NAND2xp5 B to Y | rise to fall | A | 30.27 | 0.871 | 20.97 | 22.70 | 21.06 | -0.40 % | +1.28 % | no |
| _55_ AOI22xp5 B2 to Y | fall to rise | (!A1 * A2 * B1) | 20.64 | 0.894 | 24.83 | 24.73 | 24.84 | -0.05 % | +0.32 % | no |
| _58_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 33.05 | 0.419 | 18.61 | 17.33 | 18.84 | -1.23 % | +1.15 % | no |
| _59_ NAND2xp5 B to Y | fall to rise | A | 15.98 | 2.000 | 26.08 | 27.72 | 26.09 | -0.07 % | +0.09 % | no |

**path3**: a[0] fall to s[2] rise, STA 136.85 ps, ngspice 137.93 ps, error -0.78 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _50_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.255 | 37.20 | 35.32 | 37.23 | -0.07 % | +0.03 % | no |
| _52_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 29.87 | 0.898 | 26.04 | 25.57 | 26.01 | +0.11 % | +1.13 % | no |
| _53_ NAND2xp5 B to Y | rise to fall | A | 30.27 | 0.871 | 20.97 | 22.76 | 21.06 | -0.40 % | +1.28 % | no |
| _74_ NAND2xp5 B to Y | fall to rise | A | 20.64 | 0.784 | 17.77 | 17.79 | 17.77 | -0.04 % | +0.33 % | no |
| _75_ XNOR2xp5 B to Y | rise to rise | A | 20.99 | 2.000 | 34.87 | 36.49 | 34.92 | -0.13 % | +0.05 % | no |

## tt0p60, R, FAx1 mapping

**path1**: b[0] fall to s[3] rise, STA 217.07 ps, ngspice 213.58 ps, error +1.63 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.505 | 29.22 | 28.33 | 29.16 | +0.23 % | -0.47 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 38.18 | 1.292 | 21.22 | 19.78 | 21.37 | -0.70 % | +0.59 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 17.42 | 0.505 | 25.79 | 26.73 | 25.72 | +0.30 % | -0.49 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 38.18 | 1.292 | 21.22 | 19.65 | 21.37 | -0.70 % | +0.59 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 17.42 | 0.505 | 25.79 | 26.66 | 25.72 | +0.30 % | -0.49 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 38.18 | 1.292 | 21.22 | 19.65 | 21.37 | -0.70 % | +0.59 % | no |
| _19_ FAx1 CI to SN | fall to fall | (!A * B) | 17.42 | 0.503 | 49.19 | 50.24 | 49.09 | +0.22 % | +0.04 % | load below 0.72 to 46.08 |
| _12_ INVx1 A to Y | fall to rise | none | 27.43 | 2.000 | 23.41 | 22.55 | 23.41 | -0.02 % | +1.25 % | no |

**path2**: b[0] fall to co fall, STA 194.85 ps, ngspice 192.65 ps, error +1.14 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.505 | 29.22 | 28.33 | 29.16 | +0.23 % | -0.47 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 38.18 | 1.292 | 21.22 | 19.78 | 21.37 | -0.70 % | +0.59 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 17.42 | 0.505 | 25.79 | 26.73 | 25.72 | +0.30 % | -0.49 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 38.18 | 1.292 | 21.22 | 19.65 | 21.37 | -0.70 % | +0.59 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 17.42 | 0.505 | 25.79 | 26.66 | 25.72 | +0.30 % | -0.49 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 38.18 | 1.292 | 21.22 | 19.65 | 21.37 | -0.70 % | +0.59 % | no |
| _19_ FAx1 CI to CON | fall to rise | (!A * B) | 17.42 | 0.505 | 25.79 | 26.68 | 25.72 | +0.30 % | -0.49 % | load below 0.72 to 46.08 |
| _11_ INVx1 A to Y | rise to fall | none | 38.18 | 2.000 | 24.60 | 25.18 | 24.73 | -0.53 % | +0.84 % | no |

**path3**: b[0] fall to s[2] rise, STA 170.05 ps, ngspice 167.27 ps, error +1.66 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.505 | 29.22 | 28.33 | 29.16 | +0.23 % | -0.47 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 38.18 | 1.292 | 21.22 | 19.78 | 21.37 | -0.70 % | +0.59 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 17.42 | 0.505 | 25.79 | 26.73 | 25.72 | +0.30 % | -0.49 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 38.18 | 1.292 | 21.22 | 19.65 | 21.37 | -0.70 % | +0.59 % | no |
| _20_ FAx1 CI to SN | fall to fall | (!A * B) | 17.42 | 0.503 | 49.19 | 50.24 | 49.09 | +0.22 % | +0.04 % | load below 0.72 to 46.08 |
| _14_ INVx1 A to Y | fall to rise | none | 27.43 | 2.000 | 23.41 | 22.55 | 23.41 | -0.02 % | +1.25 % | no |

## tt0p60, L, ABC mapping

**path1**: a[0] fall to s[3] rise, STA 113.59 ps, ngspice 111.84 ps, error +1.56 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _50_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.315 | 28.50 | 27.10 | 28.52 | -0.06 % | +0.03 % | no |
| _52_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 24.30 | 0.936 | 18.89 | 18.52 | 18.95 | -0.32 % | +0.77 % | no |
| _53_ NAND2xp5 B to Y | rise to fall | A | 25.00 | 0.912 | 14.71 | 15.24 | 14.97 | -1.74 % | +0.93 % | no |
| _55_ AOI22xp5 B2 to Y | fall to rise | (!A1 * A2 * B1) | 17.87 | 0.932 | 18.60 | 18.10 | 18.59 | +0.04 % | +0.62 % | no |
| _60_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 27.66 | 0.428 | 12.50 | 11.87 | 12.71 | -1.70 % | -0.51 % | no |
| _72_ NAND2xp5 A to Y | fall to rise | B | 14.04 | 2.000 | 20.39 | 21.02 | 20.39 | -0.01 % | +0.58 % | no |

**path2**: a[0] fall to co rise, STA 113.05 ps, ngspice 111.21 ps, error +1.66 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _50_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.315 | 28.50 | 27.10 | 28.52 | -0.06 % | +0.03 % | no |
| _52_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 24.30 | 0.936 | 18.89 | 18.52 | 18.95 | -0.32 % | +0.77 % | no |
| _53_ NAND2xp5 B to Y | rise to fall | A | 25.00 | 0.912 | 14.71 | 15.24 | 14.97 | -1.74 % | +0.93 % | no |
| _55_ AOI22xp5 B2 to Y | fall to rise | (!A1 * A2 * B1) | 17.87 | 0.932 | 18.60 | 18.10 | 18.59 | +0.04 % | +0.62 % | no |
| _58_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 27.66 | 0.438 | 12.58 | 11.72 | 12.80 | -1.74 % | -0.42 % | no |
| _59_ NAND2xp5 B to Y | fall to rise | A | 14.13 | 2.000 | 19.77 | 20.54 | 19.78 | -0.03 % | +0.70 % | no |

**path3**: a[0] fall to s[2] rise, STA 101.12 ps, ngspice 99.82 ps, error +1.30 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _50_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.315 | 28.50 | 27.10 | 28.52 | -0.06 % | +0.03 % | no |
| _52_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 24.30 | 0.936 | 18.89 | 18.52 | 18.95 | -0.32 % | +0.77 % | no |
| _53_ NAND2xp5 B to Y | rise to fall | A | 25.00 | 0.912 | 14.71 | 15.30 | 14.97 | -1.74 % | +0.93 % | no |
| _74_ NAND2xp5 B to Y | fall to rise | A | 17.87 | 0.813 | 13.53 | 12.86 | 13.52 | +0.06 % | +0.72 % | no |
| _75_ XNOR2xp5 B to Y | rise to rise | A | 18.14 | 2.000 | 25.49 | 26.05 | 25.54 | -0.19 % | +0.11 % | no |

## tt0p60, L, FAx1 mapping

**path1**: b[0] fall to s[3] rise, STA 159.60 ps, ngspice 154.41 ps, error +3.36 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.528 | 22.56 | 21.94 | 22.53 | +0.15 % | -0.69 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 33.50 | 1.348 | 14.91 | 13.67 | 15.14 | -1.51 % | +0.19 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 16.26 | 0.528 | 19.64 | 19.69 | 19.57 | +0.33 % | -0.53 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 33.25 | 1.348 | 14.86 | 13.47 | 15.10 | -1.54 % | +0.20 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 16.20 | 0.528 | 19.62 | 19.66 | 19.56 | +0.33 % | -0.52 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 33.25 | 1.348 | 14.86 | 13.47 | 15.10 | -1.54 % | +0.20 % | no |
| _19_ FAx1 CI to SN | fall to fall | (!A * B) | 16.20 | 0.526 | 35.75 | 35.89 | 35.66 | +0.23 % | +0.05 % | load below 0.72 to 46.08 |
| _12_ INVx1 A to Y | fall to rise | none | 23.47 | 2.000 | 17.39 | 16.61 | 17.48 | -0.49 % | +0.93 % | no |

**path2**: b[0] fall to co fall, STA 143.64 ps, ngspice 139.06 ps, error +3.29 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.528 | 22.56 | 21.94 | 22.53 | +0.15 % | -0.69 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 33.50 | 1.348 | 14.91 | 13.67 | 15.14 | -1.51 % | +0.19 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 16.26 | 0.528 | 19.64 | 19.69 | 19.57 | +0.33 % | -0.53 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 33.25 | 1.348 | 14.86 | 13.47 | 15.10 | -1.54 % | +0.20 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 16.20 | 0.528 | 19.62 | 19.66 | 19.56 | +0.33 % | -0.52 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 33.25 | 1.348 | 14.86 | 13.47 | 15.10 | -1.54 % | +0.20 % | no |
| _19_ FAx1 CI to CON | fall to rise | (!A * B) | 16.20 | 0.528 | 19.62 | 19.66 | 19.56 | +0.33 % | -0.52 % | load below 0.72 to 46.08 |
| _11_ INVx1 A to Y | rise to fall | none | 33.25 | 2.000 | 17.55 | 17.48 | 17.91 | -2.01 % | +1.08 % | no |

**path3**: b[0] fall to s[2] rise, STA 125.12 ps, ngspice 121.27 ps, error +3.17 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.528 | 22.56 | 21.94 | 22.53 | +0.15 % | -0.69 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 33.50 | 1.348 | 14.91 | 13.67 | 15.14 | -1.51 % | +0.19 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 16.26 | 0.528 | 19.64 | 19.69 | 19.57 | +0.33 % | -0.53 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 33.25 | 1.348 | 14.86 | 13.47 | 15.10 | -1.54 % | +0.20 % | no |
| _20_ FAx1 CI to SN | fall to fall | (!A * B) | 16.20 | 0.526 | 35.75 | 35.89 | 35.66 | +0.23 % | +0.05 % | load below 0.72 to 46.08 |
| _14_ INVx1 A to Y | fall to rise | none | 23.47 | 2.000 | 17.39 | 16.61 | 17.48 | -0.49 % | +0.93 % | no |

## tt0p60, SL, ABC mapping

**path1**: a[0] fall to s[3] rise, STA 91.37 ps, ngspice 89.09 ps, error +2.56 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _51_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.378 | 23.44 | 22.28 | 23.45 | -0.03 % | +0.03 % | no |
| _53_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 22.34 | 0.976 | 15.14 | 14.74 | 15.23 | -0.65 % | +0.52 % | no |
| _54_ NAND2xp5 B to Y | rise to fall | A | 22.30 | 0.937 | 11.20 | 11.22 | 11.38 | -1.57 % | +0.29 % | no |
| _55_ AOI22xp5 B1 to Y | fall to rise | (!A1 * A2 * B2) | 16.53 | 0.974 | 15.65 | 14.93 | 15.63 | +0.14 % | +0.49 % | no |
| _60_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 24.43 | 0.449 | 9.23 | 9.03 | 9.36 | -1.32 % | -1.68 % | no |
| _72_ NAND2xp5 A to Y | fall to rise | B | 13.63 | 2.000 | 16.71 | 16.89 | 16.70 | +0.06 % | +0.63 % | no |

**path2**: a[0] fall to co rise, STA 90.79 ps, ngspice 88.53 ps, error +2.56 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _51_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.378 | 23.44 | 22.28 | 23.45 | -0.03 % | +0.03 % | no |
| _53_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 22.34 | 0.976 | 15.14 | 14.74 | 15.23 | -0.65 % | +0.52 % | no |
| _54_ NAND2xp5 B to Y | rise to fall | A | 22.30 | 0.937 | 11.20 | 11.22 | 11.38 | -1.57 % | +0.29 % | no |
| _55_ AOI22xp5 B1 to Y | fall to rise | (!A1 * A2 * B2) | 16.53 | 0.974 | 15.65 | 14.93 | 15.63 | +0.14 % | +0.49 % | no |
| _58_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 24.43 | 0.459 | 9.30 | 8.91 | 9.42 | -1.34 % | -1.55 % | no |
| _59_ NAND2xp5 B to Y | fall to rise | A | 13.26 | 2.000 | 16.07 | 16.46 | 16.06 | +0.04 % | +0.74 % | no |

**path3**: a[0] fall to s[2] rise, STA 80.83 ps, ngspice 79.56 ps, error +1.59 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _51_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.378 | 23.44 | 22.28 | 23.45 | -0.03 % | +0.03 % | no |
| _53_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 22.34 | 0.976 | 15.14 | 14.73 | 15.23 | -0.65 % | +0.52 % | no |
| _54_ NAND2xp5 B to Y | rise to fall | A | 22.30 | 0.937 | 11.20 | 12.18 | 11.38 | -1.57 % | +0.29 % | no |
| _74_ NAND2xp5 B to Y | fall to rise | A | 16.53 | 0.840 | 10.96 | 10.18 | 11.03 | -0.59 % | +0.75 % | no |
| _75_ XNOR2xp5 B to Y | rise to rise | A | 16.93 | 2.000 | 20.09 | 20.20 | 20.18 | -0.45 % | +0.36 % | no |

## tt0p60, SL, FAx1 mapping

**path1**: b[0] fall to s[3] rise, STA 125.99 ps, ngspice 121.27 ps, error +3.89 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.553 | 18.50 | 18.11 | 18.49 | +0.06 % | -0.06 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 30.45 | 1.405 | 11.11 | 10.29 | 11.28 | -1.52 % | -1.20 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 15.56 | 0.553 | 15.96 | 15.74 | 15.91 | +0.34 % | +0.21 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 30.45 | 1.405 | 11.11 | 10.13 | 11.28 | -1.52 % | -1.20 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 15.56 | 0.553 | 15.96 | 15.72 | 15.91 | +0.34 % | +0.21 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 30.45 | 1.405 | 11.11 | 10.13 | 11.28 | -1.52 % | -1.20 % | no |
| _19_ FAx1 CI to SN | fall to fall | (!A * B) | 15.56 | 0.550 | 28.23 | 27.99 | 28.16 | +0.23 % | +0.06 % | load below 0.72 to 46.08 |
| _12_ INVx1 A to Y | fall to rise | none | 22.41 | 2.000 | 14.02 | 13.17 | 14.19 | -1.23 % | +0.66 % | no |

**path2**: b[0] fall to co fall, STA 112.93 ps, ngspice 109.03 ps, error +3.59 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.553 | 18.50 | 18.11 | 18.49 | +0.06 % | -0.06 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 30.45 | 1.405 | 11.11 | 10.29 | 11.28 | -1.52 % | -1.20 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 15.56 | 0.553 | 15.96 | 15.74 | 15.91 | +0.34 % | +0.21 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 30.45 | 1.405 | 11.11 | 10.13 | 11.28 | -1.52 % | -1.20 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 15.56 | 0.553 | 15.96 | 15.72 | 15.91 | +0.34 % | +0.21 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 30.45 | 1.405 | 11.11 | 10.13 | 11.28 | -1.52 % | -1.20 % | no |
| _19_ FAx1 CI to CON | fall to rise | (!A * B) | 15.56 | 0.553 | 15.96 | 15.68 | 15.91 | +0.34 % | +0.21 % | load below 0.72 to 46.08 |
| _11_ INVx1 A to Y | rise to fall | none | 30.45 | 2.000 | 13.22 | 13.23 | 13.57 | -2.58 % | +0.21 % | no |

**path3**: b[0] fall to s[2] rise, STA 98.92 ps, ngspice 95.42 ps, error +3.67 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.553 | 18.50 | 18.11 | 18.49 | +0.06 % | -0.06 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 30.45 | 1.405 | 11.11 | 10.29 | 11.28 | -1.52 % | -1.20 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 15.56 | 0.553 | 15.96 | 15.74 | 15.91 | +0.34 % | +0.21 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 30.45 | 1.405 | 11.11 | 10.13 | 11.28 | -1.52 % | -1.20 % | no |
| _20_ FAx1 CI to SN | fall to fall | (!A * B) | 15.56 | 0.550 | 28.23 | 27.99 | 28.16 | +0.23 % | +0.06 % | load below 0.72 to 46.08 |
| _14_ INVx1 A to Y | fall to rise | none | 22.41 | 2.000 | 14.02 | 13.17 | 14.19 | -1.23 % | +0.66 % | no |

## tt0p675, R, ABC mapping

**path1**: a[0] fall to s[3] rise, STA 124.07 ps, ngspice 122.97 ps, error +0.90 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _50_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.293 | 30.93 | 29.43 | 30.98 | -0.15 % | +0.01 % | no |
| _52_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 25.56 | 0.922 | 20.60 | 20.16 | 20.65 | -0.23 % | +1.01 % | no |
| _53_ NAND2xp5 B to Y | rise to fall | A | 25.53 | 0.897 | 16.53 | 17.54 | 16.76 | -1.37 % | +1.15 % | no |
| _55_ AOI22xp5 B2 to Y | fall to rise | (!A1 * A2 * B1) | 18.15 | 0.918 | 19.95 | 19.65 | 19.96 | -0.07 % | +0.57 % | no |
| _60_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 27.96 | 0.421 | 14.30 | 13.57 | 14.57 | -1.86 % | +0.72 % | no |
| _72_ NAND2xp5 A to Y | fall to rise | B | 14.06 | 2.000 | 21.76 | 22.61 | 21.77 | -0.06 % | +0.48 % | no |

**path2**: a[0] fall to co rise, STA 123.53 ps, ngspice 122.32 ps, error +0.99 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _50_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.293 | 30.93 | 29.43 | 30.98 | -0.15 % | +0.01 % | no |
| _52_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 25.56 | 0.922 | 20.60 | 20.16 | 20.65 | -0.23 % | +1.01 % | no |
| _53_ NAND2xp5 B to Y | rise to fall | A | 25.53 | 0.897 | 16.53 | 17.54 | 16.76 | -1.37 % | +1.15 % | no |
| _55_ AOI22xp5 B2 to Y | fall to rise | (!A1 * A2 * B1) | 18.15 | 0.918 | 19.95 | 19.65 | 19.96 | -0.07 % | +0.57 % | no |
| _58_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 27.96 | 0.431 | 14.39 | 13.41 | 14.66 | -1.89 % | +0.74 % | no |
| _59_ NAND2xp5 B to Y | fall to rise | A | 14.18 | 2.000 | 21.13 | 22.12 | 21.15 | -0.09 % | +0.47 % | no |

**path3**: a[0] fall to s[2] rise, STA 110.44 ps, ngspice 110.02 ps, error +0.38 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _50_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.293 | 30.93 | 29.43 | 30.98 | -0.15 % | +0.01 % | no |
| _52_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 25.56 | 0.922 | 20.60 | 20.16 | 20.65 | -0.23 % | +1.01 % | no |
| _53_ NAND2xp5 B to Y | rise to fall | A | 25.53 | 0.897 | 16.53 | 17.59 | 16.76 | -1.37 % | +1.15 % | no |
| _74_ NAND2xp5 B to Y | fall to rise | A | 18.15 | 0.802 | 14.46 | 14.01 | 14.46 | -0.05 % | +0.76 % | no |
| _75_ XNOR2xp5 B to Y | rise to rise | A | 18.26 | 2.000 | 27.92 | 28.83 | 27.97 | -0.18 % | +0.07 % | no |

## tt0p675, R, FAx1 mapping

**path1**: b[0] fall to s[3] rise, STA 173.74 ps, ngspice 169.43 ps, error +2.54 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.520 | 24.08 | 23.40 | 24.06 | +0.12 % | -0.49 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 33.00 | 1.329 | 16.67 | 15.39 | 16.97 | -1.76 % | +0.61 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 15.88 | 0.520 | 20.88 | 21.27 | 20.83 | +0.27 % | -0.38 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 32.87 | 1.329 | 16.63 | 15.26 | 16.93 | -1.77 % | +0.63 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 15.85 | 0.520 | 20.87 | 21.23 | 20.82 | +0.27 % | -0.38 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 32.87 | 1.329 | 16.63 | 15.26 | 16.93 | -1.77 % | +0.63 % | no |
| _19_ FAx1 CI to SN | fall to fall | (!A * B) | 15.85 | 0.518 | 39.19 | 39.70 | 39.13 | +0.15 % | +0.02 % | load below 0.72 to 46.08 |
| _12_ INVx1 A to Y | fall to rise | none | 24.03 | 2.000 | 18.78 | 17.93 | 18.86 | -0.42 % | +1.11 % | no |

**path2**: b[0] fall to co fall, STA 156.12 ps, ngspice 152.69 ps, error +2.24 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.520 | 24.08 | 23.40 | 24.06 | +0.12 % | -0.49 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 33.00 | 1.329 | 16.67 | 15.39 | 16.97 | -1.76 % | +0.61 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 15.88 | 0.520 | 20.88 | 21.27 | 20.83 | +0.27 % | -0.38 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 32.87 | 1.329 | 16.63 | 15.26 | 16.93 | -1.77 % | +0.63 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 15.85 | 0.520 | 20.87 | 21.23 | 20.82 | +0.27 % | -0.38 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 32.87 | 1.329 | 16.63 | 15.26 | 16.93 | -1.77 % | +0.63 % | no |
| _19_ FAx1 CI to CON | fall to rise | (!A * B) | 15.85 | 0.520 | 20.87 | 21.24 | 20.82 | +0.27 % | -0.38 % | load below 0.72 to 46.08 |
| _11_ INVx1 A to Y | rise to fall | none | 32.87 | 2.000 | 19.47 | 19.65 | 19.82 | -1.76 % | +1.30 % | no |

**path3**: b[0] fall to s[2] rise, STA 136.23 ps, ngspice 132.95 ps, error +2.47 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.520 | 24.08 | 23.40 | 24.06 | +0.12 % | -0.49 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 33.00 | 1.329 | 16.67 | 15.39 | 16.97 | -1.76 % | +0.61 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 15.88 | 0.520 | 20.88 | 21.27 | 20.83 | +0.27 % | -0.38 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 32.87 | 1.329 | 16.63 | 15.26 | 16.93 | -1.77 % | +0.63 % | no |
| _20_ FAx1 CI to SN | fall to fall | (!A * B) | 15.85 | 0.518 | 39.19 | 39.70 | 39.13 | +0.15 % | +0.02 % | load below 0.72 to 46.08 |
| _14_ INVx1 A to Y | fall to rise | none | 24.03 | 2.000 | 18.78 | 17.93 | 18.86 | -0.42 % | +1.11 % | no |

## tt0p675, L, ABC mapping

**path1**: a[0] fall to s[3] rise, STA 97.80 ps, ngspice 96.02 ps, error +1.85 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _51_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.350 | 25.00 | 23.78 | 25.04 | -0.16 % | -0.02 % | no |
| _53_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 22.40 | 0.959 | 16.07 | 15.66 | 16.17 | -0.62 % | +0.45 % | no |
| _54_ NAND2xp5 B to Y | rise to fall | A | 22.23 | 0.918 | 12.33 | 12.63 | 12.54 | -1.71 % | +0.39 % | no |
| _55_ AOI22xp5 B1 to Y | fall to rise | (!A1 * A2 * B2) | 16.27 | 0.955 | 16.51 | 15.96 | 16.52 | -0.02 % | +0.54 % | no |
| _60_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 24.14 | 0.440 | 10.30 | 10.03 | 10.46 | -1.51 % | -1.03 % | no |
| _72_ NAND2xp5 A to Y | fall to rise | B | 13.04 | 2.000 | 17.59 | 17.96 | 17.60 | -0.06 % | +0.58 % | no |

**path2**: a[0] fall to co rise, STA 97.24 ps, ngspice 95.44 ps, error +1.89 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _51_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.350 | 25.00 | 23.78 | 25.04 | -0.16 % | -0.02 % | no |
| _53_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 22.40 | 0.959 | 16.07 | 15.66 | 16.17 | -0.62 % | +0.45 % | no |
| _54_ NAND2xp5 B to Y | rise to fall | A | 22.23 | 0.918 | 12.33 | 12.63 | 12.54 | -1.71 % | +0.39 % | no |
| _55_ AOI22xp5 B1 to Y | fall to rise | (!A1 * A2 * B2) | 16.27 | 0.955 | 16.51 | 15.97 | 16.52 | -0.02 % | +0.54 % | no |
| _58_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 24.14 | 0.450 | 10.37 | 9.89 | 10.54 | -1.54 % | -0.93 % | no |
| _59_ NAND2xp5 B to Y | fall to rise | A | 12.85 | 2.000 | 16.95 | 17.51 | 16.97 | -0.08 % | +0.66 % | no |

**path3**: a[0] fall to s[2] rise, STA 86.64 ps, ngspice 85.83 ps, error +0.94 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _51_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.350 | 25.00 | 23.78 | 25.04 | -0.16 % | -0.02 % | no |
| _53_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 22.40 | 0.959 | 16.07 | 15.66 | 16.17 | -0.62 % | +0.45 % | no |
| _54_ NAND2xp5 B to Y | rise to fall | A | 22.23 | 0.918 | 12.33 | 13.60 | 12.54 | -1.71 % | +0.39 % | no |
| _74_ NAND2xp5 B to Y | fall to rise | A | 16.27 | 0.828 | 11.57 | 10.83 | 11.60 | -0.23 % | +0.82 % | no |
| _75_ XNOR2xp5 B to Y | rise to rise | A | 16.65 | 2.000 | 21.68 | 21.96 | 21.78 | -0.48 % | +0.21 % | no |

## tt0p675, L, FAx1 mapping

**path1**: b[0] fall to s[3] rise, STA 135.34 ps, ngspice 130.62 ps, error +3.61 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.542 | 19.58 | 19.11 | 19.57 | +0.01 % | -0.36 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 30.19 | 1.379 | 12.37 | 11.37 | 12.60 | -1.87 % | -0.66 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 15.08 | 0.542 | 16.78 | 16.71 | 16.74 | +0.25 % | -0.15 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 29.91 | 1.379 | 12.32 | 11.21 | 12.56 | -1.88 % | -0.62 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 15.02 | 0.542 | 16.77 | 16.69 | 16.73 | +0.25 % | -0.14 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 29.91 | 1.379 | 12.32 | 11.20 | 12.56 | -1.88 % | -0.62 % | no |
| _19_ FAx1 CI to SN | fall to fall | (!A * B) | 15.02 | 0.540 | 30.30 | 30.29 | 30.26 | +0.13 % | +0.00 % | load below 0.72 to 46.08 |
| _12_ INVx1 A to Y | fall to rise | none | 21.96 | 2.000 | 14.90 | 14.05 | 15.02 | -0.78 % | +0.66 % | no |

**path2**: b[0] fall to co fall, STA 121.52 ps, ngspice 117.55 ps, error +3.37 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.542 | 19.58 | 19.11 | 19.57 | +0.01 % | -0.36 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 30.19 | 1.379 | 12.37 | 11.37 | 12.60 | -1.87 % | -0.66 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 15.08 | 0.542 | 16.78 | 16.71 | 16.74 | +0.25 % | -0.15 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 29.91 | 1.379 | 12.32 | 11.21 | 12.56 | -1.88 % | -0.62 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 15.02 | 0.542 | 16.77 | 16.69 | 16.73 | +0.25 % | -0.14 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 29.91 | 1.379 | 12.32 | 11.21 | 12.56 | -1.88 % | -0.62 % | no |
| _19_ FAx1 CI to CON | fall to rise | (!A * B) | 15.02 | 0.542 | 16.77 | 16.67 | 16.73 | +0.25 % | -0.14 % | load below 0.72 to 46.08 |
| _11_ INVx1 A to Y | rise to fall | none | 29.91 | 2.000 | 14.61 | 14.59 | 15.01 | -2.64 % | +0.60 % | no |

**path3**: b[0] fall to s[2] rise, STA 106.25 ps, ngspice 102.73 ps, error +3.43 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.542 | 19.58 | 19.11 | 19.57 | +0.01 % | -0.36 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 30.19 | 1.379 | 12.37 | 11.37 | 12.60 | -1.87 % | -0.66 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 15.08 | 0.542 | 16.78 | 16.71 | 16.74 | +0.25 % | -0.15 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 29.91 | 1.379 | 12.32 | 11.20 | 12.56 | -1.88 % | -0.62 % | no |
| _20_ FAx1 CI to SN | fall to fall | (!A * B) | 15.02 | 0.540 | 30.30 | 30.29 | 30.26 | +0.13 % | +0.00 % | load below 0.72 to 46.08 |
| _14_ INVx1 A to Y | fall to rise | none | 21.96 | 2.000 | 14.90 | 14.05 | 15.02 | -0.78 % | +0.66 % | no |

## tt0p675, SL, ABC mapping

**path1**: a[0] fall to s[3] rise, STA 82.06 ps, ngspice 79.47 ps, error +3.25 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _51_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.409 | 21.34 | 20.30 | 21.37 | -0.10 % | -0.01 % | no |
| _53_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 21.39 | 0.996 | 13.53 | 13.11 | 13.67 | -1.05 % | +0.44 % | no |
| _54_ NAND2xp5 B to Y | rise to fall | A | 20.57 | 0.958 | 9.98 | 9.78 | 10.09 | -1.09 % | +0.34 % | no |
| _55_ AOI22xp5 B1 to Y | fall to rise | (!A1 * A2 * B2) | 15.71 | 0.994 | 13.99 | 13.22 | 13.97 | +0.14 % | +0.51 % | no |
| _60_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 22.57 | 0.459 | 8.12 | 7.95 | 8.21 | -1.12 % | -1.16 % | no |
| _72_ NAND2xp5 A to Y | fall to rise | B | 13.15 | 2.000 | 15.10 | 15.11 | 15.08 | +0.08 % | +0.56 % | no |

**path2**: a[0] fall to co rise, STA 81.50 ps, ngspice 78.95 ps, error +3.23 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _51_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.409 | 21.34 | 20.30 | 21.37 | -0.10 % | -0.01 % | no |
| _53_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 21.39 | 0.996 | 13.53 | 13.11 | 13.67 | -1.05 % | +0.44 % | no |
| _54_ NAND2xp5 B to Y | rise to fall | A | 20.57 | 0.958 | 9.98 | 9.78 | 10.09 | -1.09 % | +0.34 % | no |
| _55_ AOI22xp5 B1 to Y | fall to rise | (!A1 * A2 * B2) | 15.71 | 0.994 | 13.99 | 13.23 | 13.97 | +0.14 % | +0.51 % | no |
| _58_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 22.57 | 0.469 | 8.17 | 7.84 | 8.27 | -1.13 % | -1.07 % | no |
| _59_ NAND2xp5 B to Y | fall to rise | A | 12.71 | 2.000 | 14.49 | 14.70 | 14.48 | +0.05 % | +0.59 % | no |

**path3**: a[0] fall to s[2] rise, STA 72.53 ps, ngspice 71.04 ps, error +2.09 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _51_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.409 | 21.34 | 20.30 | 21.37 | -0.10 % | -0.01 % | no |
| _53_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 21.39 | 0.996 | 13.53 | 13.09 | 13.67 | -1.05 % | +0.44 % | no |
| _54_ NAND2xp5 B to Y | rise to fall | A | 20.57 | 0.958 | 9.98 | 10.70 | 10.09 | -1.09 % | +0.34 % | no |
| _74_ NAND2xp5 B to Y | fall to rise | A | 15.71 | 0.853 | 9.80 | 9.05 | 9.93 | -1.36 % | +0.88 % | no |
| _75_ XNOR2xp5 B to Y | rise to rise | A | 16.03 | 2.000 | 17.87 | 17.90 | 17.99 | -0.62 % | +0.22 % | no |

## tt0p675, SL, FAx1 mapping

**path1**: b[0] fall to s[3] rise, STA 112.20 ps, ngspice 107.78 ps, error +4.10 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.565 | 16.74 | 16.44 | 16.75 | -0.04 % | -0.08 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 28.21 | 1.434 | 9.74 | 9.02 | 9.88 | -1.44 % | -1.25 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 14.84 | 0.565 | 14.29 | 14.01 | 14.25 | +0.29 % | -0.03 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 28.21 | 1.434 | 9.74 | 8.91 | 9.88 | -1.44 % | -1.25 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 14.84 | 0.565 | 14.29 | 14.00 | 14.25 | +0.29 % | -0.03 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 28.21 | 1.434 | 9.74 | 8.90 | 9.88 | -1.44 % | -1.25 % | no |
| _19_ FAx1 CI to SN | fall to fall | (!A * B) | 14.84 | 0.562 | 25.15 | 24.85 | 25.12 | +0.13 % | +0.09 % | load below 0.72 to 46.08 |
| _12_ INVx1 A to Y | fall to rise | none | 21.66 | 2.000 | 12.51 | 11.64 | 12.69 | -1.42 % | +0.59 % | no |

**path2**: b[0] fall to co fall, STA 100.41 ps, ngspice 96.84 ps, error +3.68 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.565 | 16.74 | 16.44 | 16.75 | -0.04 % | -0.08 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 28.21 | 1.434 | 9.74 | 9.02 | 9.88 | -1.44 % | -1.25 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 14.84 | 0.565 | 14.29 | 14.01 | 14.25 | +0.29 % | -0.03 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 28.21 | 1.434 | 9.74 | 8.91 | 9.88 | -1.44 % | -1.25 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 14.84 | 0.565 | 14.29 | 14.00 | 14.25 | +0.29 % | -0.03 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 28.21 | 1.434 | 9.74 | 8.91 | 9.88 | -1.44 % | -1.25 % | no |
| _19_ FAx1 CI to CON | fall to rise | (!A * B) | 14.84 | 0.565 | 14.29 | 13.95 | 14.25 | +0.29 % | -0.03 % | load below 0.72 to 46.08 |
| _11_ INVx1 A to Y | rise to fall | none | 28.21 | 2.000 | 11.58 | 11.61 | 11.88 | -2.57 % | -0.01 % | no |

**path3**: b[0] fall to s[2] rise, STA 88.17 ps, ngspice 84.88 ps, error +3.88 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.565 | 16.74 | 16.44 | 16.75 | -0.04 % | -0.08 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 28.21 | 1.434 | 9.74 | 9.02 | 9.88 | -1.44 % | -1.25 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 14.84 | 0.565 | 14.29 | 14.01 | 14.25 | +0.29 % | -0.03 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 28.21 | 1.434 | 9.74 | 8.90 | 9.88 | -1.44 % | -1.25 % | no |
| _20_ FAx1 CI to SN | fall to fall | (!A * B) | 14.84 | 0.562 | 25.15 | 24.85 | 25.12 | +0.13 % | +0.09 % | load below 0.72 to 46.08 |
| _14_ INVx1 A to Y | fall to rise | none | 21.66 | 2.000 | 12.51 | 11.64 | 12.69 | -1.42 % | +0.59 % | no |

## tt0p625, R, ABC mapping

**path1**: a[0] fall to s[3] rise, STA 142.15 ps, ngspice 141.71 ps, error +0.31 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _50_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.268 | 34.70 | 33.00 | 34.76 | -0.17 % | +0.00 % | no |
| _52_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 28.12 | 0.906 | 23.86 | 23.42 | 23.88 | -0.05 % | +1.16 % | no |
| _53_ NAND2xp5 B to Y | rise to fall | A | 28.40 | 0.880 | 19.17 | 20.65 | 19.35 | -0.95 % | +1.39 % | no |
| _55_ AOI22xp5 B2 to Y | fall to rise | (!A1 * A2 * B1) | 19.66 | 0.902 | 22.88 | 22.72 | 22.92 | -0.17 % | +0.26 % | no |
| _60_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 31.02 | 0.412 | 16.78 | 15.94 | 17.08 | -1.77 % | +1.36 % | no |
| _72_ NAND2xp5 A to Y | fall to rise | B | 15.18 | 2.000 | 24.76 | 25.98 | 24.79 | -0.09 % | +0.23 % | no |

**path2**: a[0] fall to co rise, STA 141.59 ps, ngspice 141.04 ps, error +0.39 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _50_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.268 | 34.70 | 33.00 | 34.76 | -0.17 % | +0.00 % | no |
| _52_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 28.12 | 0.906 | 23.86 | 23.42 | 23.88 | -0.05 % | +1.16 % | no |
| _53_ NAND2xp5 B to Y | rise to fall | A | 28.40 | 0.880 | 19.17 | 20.65 | 19.35 | -0.95 % | +1.39 % | no |
| _55_ AOI22xp5 B2 to Y | fall to rise | (!A1 * A2 * B1) | 19.66 | 0.902 | 22.88 | 22.72 | 22.92 | -0.17 % | +0.26 % | no |
| _58_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 31.02 | 0.423 | 16.88 | 15.76 | 17.19 | -1.79 % | +1.39 % | no |
| _59_ NAND2xp5 B to Y | fall to rise | A | 15.31 | 2.000 | 24.10 | 25.48 | 24.13 | -0.13 % | +0.19 % | no |

**path3**: a[0] fall to s[2] rise, STA 126.25 ps, ngspice 126.85 ps, error -0.47 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _50_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.268 | 34.70 | 33.00 | 34.76 | -0.17 % | +0.00 % | no |
| _52_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 28.12 | 0.906 | 23.86 | 23.42 | 23.88 | -0.05 % | +1.16 % | no |
| _53_ NAND2xp5 B to Y | rise to fall | A | 28.40 | 0.880 | 19.17 | 20.70 | 19.35 | -0.95 % | +1.39 % | no |
| _74_ NAND2xp5 B to Y | fall to rise | A | 19.66 | 0.791 | 16.44 | 16.29 | 16.46 | -0.14 % | +0.38 % | no |
| _75_ XNOR2xp5 B to Y | rise to rise | A | 19.90 | 2.000 | 32.08 | 33.44 | 32.15 | -0.21 % | +0.01 % | no |

## tt0p625, R, FAx1 mapping

**path1**: b[0] fall to s[3] rise, STA 199.54 ps, ngspice 196.05 ps, error +1.78 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.510 | 27.18 | 26.39 | 27.16 | +0.10 % | -0.44 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 35.98 | 1.305 | 19.33 | 18.03 | 19.60 | -1.38 % | +0.75 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 16.79 | 0.510 | 23.83 | 24.56 | 23.78 | +0.21 % | -0.67 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 35.97 | 1.305 | 19.33 | 17.89 | 19.60 | -1.38 % | +0.75 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 16.79 | 0.510 | 23.83 | 24.51 | 23.78 | +0.21 % | -0.67 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 35.97 | 1.305 | 19.33 | 17.90 | 19.60 | -1.38 % | +0.75 % | no |
| _19_ FAx1 CI to SN | fall to fall | (!A * B) | 16.79 | 0.508 | 45.19 | 46.05 | 45.14 | +0.11 % | +0.01 % | load below 0.72 to 46.08 |
| _12_ INVx1 A to Y | fall to rise | none | 26.00 | 2.000 | 21.53 | 20.71 | 21.59 | -0.27 % | +1.26 % | no |

**path2**: b[0] fall to co fall, STA 179.16 ps, ngspice 176.79 ps, error +1.34 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.510 | 27.18 | 26.39 | 27.16 | +0.10 % | -0.44 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 35.98 | 1.305 | 19.33 | 18.03 | 19.60 | -1.38 % | +0.75 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 16.79 | 0.510 | 23.83 | 24.56 | 23.78 | +0.21 % | -0.67 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 35.97 | 1.305 | 19.33 | 17.89 | 19.60 | -1.38 % | +0.75 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 16.79 | 0.510 | 23.83 | 24.51 | 23.78 | +0.21 % | -0.67 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 35.97 | 1.305 | 19.33 | 17.90 | 19.60 | -1.38 % | +0.75 % | no |
| _19_ FAx1 CI to CON | fall to rise | (!A * B) | 16.79 | 0.510 | 23.83 | 24.53 | 23.78 | +0.21 % | -0.67 % | load below 0.72 to 46.08 |
| _11_ INVx1 A to Y | rise to fall | none | 35.97 | 2.000 | 22.50 | 22.97 | 22.77 | -1.19 % | +1.21 % | no |

**path3**: b[0] fall to s[2] rise, STA 156.38 ps, ngspice 153.65 ps, error +1.78 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.510 | 27.18 | 26.39 | 27.16 | +0.10 % | -0.44 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 35.98 | 1.305 | 19.33 | 18.03 | 19.60 | -1.38 % | +0.75 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 16.79 | 0.510 | 23.83 | 24.56 | 23.78 | +0.21 % | -0.67 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 35.97 | 1.305 | 19.33 | 17.89 | 19.60 | -1.38 % | +0.75 % | no |
| _20_ FAx1 CI to SN | fall to fall | (!A * B) | 16.79 | 0.508 | 45.19 | 46.05 | 45.14 | +0.11 % | +0.01 % | load below 0.72 to 46.08 |
| _14_ INVx1 A to Y | fall to rise | none | 26.00 | 2.000 | 21.53 | 20.71 | 21.59 | -0.27 % | +1.26 % | no |

## tt0p625, L, ABC mapping

**path1**: a[0] fall to s[3] rise, STA 107.18 ps, ngspice 105.38 ps, error +1.71 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _50_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.327 | 27.14 | 25.83 | 27.19 | -0.16 % | -0.00 % | no |
| _52_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 23.53 | 0.944 | 17.77 | 17.41 | 17.87 | -0.53 % | +0.61 % | no |
| _53_ NAND2xp5 B to Y | rise to fall | A | 23.91 | 0.920 | 13.80 | 14.20 | 14.07 | -1.91 % | +0.73 % | no |
| _55_ AOI22xp5 B2 to Y | fall to rise | (!A1 * A2 * B1) | 17.30 | 0.940 | 17.53 | 17.02 | 17.53 | -0.03 % | +0.63 % | no |
| _60_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 26.52 | 0.432 | 11.65 | 11.10 | 11.87 | -1.83 % | -0.90 % | no |
| _72_ NAND2xp5 A to Y | fall to rise | B | 13.64 | 2.000 | 19.28 | 19.81 | 19.30 | -0.08 % | +0.57 % | no |

**path2**: a[0] fall to co rise, STA 106.64 ps, ngspice 104.77 ps, error +1.79 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _50_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.327 | 27.14 | 25.83 | 27.19 | -0.16 % | -0.00 % | no |
| _52_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 23.53 | 0.944 | 17.77 | 17.41 | 17.87 | -0.53 % | +0.61 % | no |
| _53_ NAND2xp5 B to Y | rise to fall | A | 23.91 | 0.920 | 13.80 | 14.20 | 14.07 | -1.91 % | +0.73 % | no |
| _55_ AOI22xp5 B2 to Y | fall to rise | (!A1 * A2 * B1) | 17.30 | 0.940 | 17.53 | 17.02 | 17.53 | -0.03 % | +0.63 % | no |
| _58_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 26.52 | 0.442 | 11.73 | 10.96 | 11.95 | -1.86 % | -0.79 % | no |
| _59_ NAND2xp5 B to Y | fall to rise | A | 13.66 | 2.000 | 18.67 | 19.35 | 18.69 | -0.09 % | +0.69 % | no |

**path3**: a[0] fall to s[2] rise, STA 95.49 ps, ngspice 94.04 ps, error +1.54 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _50_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.327 | 27.14 | 25.83 | 27.19 | -0.16 % | -0.00 % | no |
| _52_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 23.53 | 0.944 | 17.77 | 17.41 | 17.87 | -0.53 % | +0.61 % | no |
| _53_ NAND2xp5 B to Y | rise to fall | A | 23.91 | 0.920 | 13.80 | 14.27 | 14.07 | -1.91 % | +0.73 % | no |
| _74_ NAND2xp5 B to Y | fall to rise | A | 17.30 | 0.818 | 12.79 | 12.07 | 12.79 | -0.02 % | +0.79 % | no |
| _75_ XNOR2xp5 B to Y | rise to rise | A | 17.53 | 2.000 | 23.99 | 24.46 | 24.08 | -0.36 % | +0.10 % | no |

## tt0p625, L, FAx1 mapping

**path1**: b[0] fall to s[3] rise, STA 150.05 ps, ngspice 145.20 ps, error +3.34 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.533 | 21.40 | 20.85 | 21.39 | +0.03 % | -0.58 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 32.21 | 1.359 | 13.90 | 12.78 | 14.16 | -1.85 % | -0.17 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 15.80 | 0.533 | 18.52 | 18.54 | 18.48 | +0.24 % | -0.41 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 31.95 | 1.359 | 13.85 | 12.59 | 14.11 | -1.88 % | -0.16 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 15.74 | 0.533 | 18.51 | 18.51 | 18.46 | +0.24 % | -0.40 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 31.95 | 1.359 | 13.85 | 12.59 | 14.11 | -1.88 % | -0.16 % | no |
| _19_ FAx1 CI to SN | fall to fall | (!A * B) | 15.74 | 0.531 | 33.61 | 33.72 | 33.57 | +0.14 % | +0.02 % | load below 0.72 to 46.08 |
| _12_ INVx1 A to Y | fall to rise | none | 22.86 | 2.000 | 16.41 | 15.62 | 16.53 | -0.68 % | +0.82 % | no |

**path2**: b[0] fall to co fall, STA 134.92 ps, ngspice 130.73 ps, error +3.20 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.533 | 21.40 | 20.85 | 21.39 | +0.03 % | -0.58 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 32.21 | 1.359 | 13.90 | 12.78 | 14.16 | -1.85 % | -0.17 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 15.80 | 0.533 | 18.52 | 18.54 | 18.48 | +0.24 % | -0.41 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 31.95 | 1.359 | 13.85 | 12.59 | 14.11 | -1.88 % | -0.16 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 15.74 | 0.533 | 18.51 | 18.51 | 18.46 | +0.24 % | -0.40 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 31.95 | 1.359 | 13.85 | 12.59 | 14.11 | -1.88 % | -0.16 % | no |
| _19_ FAx1 CI to CON | fall to rise | (!A * B) | 15.74 | 0.533 | 18.51 | 18.50 | 18.46 | +0.24 % | -0.40 % | load below 0.72 to 46.08 |
| _11_ INVx1 A to Y | rise to fall | none | 31.95 | 2.000 | 16.39 | 16.36 | 16.79 | -2.42 % | +0.93 % | no |

**path3**: b[0] fall to s[2] rise, STA 117.70 ps, ngspice 114.09 ps, error +3.16 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.533 | 21.40 | 20.85 | 21.39 | +0.03 % | -0.58 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 32.21 | 1.359 | 13.90 | 12.78 | 14.16 | -1.85 % | -0.17 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 15.80 | 0.533 | 18.52 | 18.54 | 18.48 | +0.24 % | -0.41 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 31.95 | 1.359 | 13.85 | 12.59 | 14.11 | -1.88 % | -0.16 % | no |
| _20_ FAx1 CI to SN | fall to fall | (!A * B) | 15.74 | 0.531 | 33.61 | 33.72 | 33.57 | +0.14 % | +0.02 % | load below 0.72 to 46.08 |
| _14_ INVx1 A to Y | fall to rise | none | 22.86 | 2.000 | 16.41 | 15.62 | 16.53 | -0.68 % | +0.82 % | no |

## tt0p625, SL, ABC mapping

**path1**: a[0] fall to s[3] rise, STA 87.74 ps, ngspice 85.42 ps, error +2.71 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _51_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.389 | 22.63 | 21.53 | 22.66 | -0.14 % | -0.03 % | no |
| _53_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 21.95 | 0.983 | 14.52 | 14.12 | 14.64 | -0.83 % | +0.43 % | no |
| _54_ NAND2xp5 B to Y | rise to fall | A | 21.62 | 0.944 | 10.72 | 10.67 | 10.89 | -1.52 % | +0.28 % | no |
| _55_ AOI22xp5 B1 to Y | fall to rise | (!A1 * A2 * B2) | 16.20 | 0.981 | 15.01 | 14.28 | 14.99 | +0.07 % | +0.45 % | no |
| _60_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 23.70 | 0.452 | 8.79 | 8.62 | 8.92 | -1.37 % | -1.52 % | no |
| _72_ NAND2xp5 A to Y | fall to rise | B | 13.43 | 2.000 | 16.08 | 16.20 | 16.07 | +0.02 % | +0.59 % | no |

**path2**: a[0] fall to co rise, STA 87.17 ps, ngspice 84.88 ps, error +2.70 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _51_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.389 | 22.63 | 21.53 | 22.66 | -0.14 % | -0.03 % | no |
| _53_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 21.95 | 0.983 | 14.52 | 14.12 | 14.64 | -0.83 % | +0.43 % | no |
| _54_ NAND2xp5 B to Y | rise to fall | A | 21.62 | 0.944 | 10.72 | 10.67 | 10.89 | -1.52 % | +0.28 % | no |
| _55_ AOI22xp5 B1 to Y | fall to rise | (!A1 * A2 * B2) | 16.20 | 0.981 | 15.01 | 14.29 | 14.99 | +0.07 % | +0.45 % | no |
| _58_ OAI21xp5 A2 to Y | rise to fall | (!A1 * B) | 23.70 | 0.462 | 8.86 | 8.50 | 8.98 | -1.39 % | -1.42 % | no |
| _59_ NAND2xp5 B to Y | fall to rise | A | 13.03 | 2.000 | 15.45 | 15.78 | 15.45 | +0.01 % | +0.67 % | no |

**path3**: a[0] fall to s[2] rise, STA 77.60 ps, ngspice 76.31 ps, error +1.68 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _51_ XNOR2xp5 A to Y | fall to fall | B | 20.00 | 1.389 | 22.63 | 21.53 | 22.66 | -0.14 % | -0.03 % | no |
| _53_ OAI21xp5 A2 to Y | fall to rise | (!A1 * B) | 21.95 | 0.983 | 14.52 | 14.10 | 14.64 | -0.83 % | +0.43 % | no |
| _54_ NAND2xp5 B to Y | rise to fall | A | 21.62 | 0.944 | 10.72 | 11.61 | 10.89 | -1.52 % | +0.28 % | no |
| _74_ NAND2xp5 B to Y | fall to rise | A | 16.20 | 0.844 | 10.50 | 9.75 | 10.61 | -0.95 % | +0.78 % | no |
| _75_ XNOR2xp5 B to Y | rise to rise | A | 16.56 | 2.000 | 19.23 | 19.32 | 19.34 | -0.59 % | +0.29 % | no |

## tt0p625, SL, FAx1 mapping

**path1**: b[0] fall to s[3] rise, STA 120.60 ps, ngspice 116.13 ps, error +3.85 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.557 | 17.83 | 17.48 | 17.83 | -0.03 % | -0.10 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 29.58 | 1.415 | 10.56 | 9.80 | 10.74 | -1.65 % | -1.23 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 15.27 | 0.557 | 15.31 | 15.08 | 15.27 | +0.26 % | +0.04 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 29.58 | 1.415 | 10.56 | 9.66 | 10.74 | -1.65 % | -1.23 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 15.27 | 0.557 | 15.31 | 15.07 | 15.27 | +0.26 % | +0.04 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 29.58 | 1.415 | 10.56 | 9.66 | 10.74 | -1.65 % | -1.23 % | no |
| _19_ FAx1 CI to SN | fall to fall | (!A * B) | 15.27 | 0.554 | 27.02 | 26.79 | 26.99 | +0.11 % | +0.03 % | load below 0.72 to 46.08 |
| _12_ INVx1 A to Y | fall to rise | none | 22.10 | 2.000 | 13.43 | 12.59 | 13.63 | -1.45 % | +0.64 % | no |

**path2**: b[0] fall to co fall, STA 108.03 ps, ngspice 104.38 ps, error +3.50 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.557 | 17.83 | 17.48 | 17.83 | -0.03 % | -0.10 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 29.58 | 1.415 | 10.56 | 9.80 | 10.74 | -1.65 % | -1.23 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 15.27 | 0.557 | 15.31 | 15.08 | 15.27 | +0.26 % | +0.04 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 29.58 | 1.415 | 10.56 | 9.66 | 10.74 | -1.65 % | -1.23 % | no |
| _20_ FAx1 CI to CON | fall to rise | (!A * B) | 15.27 | 0.557 | 15.31 | 15.07 | 15.27 | +0.26 % | +0.04 % | load below 0.72 to 46.08 |
| _13_ INVx1 A to Y | rise to fall | none | 29.58 | 1.415 | 10.56 | 9.66 | 10.74 | -1.65 % | -1.23 % | no |
| _19_ FAx1 CI to CON | fall to rise | (!A * B) | 15.27 | 0.557 | 15.31 | 15.02 | 15.27 | +0.26 % | +0.04 % | load below 0.72 to 46.08 |
| _11_ INVx1 A to Y | rise to fall | none | 29.58 | 2.000 | 12.57 | 12.61 | 12.93 | -2.74 % | +0.06 % | no |

**path3**: b[0] fall to s[2] rise, STA 94.72 ps, ngspice 91.40 ps, error +3.63 %.

| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|
| _22_ FAx1 B to CON | fall to rise | (!A * CI) | 20.00 | 0.557 | 17.83 | 17.48 | 17.83 | -0.03 % | -0.10 % | load below 0.72 to 46.08 |
| _17_ INVx1 A to Y | rise to fall | none | 29.58 | 1.415 | 10.56 | 9.80 | 10.74 | -1.65 % | -1.23 % | no |
| _21_ FAx1 CI to CON | fall to rise | (!A * B) | 15.27 | 0.557 | 15.31 | 15.08 | 15.27 | +0.26 % | +0.04 % | load below 0.72 to 46.08 |
| _15_ INVx1 A to Y | rise to fall | none | 29.58 | 1.415 | 10.56 | 9.66 | 10.74 | -1.65 % | -1.23 % | no |
| _20_ FAx1 CI to SN | fall to fall | (!A * B) | 15.27 | 0.554 | 27.02 | 26.79 | 26.99 | +0.11 % | +0.03 % | load below 0.72 to 46.08 |
| _14_ INVx1 A to Y | fall to rise | none | 22.10 | 2.000 | 13.43 | 12.59 | 13.63 | -1.45 % | +0.64 % | no |

