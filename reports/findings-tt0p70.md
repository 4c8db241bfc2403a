# Findings against the shipped tables at tt0p70

Written by `bin/ervolt findings` at commit 9c61d8b on 2026-12-21, from `build/signoff/ervolt/models/reference.tt0p70.csv` of 2026-12-21, the entry-by-entry comparison that signoff made of the full set's tables with the kit's. It holds 37632 entries in 768 tables, paired with the kit's by slew and load value. 0 more entries lie at index values that the grid study added and the kit's tables lack; they have no shipped counterpart and are not compared. The full list of findings is in `findings-tt0p70.csv` and the audit's in `audit-tt.csv`, under `build/reports`.

## Error histograms

The error is the shipped value less Ervolt's, in percent of Ervolt's value. Each flavour's histogram is also drawn in 1 % bins, in `histogram-tt0p70-FLAVOUR.png` beside the full list.

| Signed error | R | L | SL |
|---|---|---|---|
| below -50 % | 0 | 2 | 50 |
| -50 to -25 % | 0 | 37 | 56 |
| -25 to -10 % | 252 | 345 | 322 |
| -10 to -5 % | 896 | 451 | 387 |
| -5 to -2 % | 5639 | 3892 | 2768 |
| -2 to 0 % | 2374 | 3899 | 4036 |
| 0 to 2 % | 1283 | 1864 | 2289 |
| 2 to 5 % | 1213 | 1485 | 1702 |
| 5 to 10 % | 551 | 286 | 622 |
| 10 to 25 % | 57 | 10 | 48 |
| 25 to 50 % | 136 | 117 | 98 |
| 50 % and above | 143 | 156 | 166 |
| Entries | 12544 | 12544 | 12544 |
| Median absolute error | 2.82 % | 2.24 % | 1.97 % |
| Median at most 25 % | met | met | met |

## Findings per flavour and cause

A finding is an entry whose shipped value is off Ervolt's by more than 5 % of Ervolt's value or 2 ps, whichever is larger. Each table that holds findings gets one cause, the first rule below that fits. A count is of findings, with the tables that hold them in parentheses.

| Cause | Rule | R | L | SL |
|---|---|---|---|---|
| opposite signs | every finding has the two values of opposite signs (delays near zero) | 0 | 0 | 0 |
| shipped line bends | every finding lies on a shipped row or column that rises and falls where Ervolt's is monotonic | 3 (1) | 1 (1) | 1 (1) |
| non_unate table holds the other sense | the shipped values agree within the bound with those compared with Ervolt's default arc of the other sense, which fits them within 5 % at the median where this one does not | 292 (6) | 196 (4) | 147 (3) |
| one table for every side state | the shipped values agree within the bound with those compared with another side state of Ervolt's, which has no finding | 0 | 1 (1) | 3 (3) |
| scaled table | shipped over Ervolt within 2 % of its median at every entry of 2 ps or more | 0 | 0 | 0 |
| grows with slew | less the table's median error, the largest error is at the largest slew, and the smallest slew and the findings of the first half of the slews are within 5 % | 910 (62) | 578 (68) | 873 (107) |
| grows with load | the same along the load axis | 0 | 11 (2) | 66 (13) |
| grows with slew and load | both of the above | 9 (3) | 0 | 0 |
| table-wide offset | the table's median error is 2.5 % or more, and every finding is within 2.5 % of it | 102 (13) | 0 | 0 |
| diagonal ridge | two or more findings, all on at most three neighbouring diagonals of the grid | 359 (68) | 85 (20) | 7 (2) |
| no pattern | none of the above | 29 (11) | 131 (14) | 206 (9) |

## Findings per cell

| Cell | Flavour | Entries | Findings (tables) |
|---|---|---|---|
| AOI22xp5 | L | 3136 | 195 (29) |
| AOI22xp5 | R | 3136 | 347 (42) |
| AOI22xp5 | SL | 3136 | 318 (36) |
| BUFx8 | L | 196 | 10 (1) |
| BUFx8 | R | 196 | 8 (1) |
| BUFx8 | SL | 196 | 11 (2) |
| FAx1 | L | 5292 | 496 (44) |
| FAx1 | R | 5292 | 814 (65) |
| FAx1 | SL | 5292 | 594 (58) |
| INVx1 | L | 196 | 18 (3) |
| INVx1 | R | 196 | 27 (4) |
| INVx1 | SL | 196 | 19 (2) |
| NAND2xp5 | L | 392 | 33 (4) |
| NAND2xp5 | R | 392 | 61 (7) |
| NAND2xp5 | SL | 392 | 47 (5) |
| NAND3xp33 | L | 588 | 50 (6) |
| NAND3xp33 | R | 588 | 107 (10) |
| NAND3xp33 | SL | 588 | 56 (6) |
| OAI21xp5 | L | 1176 | 89 (11) |
| OAI21xp5 | R | 1176 | 162 (19) |
| OAI21xp5 | SL | 1176 | 112 (15) |
| XNOR2xp5 | L | 1568 | 112 (12) |
| XNOR2xp5 | R | 1568 | 178 (16) |
| XNOR2xp5 | SL | 1568 | 146 (14) |

## The 20 largest findings

Sorted by the error in ps. Slew is in ps, load in fF, values in ps.

| Cell | Flavour | Arc | Table | Index | Slew | Load | Ervolt | Shipped | Error (ps) | Error | Cause |
|---|---|---|---|---|---|---|---|---|---|---|---|
| FAx1 | R | B to SN (negative) | cell_fall | 6 6 | 320 | 46.08 | 466.45 | 973.82 | +507.38 | +108.8 % | non_unate table holds the other sense |
| FAx1 | R | B to SN (negative) | cell_fall | 5 6 | 160 | 46.08 | 438.51 | 925.26 | +486.75 | +111.0 % | non_unate table holds the other sense |
| FAx1 | R | CI to SN (negative) | cell_fall | 6 6 | 320 | 46.08 | 499.55 | 982.93 | +483.38 | +96.8 % | non_unate table holds the other sense |
| FAx1 | R | A to SN (negative) | cell_fall | 6 6 | 320 | 46.08 | 484.41 | 966.15 | +481.74 | +99.4 % | non_unate table holds the other sense |
| FAx1 | R | A to SN (negative) | cell_fall | 5 6 | 160 | 46.08 | 447.31 | 925.90 | +478.60 | +107.0 % | non_unate table holds the other sense |
| FAx1 | R | CI to SN (negative) | cell_fall | 5 6 | 160 | 46.08 | 454.93 | 932.58 | +477.66 | +105.0 % | non_unate table holds the other sense |
| FAx1 | R | A to SN (negative) | cell_fall | 4 6 | 80 | 46.08 | 428.79 | 904.88 | +476.08 | +111.0 % | non_unate table holds the other sense |
| FAx1 | R | A to SN (negative) | cell_fall | 3 6 | 40 | 46.08 | 419.54 | 894.37 | +474.83 | +113.2 % | non_unate table holds the other sense |
| FAx1 | R | CI to SN (negative) | cell_fall | 4 6 | 80 | 46.08 | 432.70 | 907.13 | +474.43 | +109.6 % | non_unate table holds the other sense |
| FAx1 | R | B to SN (negative) | cell_fall | 4 6 | 80 | 46.08 | 424.59 | 898.67 | +474.08 | +111.7 % | non_unate table holds the other sense |
| FAx1 | R | A to SN (negative) | cell_fall | 2 6 | 20 | 46.08 | 414.94 | 888.84 | +473.90 | +114.2 % | non_unate table holds the other sense |
| FAx1 | R | A to SN (negative) | cell_fall | 1 6 | 10 | 46.08 | 412.62 | 885.91 | +473.29 | +114.7 % | non_unate table holds the other sense |
| FAx1 | R | CI to SN (negative) | cell_fall | 3 6 | 40 | 46.08 | 421.62 | 894.46 | +472.85 | +112.1 % | non_unate table holds the other sense |
| FAx1 | R | A to SN (negative) | cell_fall | 0 6 | 5 | 46.08 | 411.39 | 884.12 | +472.73 | +114.9 % | non_unate table holds the other sense |
| FAx1 | R | CI to SN (negative) | cell_fall | 2 6 | 20 | 46.08 | 416.11 | 888.17 | +472.06 | +113.4 % | non_unate table holds the other sense |
| FAx1 | R | CI to SN (negative) | cell_fall | 1 6 | 10 | 46.08 | 413.37 | 885.15 | +471.78 | +114.1 % | non_unate table holds the other sense |
| FAx1 | R | CI to SN (negative) | cell_fall | 0 6 | 5 | 46.08 | 412.01 | 883.36 | +471.35 | +114.4 % | non_unate table holds the other sense |
| FAx1 | R | B to SN (negative) | cell_fall | 3 6 | 40 | 46.08 | 417.58 | 885.52 | +467.94 | +112.1 % | non_unate table holds the other sense |
| FAx1 | R | B to SN (negative) | cell_fall | 2 6 | 20 | 46.08 | 413.94 | 879.26 | +465.33 | +112.4 % | non_unate table holds the other sense |
| FAx1 | R | B to SN (negative) | cell_fall | 1 6 | 10 | 46.08 | 411.94 | 876.01 | +464.08 | +112.7 % | non_unate table holds the other sense |

## Shipped-table audit

The audit reads the kit's TT Liberty alone, every file of the R, L and SL flavours.

### Counts

| Check | Examined | Findings |
| --- | ---: | ---: |
| Delay or transition falls as load grows | 434742 rows | 1 |
| Output transition falls as input slew grows | 217371 columns | 107000 |
| Delay falls as input slew grows | 217371 columns | 15369 |
| timing_sense disagrees with the function | 15249 arcs | 0 |
| Arc is related to an output pin | 16836 arcs | 30 |

| Where the kit delay falls as input slew grows | Findings |
| --- | ---: |
| Ervolt's table also falls there | 75 |
| Ervolt's table does not fall there | 91 |
| Ervolt does not characterise the arc | 15203 |
| Ervolt's grid lacks those index values | 0 |

| Check | Largest fall below 0.1 % | 0.1 to 1 % | 1 % and above |
| --- | ---: | ---: | ---: |
| Delay or transition falls as load grows | 0 | 1 | 0 |
| Output transition falls as input slew grows | 97367 | 9597 | 36 |
| Delay falls as input slew grows | 142 | 1085 | 14142 |

### Findings per library file

| Library | Cells | Falls with load | Transition falls with slew | Delay falls with slew | Wrong sense | Related to an output |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| asap7sc7p5t_AO_LVT_TT_nldm_211120.lib.gz | 42 | 0 | 18975 | 923 | 0 | 0 |
| asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz | 42 | 0 | 23348 | 0 | 0 | 0 |
| asap7sc7p5t_AO_SLVT_TT_nldm_211120.lib.gz | 42 | 0 | 11694 | 5313 | 0 | 0 |
| asap7sc7p5t_DFFHQNH2V2X_LVT_TT_nldm_FAKE.lib | 3 | 0 | 124 | 0 | 0 | 0 |
| asap7sc7p5t_DFFHQNH2V2X_RVT_TT_nldm_FAKE.lib | 3 | 0 | 144 | 0 | 0 | 0 |
| asap7sc7p5t_DFFHQNH2V2X_SLVT_TT_nldm_FAKE.lib | 3 | 0 | 152 | 0 | 0 | 0 |
| asap7sc7p5t_DFFHQNV2X_LVT_TT_nldm_FAKE.lib | 3 | 0 | 62 | 0 | 0 | 0 |
| asap7sc7p5t_DFFHQNV2X_RVT_TT_nldm_FAKE.lib | 3 | 0 | 72 | 0 | 0 | 0 |
| asap7sc7p5t_DFFHQNV2X_SLVT_TT_nldm_FAKE.lib | 3 | 0 | 76 | 0 | 0 | 0 |
| asap7sc7p5t_DFFHQNV4X_LVT_TT_nldm_FAKE.lib | 3 | 0 | 124 | 0 | 0 | 0 |
| asap7sc7p5t_DFFHQNV4X_RVT_TT_nldm_FAKE.lib | 3 | 0 | 144 | 0 | 0 | 0 |
| asap7sc7p5t_DFFHQNV4X_SLVT_TT_nldm_FAKE.lib | 3 | 0 | 152 | 0 | 0 | 0 |
| asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz | 37 | 0 | 197 | 14 | 0 | 0 |
| asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz | 37 | 0 | 270 | 0 | 0 | 0 |
| asap7sc7p5t_INVBUF_SLVT_TT_nldm_220122.lib.gz | 37 | 0 | 138 | 51 | 0 | 0 |
| asap7sc7p5t_OA_LVT_TT_nldm_211120.lib.gz | 34 | 0 | 15483 | 1277 | 0 | 0 |
| asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz | 34 | 0 | 20484 | 5 | 0 | 0 |
| asap7sc7p5t_OA_SLVT_TT_nldm_211120.lib.gz | 34 | 1 | 9429 | 6857 | 0 | 0 |
| asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib | 33 | 0 | 475 | 3 | 0 | 0 |
| asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib | 33 | 0 | 528 | 0 | 0 | 0 |
| asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib | 33 | 0 | 404 | 64 | 0 | 0 |
| asap7sc7p5t_SIMPLE_LVT_TT_nldm_211120.lib.gz | 56 | 0 | 1525 | 208 | 0 | 10 |
| asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz | 56 | 0 | 1992 | 5 | 0 | 10 |
| asap7sc7p5t_SIMPLE_SLVT_TT_nldm_211120.lib.gz | 56 | 0 | 1008 | 649 | 0 | 10 |

### Not checked

| Reason | Count |
| --- | ---: |
| sense not checked: function reads IQ, which is not an input pin | 18 |
| sense not checked: output pin has no function | 90 |
| sense not checked: related pin is an output pin | 30 |
| sense not checked: timing_type clear | 21 |
| sense not checked: timing_type falling_edge | 33 |
| sense not checked: timing_type hold_falling | 129 |
| sense not checked: timing_type hold_rising | 345 |
| sense not checked: timing_type min_pulse_width | 237 |
| sense not checked: timing_type non_seq_hold_rising | 18 |
| sense not checked: timing_type non_seq_setup_rising | 18 |
| sense not checked: timing_type preset | 24 |
| sense not checked: timing_type recovery_rising | 12 |
| sense not checked: timing_type removal_rising | 12 |
| sense not checked: timing_type rising_edge | 126 |
| sense not checked: timing_type setup_falling | 129 |
| sense not checked: timing_type setup_rising | 345 |
| table not read: template constraint_template_7x7 (constrained_pin_transition by related_pin_transition) | 1956 |
| table not read: template mpw_constraint_template_7x7 (constrained_pin_transition) | 396 |

### Delay or transition falls as load grows

1 finding, 1 listed, the largest falls first; the full list is in the CSV file.

| Cell | Arc | Table | Detail |
| --- | --- | --- | --- |
| OAI31xp67_ASAP7_75t_SL | A3 -> Y | fall_transition | At input slew 320 ps the value falls from 90.08 to 89.8483 ps as load grows from 0.36 to 0.72 fF, by 0.257 %; 1 of 6 steps fall. |

### Output transition falls as input slew grows

107000 findings, 5 listed, the largest falls first; the full list is in the CSV file.

| Cell | Arc | Table | Detail |
| --- | --- | --- | --- |
| ICGx3_ASAP7_75t_R | CLK -> GCLK when (!ENA \* !SE) (combinational_fall) | fall_transition | At load 1.44 fF the value falls from 10.5313 to 10.1228 ps as input slew grows from 160 to 320 ps, by 3.88 %; 1 of 6 steps fall. |
| ICGx3_ASAP7_75t_R | CLK -> GCLK when (!ENA \* !SE) (combinational_fall) | fall_transition | At load 2.88 fF the value falls from 12.787 to 12.5227 ps as input slew grows from 160 to 320 ps, by 2.07 %; 1 of 6 steps fall. |
| FAx1_ASAP7_75t_SL | CI -> SN when (!A \* B) | rise_transition | At load 0.72 fF the value falls from 20.5769 to 20.1887 ps as input slew grows from 20 to 40 ps, by 1.89 %; 1 of 6 steps fall. |
| ICGx4_ASAP7_75t_R | CLK -> GCLK when (!ENA \* !SE) (combinational_fall) | fall_transition | At load 1.44 fF the value falls from 8.729 to 8.5653 ps as input slew grows from 160 to 320 ps, by 1.88 %; 2 of 6 steps fall. |
| FAx1_ASAP7_75t_SL | CI -> SN when (A \* !B) | rise_transition | At load 0.72 fF the value falls from 22.3898 to 21.9917 ps as input slew grows from 20 to 40 ps, by 1.78 %; 2 of 6 steps fall. |

### Delay falls as input slew grows

15369 findings, 5 listed, the largest falls first; the full list is in the CSV file.

| Cell | Arc | Table | Detail |
| --- | --- | --- | --- |
| OAI221xp5_ASAP7_75t_SL | A1 -> Y when (!A2 \* !B1 \* B2 \* C) | cell_fall | At load 0.36 fF the value falls from -0.0275905 to -14.2872 ps as input slew grows from 160 to 320 ps, by 5.17e+04 %; 5 of 6 steps fall. Ervolt does not characterise the arc. |
| OAI221xp5_ASAP7_75t_SL | A1 -> Y | cell_fall | At load 0.36 fF the value falls from -0.0275905 to -14.2872 ps as input slew grows from 160 to 320 ps, by 5.17e+04 %; 5 of 6 steps fall. Ervolt does not characterise the arc. |
| AOI33xp33_ASAP7_75t_SL | B3 -> Y when (A1 \* !A2 \* !A3 \* B1 \* B2) + (!A1 \* A2 \* !A3 \* B1 \* B2) | cell_fall | At load 0.36 fF the value falls from 0.028343 to -12.1715 ps as input slew grows from 160 to 320 ps, by 4.3e+04 %; 5 of 6 steps fall. Ervolt does not characterise the arc. |
| A2O1A1Ixp33_ASAP7_75t_SL | B -> Y when (!A1 \* A2 \* C) | cell_fall | At load 0.36 fF the value falls from -0.0398823 to -10.1792 ps as input slew grows from 160 to 320 ps, by 2.54e+04 %; 4 of 6 steps fall. Ervolt does not characterise the arc. |
| AOI31xp33_ASAP7_75t_SL | A3 -> Y | cell_fall | At load 0.36 fF the value falls from -0.0549648 to -11.706 ps as input slew grows from 160 to 320 ps, by 2.12e+04 %; 4 of 6 steps fall. Ervolt does not characterise the arc. |

### timing_sense disagrees with the function

No findings.

### Arc is related to an output pin

30 findings, 5 listed; the full list is in the CSV file.

| Cell | Arc | Table | Detail |
| --- | --- | --- | --- |
| FAx1_ASAP7_75t_L | CON -> SN when (A \* B \* !CI) (combinational_fall) | - | related_pin CON is an output pin of the cell, so the arc starts at an output. |
| FAx1_ASAP7_75t_L | CON -> SN when (A \* !B \* CI) (combinational_fall) | - | related_pin CON is an output pin of the cell, so the arc starts at an output. |
| FAx1_ASAP7_75t_L | CON -> SN when (A \* !B \* !CI) (combinational_rise) | - | related_pin CON is an output pin of the cell, so the arc starts at an output. |
| FAx1_ASAP7_75t_L | CON -> SN when (!A \* B \* CI) (combinational_fall) | - | related_pin CON is an output pin of the cell, so the arc starts at an output. |
| FAx1_ASAP7_75t_L | CON -> SN when (!A \* B \* !CI) (combinational_rise) | - | related_pin CON is an output pin of the cell, so the arc starts at an output. |


## Flavour order

Each flavour's drive strength is I_eff = (Id(V, V) + Id(V, V/2)) / 2 at V = 0.70 V, from its device fit, the n device for falling outputs and the p device for rising ones. The sweep's own value, with Id(V, V/2) taken linearly between the two drain voltages that enclose V/2, must agree within 1 %.

| Flavour | nmos I_eff, fit (uA) | nmos, sweep (uA) | pmos I_eff, fit (uA) | pmos, sweep (uA) |
|---|---|---|---|---|
| R | 33.863 | 33.856 | 28.555 | 28.540 |
| L | 40.530 | 40.530 | 34.551 | 34.549 |
| SL | 45.547 | 45.534 | 39.492 | 39.485 |

At every entry of the cells held in every flavour (FAx1, AOI22xp5, OAI21xp5, XNOR2xp5, NAND3xp33, NAND2xp5, INVx1, BUFx8), the shipped value of a stronger flavour must not exceed that of a weaker one. 37632 flavour pairs of entries were compared, and 2399 contradict the drive strengths in the shipped tables. Ervolt's own tables contradict them at 2538 pairs, and at 2251 of the shipped findings, which are therefore physical rather than the kit's.

| Stronger over weaker | Table | Kit only | Kit and Ervolt |
|---|---|---|---|
| SL over L | fall_transition | 40 | 682 |
| SL over R | fall_transition | 8 | 445 |
| L over R | fall_transition | 1 | 197 |
| SL over L | rise_transition | 26 | 557 |
| SL over R | rise_transition | 22 | 314 |
| L over R | rise_transition | 38 | 44 |
| SL over L | cell_rise | 10 | 12 |
| SL over R | cell_rise | 3 | 0 |

The largest that Ervolt's tables do not share, by the shipped difference:

| Cell | Arc | Table | Slew (ps) | Load (fF) | Stronger, shipped (ps) | Weaker, shipped (ps) | Ervolt, stronger and weaker (ps) | Drive ratio |
|---|---|---|---|---|---|---|---|---|
| FAx1 | CI-SN@(!A&!B) | rise_transition | 320 | 1.44 | SL 112.722 | R 106.959 | 102.57, 104.81 | 1.383 |
| FAx1 | CI-SN~neg | rise_transition | 320 | 1.44 | SL 112.722 | R 106.959 | 102.57, 104.81 | 1.383 |
| FAx1 | CI-CON@(A&!B) | rise_transition | 320 | 1.44 | SL 111.333 | R 107.609 | 105.17, 105.59 | 1.383 |
| FAx1 | CI-CON~neg | rise_transition | 320 | 1.44 | SL 111.333 | R 107.609 | 105.17, 105.59 | 1.383 |
| AOI22xp5 | B1-Y@(A1&!A2&B2) | rise_transition | 320 | 0.36 | L 58.9263 | R 55.4307 | 56.01, 56.15 | 1.210 |
| AOI22xp5 | B1-Y@(!A1&A2&B2) | rise_transition | 320 | 0.36 | L 61.0842 | R 58.0415 | 58.08, 58.48 | 1.210 |
| AOI22xp5 | B1-Y | rise_transition | 320 | 0.36 | L 61.0842 | R 58.0415 | 58.08, 58.48 | 1.210 |
| NAND2xp5 | A-Y | rise_transition | 320 | 2.88 | SL 111.821 | R 108.81 | 103.64, 103.91 | 1.383 |
| XNOR2xp5 | B-Y@!A | rise_transition | 320 | 0.36 | L 61.0423 | R 58.4282 | 58.05, 58.87 | 1.210 |
| XNOR2xp5 | B-Y~neg | rise_transition | 320 | 0.36 | L 61.0423 | R 58.4282 | 58.05, 58.87 | 1.210 |
