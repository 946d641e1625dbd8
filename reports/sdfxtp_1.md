# sdfxtp_1 at every corner

## 1 Result

CLK to Q of sky130_fd_sc_hd__sdfxtp_1 lies 5.22 % from the kit's tt tables at the median of its delay and transition entries, the project's per-cell check. Its classes are given below.

| cell_rise % | cell_fall % | rise_transition % | fall_transition % |
|---|---|---|---|
| 3.36 | 4.05 | 14.47 | 3.86 |

## 2 Grid

Every corner searches one committed grid, made by the rounds of added points at tt and eol_idle (`make constraint-grid`). The index vectors of each group are given below in ns.

| pin | timing type | index_1 | index_2 |
|---|---|---|---|
| CLK | min_pulse_width | 0.01, 0.106541, 0.108694, 0.195784, 0.208225, 0.255, 0.5, 1.5 |  |
| D | hold_rising | 0.01, 0.255, 0.5, 1, 1.5 | 0.01, 0.255, 0.5, 1, 1.5 |
| D | setup_rising | 0.01, 0.255, 0.5, 1, 1.5 | 0.01, 0.255, 0.5, 1, 1.5 |
| SCD | hold_rising | 0.01, 0.255, 0.5, 1, 1.5 | 0.01, 0.255, 0.5, 1, 1.5 |
| SCD | setup_rising | 0.01, 0.255, 0.5, 1, 1.5 | 0.01, 0.255, 0.5, 1, 1.5 |
| SCE | hold_rising | 0.01, 0.255, 0.5, 1, 1.5 | 0.01, 0.255, 0.5, 1, 1.5 |
| SCE | setup_rising | 0.01, 0.255, 0.5, 1, 1.5 | 0.01, 0.255, 0.5, 1, 1.5 |

The rounds that made the grid are given below, with the searches of both corners, their check points and misses, and the index points that the misses asked for. Those of every round but the last were added to the grid.

| round | searches | check points | misses | points asked for |
|---|---|---|---|---|
| 0 | 312 | 392 | 354 | 29 |
| 1 | 864 | 1372 | 828 | 50 |

The clock slews of the pulse-width kinks are fall_constraint at eol_idle 208.23 ps, fall_constraint at tt 195.78 ps, rise_constraint at eol_idle 108.69 ps, rise_constraint at tt 106.54 ps, each an index point.

## 3 Constraints against the kit

The tt build runs 432 grid searches and 924 check searches, of at most 17508 transients. Each tt table is compared below with the kit's at the kit's grid points, as the median and the largest error of the table less the kit's.

| pin | timing type | table | points | median ps | largest ps |
|---|---|---|---|---|---|
| D | setup_rising | rise_constraint | 9 | +47.7 | +70.2 |
| D | setup_rising | fall_constraint | 9 | +15.3 | +36.5 |
| D | hold_rising | rise_constraint | 9 | -25.3 | -52.7 |
| D | hold_rising | fall_constraint | 9 | +17.7 | +96.9 |
| SCD | setup_rising | rise_constraint | 9 | +27.0 | +43.3 |
| SCD | setup_rising | fall_constraint | 9 | +34.2 | +72.0 |
| SCD | hold_rising | rise_constraint | 9 | -9.9 | -34.5 |
| SCD | hold_rising | fall_constraint | 9 | +12.2 | +53.3 |
| SCE | setup_rising | rise_constraint | 9 | +30.3 | +118.8 |
| SCE | setup_rising | fall_constraint | 9 | +29.7 | +116.8 |
| SCE | hold_rising | rise_constraint | 9 | -1.7 | +92.5 |
| SCE | hold_rising | fall_constraint | 9 | +34.4 | +102.4 |
| CLK | min_pulse_width | rise_constraint | 3 | +0.0 | -6.6 |
| CLK | min_pulse_width | fall_constraint | 3 | +0.0 | +23.0 |

## 4 Off-grid check

Each table is set against a direct bisection off its grid, within 2 ps. tt and eol_idle are checked at the centre and the four edge midpoints of every cell, the other simulated corners at the centre of every cell, which is a sample, and eol_worst at the same centres against the largest of the three end-of-life corners' direct searches. A table that misses is left out of its corner and listed in signoff/pending. The table gives, per corner and table, the count of check points, the misses and the worst error of the table less the direct value.

| corner | pin | timing type | table | checked at | points | misses | worst ps | at ns |
|---|---|---|---|---|---|---|---|---|
| tt | D | setup_rising | rise_constraint | every point | 56 | 40 | +12.50 | 0.1325, 0.01 |
| tt | D | setup_rising | fall_constraint | every point | 56 | 39 | +9.25 | 0.1325, 0.1325 |
| tt | D | hold_rising | rise_constraint | every point | 56 | 36 | -7.62 | 0.1325, 0.5 |
| tt | D | hold_rising | fall_constraint | every point | 56 | 32 | -7.88 | 0.1325, 0.1325 |
| tt | SCD | setup_rising | rise_constraint | every point | 56 | 35 | +12.38 | 0.1325, 0.255 |
| tt | SCD | setup_rising | fall_constraint | every point | 56 | 30 | +8.50 | 0.1325, 1.5 |
| tt | SCD | hold_rising | rise_constraint | every point | 56 | 32 | -7.50 | 0.1325, 0.5 |
| tt | SCD | hold_rising | fall_constraint | every point | 56 | 24 | -5.75 | 0.1325, 0.01 |
| tt | SCE | setup_rising | rise_constraint | every point | 56 | 45 | +13.64 | 0.1325, 1.25 |
| tt | SCE | setup_rising | fall_constraint | every point | 56 | 35 | +12.38 | 0.1325, 0.255 |
| tt | SCE | hold_rising | rise_constraint | every point | 56 | 33 | +10.76 | 0.01, 0.75 |
| tt | SCE | hold_rising | fall_constraint | every point | 56 | 24 | -5.63 | 0.1325, 0.01 |
| tt | CLK | min_pulse_width | rise_constraint | every point | 7 | 1 | +4.12 | 0.0582703 |
| tt | CLK | min_pulse_width | fall_constraint | every point | 7 | 2 | +4.00 | 0.152239 |
| eol_uniform | D | setup_rising | rise_constraint | centres | 16 | 6 | +9.50 | 0.1325, 0.1325 |
| eol_uniform | D | setup_rising | fall_constraint | centres | 16 | 10 | +9.38 | 0.1325, 0.1325 |
| eol_uniform | D | hold_rising | rise_constraint | centres | 16 | 8 | -5.12 | 0.1325, 0.3775 |
| eol_uniform | D | hold_rising | fall_constraint | centres | 16 | 11 | -8.00 | 0.1325, 0.1325 |
| eol_uniform | SCD | setup_rising | rise_constraint | centres | 16 | 5 | +10.87 | 0.1325, 0.1325 |
| eol_uniform | SCD | setup_rising | fall_constraint | centres | 16 | 6 | +7.75 | 0.1325, 0.3775 |
| eol_uniform | SCD | hold_rising | rise_constraint | centres | 16 | 7 | -5.63 | 0.1325, 0.1325 |
| eol_uniform | SCD | hold_rising | fall_constraint | centres | 16 | 6 | -5.12 | 0.1325, 0.1325 |
| eol_uniform | SCE | setup_rising | rise_constraint | centres | 16 | 10 | +16.99 | 0.1325, 1.25 |
| eol_uniform | SCE | setup_rising | fall_constraint | centres | 16 | 9 | +10.16 | 0.1325, 0.1325 |
| eol_uniform | SCE | hold_rising | rise_constraint | centres | 16 | 9 | +7.80 | 1.25, 0.1325 |
| eol_uniform | SCE | hold_rising | fall_constraint | centres | 16 | 6 | -5.50 | 0.1325, 0.1325 |
| eol_uniform | CLK | min_pulse_width | rise_constraint | centres | 7 | 1 | +3.75 | 0.0582703 |
| eol_uniform | CLK | min_pulse_width | fall_constraint | centres | 7 | 2 | +4.00 | 0.0582703 |
| eol_skewed | D | setup_rising | rise_constraint | centres | 16 | 6 | +9.50 | 0.1325, 0.1325 |
| eol_skewed | D | setup_rising | fall_constraint | centres | 16 | 10 | +9.38 | 0.1325, 0.1325 |
| eol_skewed | D | hold_rising | rise_constraint | centres | 16 | 8 | -5.12 | 0.1325, 0.3775 |
| eol_skewed | D | hold_rising | fall_constraint | centres | 16 | 11 | -8.00 | 0.1325, 0.1325 |
| eol_skewed | SCD | setup_rising | rise_constraint | centres | 16 | 5 | +10.87 | 0.1325, 0.1325 |
| eol_skewed | SCD | setup_rising | fall_constraint | centres | 16 | 6 | +7.75 | 0.1325, 0.3775 |
| eol_skewed | SCD | hold_rising | rise_constraint | centres | 16 | 7 | -5.63 | 0.1325, 0.1325 |
| eol_skewed | SCD | hold_rising | fall_constraint | centres | 16 | 6 | -5.12 | 0.1325, 0.1325 |
| eol_skewed | SCE | setup_rising | rise_constraint | centres | 16 | 10 | +16.99 | 0.1325, 1.25 |
| eol_skewed | SCE | setup_rising | fall_constraint | centres | 16 | 9 | +10.16 | 0.1325, 0.1325 |
| eol_skewed | SCE | hold_rising | rise_constraint | centres | 16 | 9 | +7.80 | 1.25, 0.1325 |
| eol_skewed | SCE | hold_rising | fall_constraint | centres | 16 | 6 | -5.50 | 0.1325, 0.1325 |
| eol_skewed | CLK | min_pulse_width | rise_constraint | centres | 7 | 1 | +3.75 | 0.0582703 |
| eol_skewed | CLK | min_pulse_width | fall_constraint | centres | 7 | 2 | +4.00 | 0.0582703 |
| eol_idle | D | setup_rising | rise_constraint | every point | 56 | 41 | +12.37 | 0.1325, 0.01 |
| eol_idle | D | setup_rising | fall_constraint | every point | 56 | 41 | +9.38 | 0.1325, 0.1325 |
| eol_idle | D | hold_rising | rise_constraint | every point | 56 | 38 | -7.75 | 0.1325, 0.5 |
| eol_idle | D | hold_rising | fall_constraint | every point | 56 | 34 | -8.13 | 0.1325, 0.1325 |
| eol_idle | SCD | setup_rising | rise_constraint | every point | 56 | 35 | +12.37 | 0.1325, 0.01 |
| eol_idle | SCD | setup_rising | fall_constraint | every point | 56 | 30 | +8.62 | 0.1325, 1.5 |
| eol_idle | SCD | hold_rising | rise_constraint | every point | 56 | 32 | -7.50 | 0.1325, 0.255 |
| eol_idle | SCD | hold_rising | fall_constraint | every point | 56 | 24 | -5.63 | 0.1325, 0.01 |
| eol_idle | SCE | setup_rising | rise_constraint | every point | 56 | 42 | +15.22 | 0.1325, 1.25 |
| eol_idle | SCE | setup_rising | fall_constraint | every point | 56 | 39 | +9.62 | 0.75, 1 |
| eol_idle | SCE | hold_rising | rise_constraint | every point | 56 | 34 | +11.59 | 0.01, 0.75 |
| eol_idle | SCE | hold_rising | fall_constraint | every point | 56 | 27 | -5.75 | 0.1325, 0.01 |
| eol_idle | CLK | min_pulse_width | rise_constraint | every point | 7 | 1 | +3.88 | 0.0582703 |
| eol_idle | CLK | min_pulse_width | fall_constraint | every point | 7 | 2 | +4.00 | 0.0582703 |
| age_1s | D | setup_rising | rise_constraint | centres | 16 | 6 | +9.62 | 0.1325, 0.1325 |
| age_1s | D | setup_rising | fall_constraint | centres | 16 | 9 | +9.25 | 0.1325, 0.1325 |
| age_1s | D | hold_rising | rise_constraint | centres | 16 | 8 | -5.00 | 0.1325, 0.3775 |
| age_1s | D | hold_rising | fall_constraint | centres | 16 | 10 | -7.88 | 0.1325, 0.1325 |
| age_1s | SCD | setup_rising | rise_constraint | centres | 16 | 5 | +11.00 | 0.1325, 0.1325 |
| age_1s | SCD | setup_rising | fall_constraint | centres | 16 | 6 | +7.62 | 0.1325, 0.3775 |
| age_1s | SCD | hold_rising | rise_constraint | centres | 16 | 7 | -5.75 | 0.1325, 0.1325 |
| age_1s | SCD | hold_rising | fall_constraint | centres | 16 | 6 | -5.12 | 0.1325, 0.1325 |
| age_1s | SCE | setup_rising | rise_constraint | centres | 16 | 9 | +14.47 | 0.1325, 1.25 |
| age_1s | SCE | setup_rising | fall_constraint | centres | 16 | 7 | +12.14 | 0.1325, 0.1325 |
| age_1s | SCE | hold_rising | rise_constraint | centres | 16 | 9 | +7.50 | 1.25, 0.1325 |
| age_1s | SCE | hold_rising | fall_constraint | centres | 16 | 6 | -5.38 | 0.1325, 0.1325 |
| age_1s | CLK | min_pulse_width | rise_constraint | centres | 7 | 1 | +4.12 | 0.0582703 |
| age_1s | CLK | min_pulse_width | fall_constraint | centres | 7 | 2 | +4.00 | 0.0582703 |
| age_1e4s | D | setup_rising | rise_constraint | centres | 16 | 6 | +9.50 | 0.1325, 0.1325 |
| age_1e4s | D | setup_rising | fall_constraint | centres | 16 | 9 | +9.25 | 0.1325, 0.1325 |
| age_1e4s | D | hold_rising | rise_constraint | centres | 16 | 8 | -5.00 | 0.1325, 0.3775 |
| age_1e4s | D | hold_rising | fall_constraint | centres | 16 | 10 | -8.00 | 0.1325, 0.1325 |
| age_1e4s | SCD | setup_rising | rise_constraint | centres | 16 | 5 | +11.00 | 0.1325, 0.1325 |
| age_1e4s | SCD | setup_rising | fall_constraint | centres | 16 | 6 | +7.62 | 0.1325, 0.3775 |
| age_1e4s | SCD | hold_rising | rise_constraint | centres | 16 | 7 | -5.75 | 0.1325, 0.1325 |
| age_1e4s | SCD | hold_rising | fall_constraint | centres | 16 | 6 | -5.12 | 0.1325, 0.1325 |
| age_1e4s | SCE | setup_rising | rise_constraint | centres | 16 | 9 | +14.72 | 0.1325, 1.25 |
| age_1e4s | SCE | setup_rising | fall_constraint | centres | 16 | 7 | +12.04 | 0.1325, 0.1325 |
| age_1e4s | SCE | hold_rising | rise_constraint | centres | 16 | 9 | +7.50 | 1.25, 0.1325 |
| age_1e4s | SCE | hold_rising | fall_constraint | centres | 16 | 6 | -5.37 | 0.1325, 0.1325 |
| age_1e4s | CLK | min_pulse_width | rise_constraint | centres | 7 | 1 | +4.00 | 0.0582703 |
| age_1e4s | CLK | min_pulse_width | fall_constraint | centres | 7 | 2 | +3.88 | 0.0582703 |
| age_1e8s | D | setup_rising | rise_constraint | centres | 16 | 6 | +9.50 | 0.1325, 0.1325 |
| age_1e8s | D | setup_rising | fall_constraint | centres | 16 | 9 | +9.38 | 0.1325, 0.1325 |
| age_1e8s | D | hold_rising | rise_constraint | centres | 16 | 8 | -5.00 | 0.1325, 0.3775 |
| age_1e8s | D | hold_rising | fall_constraint | centres | 16 | 11 | -8.00 | 0.1325, 0.1325 |
| age_1e8s | SCD | setup_rising | rise_constraint | centres | 16 | 5 | +10.88 | 0.1325, 0.1325 |
| age_1e8s | SCD | setup_rising | fall_constraint | centres | 16 | 6 | +7.75 | 0.1325, 0.3775 |
| age_1e8s | SCD | hold_rising | rise_constraint | centres | 16 | 7 | -5.63 | 0.1325, 0.1325 |
| age_1e8s | SCD | hold_rising | fall_constraint | centres | 16 | 6 | -5.25 | 0.1325, 0.1325 |
| age_1e8s | SCE | setup_rising | rise_constraint | centres | 16 | 10 | +17.18 | 0.1325, 1.25 |
| age_1e8s | SCE | setup_rising | fall_constraint | centres | 16 | 9 | +10.70 | 0.1325, 0.1325 |
| age_1e8s | SCE | hold_rising | rise_constraint | centres | 16 | 9 | +7.50 | 1.25, 0.1325 |
| age_1e8s | SCE | hold_rising | fall_constraint | centres | 16 | 6 | -5.50 | 0.1325, 0.1325 |
| age_1e8s | CLK | min_pulse_width | rise_constraint | centres | 7 | 1 | +3.87 | 0.0582703 |
| age_1e8s | CLK | min_pulse_width | fall_constraint | centres | 7 | 2 | +4.12 | 0.0582703 |

98 of 98 tables miss. The worst is setup_rising of SCE rise_constraint at age_1e8s, +17.18 ps.

eol_worst holds no constraint table to check, since the corners it combines left every table out.

## 5 Pulse width at the eol_idle kink

Finding P2 of the design review read the eol_idle pulse-width tables across their kink. The table below gives the searched table on the committed grid, which the library leaves out where its check misses, and a direct search at the same clock slews.

| table | clock slew ns | table ns | direct ns | error ps |
|---|---|---|---|---|
| rise_constraint | 0.102 | 0.1795 | 0.1786 | +0.91 |
| fall_constraint | 0.194 | 0.3375 | 0.3372 | +0.32 |

## 6 Run

The figures come from `make flop-report`.
