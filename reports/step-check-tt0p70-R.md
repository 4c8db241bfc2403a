# Step check at tt0p70, flavour R

Written by `bin/ervolt step-report` on 2026-12-20, at commit 74dc9cf, from the results of `make step-check`. Each side state ran the four corner points and the centre of its grid twice, each edge from the DC state before it: once at the deck's largest step, and once at a fixed step of a quarter of the ramp's step (a 100th of the ramp, 0.0125 to 0.5 ps). A figure is the largest difference as a share of its bound. Delay and transition are bounded at 0.05 ps or 0.1 %, whichever is larger, and internal energy at 0.5 % of the entry or 0.5 % of the largest entry of its table among the points checked, whichever is larger.

| Cell | Side states | Edges | Delay | Transition | Internal energy | Deck run (s) | Fine run (s) | Result |
|---|---|---|---|---|---|---|---|---|
| FAx1_ASAP7_75t_R | 18 | 180 | 0.11 (-0.00542 ps at p0_0 fall) | 0.35 (+0.0176 ps at p6_0 rise) | 0.34 (+0.000144 fJ at p0_0 fall) | 92.2 | 1184.3 | within |
| AOI22xp5_ASAP7_75t_R | 12 | 120 | 0.20 (-0.0102 ps at p6_0 fall) | 0.52 (+0.0258 ps at p6_0 fall) | 0.49 (+9.84e-05 fJ at p6_6 fall) | 16.7 | 166.5 | within |
| OAI21xp5_ASAP7_75t_R | 5 | 50 | 0.09 (-0.0045 ps at p6_0 fall) | 0.47 (+0.0239 ps at p6_0 fall) | 0.50 (+0.000121 fJ at p6_6 fall) | 5.7 | 49.9 | within |
| XNOR2xp5_ASAP7_75t_R | 4 | 40 | 0.74 (+0.154 ps at p6_6 fall) | 0.46 (+0.0229 ps at p6_0 fall) | 0.39 (+0.000581 fJ at p6_6 rise) | 9.1 | 61.7 | within |
| NAND3xp33_ASAP7_75t_R | 3 | 30 | 0.12 (-0.0068 ps at p6_0 rise) | 0.35 (+0.0194 ps at p6_0 rise) | 0.42 (+6.36e-05 fJ at p6_6 fall) | 3.2 | 33.5 | within |
| NAND2xp5_ASAP7_75t_R | 2 | 20 | 0.08 (-0.0038 ps at p6_0 rise) | 0.49 (+0.0247 ps at p6_0 fall) | 0.51 (+7.99e-05 fJ at p6_6 fall) | 2.3 | 18.3 | within |
| INVx1_ASAP7_75t_R | 1 | 10 | 0.07 (-0.0191 ps at p6_6 fall) | 0.32 (+0.0162 ps at p6_0 fall) | 0.36 (+9.26e-05 fJ at p6_6 fall) | 0.5 | 4.1 | within |
| BUFx8_ASAP7_75t_R | 1 | 10 | 0.49 (+0.106 ps at p0_6 rise) | 0.11 (+0.00564 ps at p0_0 rise) | 0.09 (+0.0007 fJ at p6_6 rise) | 4.6 | 30.6 | within |

The deck's runs took 134 s and the fine runs 1549 s, one thread each.

Every comparison is within its bound.
