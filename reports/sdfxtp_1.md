# sdfxtp_1 at tt

## 1 Result

CLK to Q of sky130_fd_sc_hd__sdfxtp_1 lies 5.22 % from the kit's tt tables at the median of its delay and transition entries, the project's per-cell check. Its classes are given below.

| cell_rise % | cell_fall % | rise_transition % | fall_transition % |
|---|---|---|---|
| 3.36 | 4.05 | 14.47 | 3.86 |

The constraint entries that signoff compared lie 12.88 % from the kit's at the median. That figure is reported and not gated, since the specification bounds the constraints against direct runs.

## 2 Constraints

The run starts from 156 searches of at most 2652 transients on the kit's grid. The rounds of section 3 add 454 searches at new grid points, and the off-grid checks take 68 more. Each table is compared below with the kit's at the kit's grid points, as the median and the largest error of the table less the kit's.

| pin | timing type | table | points | median ps | largest ps |
|---|---|---|---|---|---|
| D | setup_rising | rise_constraint | 9 | +47.7 | +70.2 |
| D | setup_rising | fall_constraint | 9 | +15.3 | +36.5 |
| D | hold_rising | rise_constraint | 9 | -25.5 | -52.7 |
| D | hold_rising | fall_constraint | 9 | +17.7 | +96.7 |
| SCD | setup_rising | rise_constraint | 9 | +27.0 | +43.3 |
| SCD | setup_rising | fall_constraint | 9 | +34.4 | +72.0 |
| SCD | hold_rising | rise_constraint | 9 | -10.1 | -34.7 |
| SCD | hold_rising | fall_constraint | 9 | +11.2 | +53.1 |
| SCE | setup_rising | rise_constraint | 9 | +30.3 | +118.7 |
| SCE | setup_rising | fall_constraint | 9 | +29.7 | +116.8 |
| SCE | hold_rising | rise_constraint | 9 | -1.5 | +91.8 |
| SCE | hold_rising | fall_constraint | 9 | +33.7 | +101.9 |
| CLK | min_pulse_width | rise_constraint | 3 | +0.0 | -6.5 |
| CLK | min_pulse_width | fall_constraint | 3 | +0.0 | +23.1 |

## 3 Off-grid check

Each table is set against a direct bisection at one point off its grid, the centre of its first cell for a rise table and of its last cell for a fall table, within 2 ps. A table that misses gains the midpoints of that cell and is checked again at the centre of its new cell, for at most 3 rounds, of which this run took 3. A table that still misses is left out of the written library and listed in signoff/pending. The table gives the last check of every table.

| pin | timing type | table | point ns | table ns | direct ns | error ps | verdict |
|---|---|---|---|---|---|---|---|
| D | hold_rising | rise_constraint | 0.255, 0.255 | -0.1143 | -0.1158 | +1.46 | pass |
| D | hold_rising | fall_constraint | 1.25, 1.25 | -0.3813 | -0.3820 | +0.69 | pass |
| SCE | setup_rising | rise_constraint | 0.255, 0.255 | 0.2652 | 0.2662 | -1.01 | pass |
| SCE | setup_rising | fall_constraint | 1.25, 1.25 | 0.4844 | 0.4854 | -0.92 | pass |
| D | setup_rising | rise_constraint | 0.040625, 0.040625 | 0.1348 | 0.1349 | -0.09 | pass |
| D | setup_rising | fall_constraint | 1.25, 1.25 | 0.4924 | 0.4932 | -0.87 | pass |
| SCD | setup_rising | rise_constraint | 0.040625, 0.040625 | 0.1619 | 0.1622 | -0.27 | pass |
| SCD | setup_rising | fall_constraint | 1.25, 1.25 | 0.5299 | 0.5306 | -0.64 | pass |
| SCD | hold_rising | rise_constraint | 0.040625, 0.040625 | -0.1053 | -0.1042 | -1.01 | pass |
| SCD | hold_rising | fall_constraint | 1.25, 1.25 | -0.4117 | -0.4122 | +0.55 | pass |
| SCE | hold_rising | rise_constraint | 0.040625, 0.040625 | -0.0892 | -0.0876 | -1.60 | pass |
| SCE | hold_rising | fall_constraint | 1.25, 1.25 | -0.3416 | -0.3417 | +0.14 | pass |
| CLK | min_pulse_width | rise_constraint | 0.040625 | 0.1643 | 0.1630 | +1.28 | pass |
| CLK | min_pulse_width | fall_constraint | 1 | 1.6667 | 1.6667 | -0.00 | pass |

0 of 14 tables miss. The worst is hold_rising of SCE rise_constraint, -1.60 ps.

The rounds of added points are given below.

| round | groups | searches | check searches |
|---|---|---|---|
| 1 | setup_rising of D, hold_rising of D, setup_rising of SCD, hold_rising of SCD, setup_rising of SCE, hold_rising of SCE, min_pulse_width of CLK | 206 | 20 |
| 2 | setup_rising of D, setup_rising of SCD, hold_rising of SCD, hold_rising of SCE, min_pulse_width of CLK | 114 | 14 |
| 3 | setup_rising of D, setup_rising of SCD, hold_rising of SCD, hold_rising of SCE, min_pulse_width of CLK | 134 | 14 |

## 4 Run

The figures come from `make flop-report`.
