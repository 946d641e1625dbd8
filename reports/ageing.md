# Ageing of the tt library

## 1 Result

The NBTI coefficients are the published 45 nm values of the paper's Table I, applied to sky130 as an assumption, not a sky130 calibration. The tables below compare each aged corner with tt over every timing group of the cells of the tt library, at the points of the kit's grid, which every corner's table holds.

The first table gives, per arc class and corner, the ratio k of aged to fresh values fitted by least squares on the values themselves (k = sum aged fresh / sum fresh squared), and the median of the point ratios over fresh values of 2 ps or more.

| corner | cell_rise k | cell_rise median | cell_fall k | cell_fall median | rise_transition k | rise_transition median | fall_transition k | fall_transition median |
|---|---|---|---|---|---|---|---|---|
| age_1s | 1.0067 | 1.0064 | 1.0047 | 1.0035 | 1.0062 | 1.0056 | 1.0003 | 1.0004 |
| age_1e4s | 1.0087 | 1.0084 | 1.0061 | 1.0046 | 1.0080 | 1.0073 | 1.0004 | 1.0005 |
| age_1e8s | 1.0293 | 1.0282 | 1.0207 | 1.0156 | 1.0271 | 1.0246 | 1.0015 | 1.0017 |
| eol_uniform | 1.0371 | 1.0358 | 1.0263 | 1.0198 | 1.0344 | 1.0312 | 1.0019 | 1.0021 |
| eol_skewed | 1.0371 | 1.0358 | 1.0263 | 1.0198 | 1.0344 | 1.0312 | 1.0019 | 1.0021 |
| eol_idle | 1.0432 | 1.0476 | 1.0375 | 1.0164 | 1.0340 | 1.0250 | 1.0026 | 1.0033 |

The second table gives k of the delays per cell and corner.

| cell | corner | cell_rise k | cell_fall k |
|---|---|---|---|
| nor3_4 | age_1s | 1.0086 | 0.9992 |
| nor3_4 | age_1e4s | 1.0112 | 0.9990 |
| nor3_4 | age_1e8s | 1.0373 | 0.9968 |
| nor3_4 | eol_uniform | 1.0472 | 0.9960 |
| nor3_4 | eol_skewed | 1.0472 | 0.9960 |
| nor3_4 | eol_idle | 1.0724 | 0.9941 |
| mux2i_2 | age_1s | 1.0075 | 1.0021 |
| mux2i_2 | age_1e4s | 1.0098 | 1.0027 |
| mux2i_2 | age_1e8s | 1.0328 | 1.0089 |
| mux2i_2 | eol_uniform | 1.0415 | 1.0113 |
| mux2i_2 | eol_skewed | 1.0415 | 1.0113 |
| mux2i_2 | eol_idle | 1.0599 | 1.0176 |
| fa_1 | age_1s | 1.0061 | 1.0050 |
| fa_1 | age_1e4s | 1.0080 | 1.0065 |
| fa_1 | age_1e8s | 1.0268 | 1.0219 |
| fa_1 | eol_uniform | 1.0339 | 1.0278 |
| fa_1 | eol_skewed | 1.0339 | 1.0278 |
| fa_1 | eol_idle | 1.0329 | 1.0395 |

## 2 eol_worst against each eol netlist

eol_worst holds at each point the largest delay of eol_uniform, eol_skewed and eol_idle, with the transition of the same corner. Signoff simulates one netlist per cell and corner, so `jeage worst` gives eol_worst, per cell, the netlist of the combined corner whose largest share below is least, and signoff's arcs check judges eol_worst on it. The first table gives, for each timing table and each eol corner, the largest gap between eol_worst and that corner as a share of the tolerance of 5 % or 2 ps, the gap in ps and the point (slew in ns, load in pF) where it lies. A share above 1 marks a table that the corner's netlist misses. The gaps set table against table at the points of eol_worst, so signoff's own misses between grid points come on top of them.

| cell | group | table | eol_uniform share | gap ps | at | eol_skewed share | gap ps | at | eol_idle share | gap ps | at |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nor3_4 | A to Y negative_unate | cell_rise | 0.76 | +21.10 | 1.5, 0.0005 | 0.76 | +21.10 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| nor3_4 | A to Y negative_unate | cell_fall | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.58 | +2.37 | 1.5, 0.0005 |
| nor3_4 | A to Y negative_unate | rise_transition | 0.39 | +31.16 | 0.01, 0.153819 | 0.39 | +31.16 | 0.01, 0.153819 | 0.00 | +0.00 | 0.01, 0.0005 |
| nor3_4 | A to Y negative_unate | fall_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.13 | +0.27 | 0.122474, 0.0012991 |
| nor3_4 | B to Y negative_unate | cell_rise | 0.74 | +19.61 | 1.5, 0.0005 | 0.74 | +19.61 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| nor3_4 | B to Y negative_unate | cell_fall | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.97 | +2.30 | 1.5, 0.0005 |
| nor3_4 | B to Y negative_unate | rise_transition | 0.39 | +31.15 | 0.01, 0.153819 | 0.39 | +31.15 | 0.01, 0.153819 | 0.00 | +0.00 | 0.01, 0.0005 |
| nor3_4 | B to Y negative_unate | fall_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.09 | +0.23 | 0.282311, 0.0005 |
| nor3_4 | C to Y negative_unate | cell_rise | 0.60 | +14.76 | 1.5, 0.0005 | 0.60 | +14.76 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| nor3_4 | C to Y negative_unate | cell_fall | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 1.11 | +2.21 | 1.5, 0.0005 |
| nor3_4 | C to Y negative_unate | rise_transition | 0.39 | +31.34 | 1.07537, 0.153819 | 0.39 | +31.34 | 1.07537, 0.153819 | 0.00 | +0.00 | 0.01, 0.0005 |
| nor3_4 | C to Y negative_unate | fall_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.09 | -0.70 | 1.5, 0.0005 |
| mux2i_2 | A0 to Y negative_unate | cell_rise | 0.58 | +16.74 | 1.5, 0.0005 | 0.58 | +16.74 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| mux2i_2 | A0 to Y negative_unate | cell_fall | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.44 | +2.80 | 1.5, 0.0005 |
| mux2i_2 | A0 to Y negative_unate | rise_transition | 0.37 | +29.66 | 0.01, 0.108042 | 0.37 | +29.66 | 0.01, 0.108042 | 0.00 | +0.00 | 0.01, 0.0005 |
| mux2i_2 | A0 to Y negative_unate | fall_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.11 | +0.22 | 0.0230506, 0.0005 |
| mux2i_2 | A1 to Y negative_unate | cell_rise | 0.55 | +15.55 | 1.5, 0.0005 | 0.55 | +15.55 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| mux2i_2 | A1 to Y negative_unate | cell_fall | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.44 | +2.74 | 1.5, 0.0005 |
| mux2i_2 | A1 to Y negative_unate | rise_transition | 0.21 | +16.96 | 0.01, 0.108042 | 0.21 | +16.96 | 0.01, 0.108042 | 0.00 | +0.00 | 0.01, 0.0005 |
| mux2i_2 | A1 to Y negative_unate | fall_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.10 | +0.21 | 0.01, 0.0005 |
| mux2i_2 | S to Y negative_unate | cell_rise | 0.72 | +19.98 | 1.5, 0.0005 | 0.72 | +19.98 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| mux2i_2 | S to Y negative_unate | cell_fall | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.24 | +1.50 | 1.5, 0.0005 |
| mux2i_2 | S to Y negative_unate | rise_transition | 0.37 | +29.66 | 0.01, 0.108042 | 0.37 | +29.66 | 0.01, 0.108042 | 0.00 | +0.00 | 0.01, 0.0005 |
| mux2i_2 | S to Y negative_unate | fall_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.10 | +0.19 | 0.0531329, 0.0005 |
| mux2i_2 | S to Y positive_unate | cell_rise | 0.25 | +15.30 | 0.01, 0.108042 | 0.25 | +15.30 | 0.01, 0.108042 | 0.13 | +1.74 | 1.5, 0.0005 |
| mux2i_2 | S to Y positive_unate | cell_fall | 0.58 | +17.06 | 1.5, 0.0005 | 0.58 | +17.06 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| mux2i_2 | S to Y positive_unate | rise_transition | 0.21 | +17.00 | 0.01, 0.108042 | 0.21 | +17.00 | 0.01, 0.108042 | 0.18 | -1.90 | 1.5, 0.0073499 |
| mux2i_2 | S to Y positive_unate | fall_transition | 0.11 | -0.26 | 0.282311, 0.00122482 | 0.11 | -0.26 | 0.282311, 0.00122482 | 0.00 | +0.00 | 0.01, 0.0005 |
| fa_1 | A to COUT positive_unate | cell_rise | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.38 | +25.57 | 0.01, 0.156565 |
| fa_1 | A to COUT positive_unate | cell_fall | 0.52 | +23.85 | 1.5, 0.0005 | 0.52 | +23.85 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| fa_1 | A to COUT positive_unate | rise_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.37 | +32.27 | 0.01, 0.156565 |
| fa_1 | A to COUT positive_unate | fall_transition | 0.34 | +1.00 | 0.122474, 0.0005 | 0.34 | +1.00 | 0.122474, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| fa_1 | B to COUT positive_unate | cell_rise | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.38 | +25.58 | 0.01, 0.156565 |
| fa_1 | B to COUT positive_unate | cell_fall | 0.47 | +8.91 | 0.01, 0.0005 | 0.47 | +8.91 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| fa_1 | B to COUT positive_unate | rise_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.36 | +31.82 | 0.650743, 0.156565 |
| fa_1 | B to COUT positive_unate | fall_transition | 0.34 | +1.01 | 0.0878035, 0.0005 | 0.34 | +1.01 | 0.0878035, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| fa_1 | CIN to COUT positive_unate | cell_rise | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.38 | +25.60 | 0.01, 0.156565 |
| fa_1 | CIN to COUT positive_unate | cell_fall | 0.46 | +7.83 | 0.01, 0.0005 | 0.46 | +7.83 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| fa_1 | CIN to COUT positive_unate | rise_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.36 | +31.80 | 0.650743, 0.156565 |
| fa_1 | CIN to COUT positive_unate | fall_transition | 0.34 | +0.97 | 0.01, 0.0005 | 0.34 | +0.97 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| fa_1 | A to SUM negative_unate | cell_rise | 0.43 | +23.70 | 1.5, 0.0005 | 0.43 | +23.70 | 1.5, 0.0005 | 0.02 | +1.87 | 0.01, 0.15565 |
| fa_1 | A to SUM negative_unate | cell_fall | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.19 | +3.42 | 0.01, 0.0005 |
| fa_1 | A to SUM negative_unate | rise_transition | 0.17 | -14.88 | 0.282311, 0.15565 | 0.17 | -14.88 | 0.282311, 0.15565 | 0.17 | +14.88 | 0.0230506, 0.15565 |
| fa_1 | A to SUM negative_unate | fall_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.13 | +0.31 | 0.122474, 0.0005 |
| fa_1 | A to SUM positive_unate | cell_rise | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.17 | +11.66 | 0.01, 0.15565 |
| fa_1 | A to SUM positive_unate | cell_fall | 0.56 | +26.32 | 1.5, 0.0005 | 0.56 | +26.32 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| fa_1 | A to SUM positive_unate | rise_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.17 | +14.91 | 0.650743, 0.15565 |
| fa_1 | A to SUM positive_unate | fall_transition | 0.35 | +1.17 | 0.0531329, 0.0005 | 0.35 | +1.17 | 0.0531329, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| fa_1 | B to SUM negative_unate | cell_rise | 0.35 | +20.76 | 1.5, 0.0005 | 0.35 | +20.76 | 1.5, 0.0005 | 0.02 | +1.49 | 0.01, 0.15565 |
| fa_1 | B to SUM negative_unate | cell_fall | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.18 | +3.62 | 0.0230506, 0.0005 |
| fa_1 | B to SUM negative_unate | rise_transition | 0.17 | -14.88 | 0.650743, 0.15565 | 0.17 | -14.88 | 0.650743, 0.15565 | 0.17 | +14.88 | 0.01, 0.15565 |
| fa_1 | B to SUM negative_unate | fall_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 1.61 | +12.92 | 1.5, 0.0229662 |
| fa_1 | B to SUM positive_unate | cell_rise | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.17 | +11.74 | 0.01, 0.15565 |
| fa_1 | B to SUM positive_unate | cell_fall | 0.50 | +24.60 | 1.5, 0.0005 | 0.50 | +24.60 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| fa_1 | B to SUM positive_unate | rise_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.17 | +5.90 | 1.07537, 0.0597886 |
| fa_1 | B to SUM positive_unate | fall_transition | 0.35 | +1.17 | 0.0531329, 0.0005 | 0.35 | +1.17 | 0.0531329, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| fa_1 | CIN to SUM negative_unate | cell_rise | 0.37 | +20.70 | 1.5, 0.0005 | 0.37 | +20.70 | 1.5, 0.0005 | 0.03 | +2.57 | 0.01, 0.15565 |
| fa_1 | CIN to SUM negative_unate | cell_fall | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.19 | +3.65 | 0.01, 0.0005 |
| fa_1 | CIN to SUM negative_unate | rise_transition | 0.17 | -14.89 | 1.5, 0.15565 | 0.17 | -14.89 | 1.5, 0.15565 | 0.17 | +14.89 | 0.01, 0.15565 |
| fa_1 | CIN to SUM negative_unate | fall_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.17 | +0.39 | 0.650743, 0.0005 |
| fa_1 | CIN to SUM positive_unate | cell_rise | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.17 | +11.76 | 0.01, 0.15565 |
| fa_1 | CIN to SUM positive_unate | cell_fall | 0.48 | +10.74 | 0.01, 0.0005 | 0.48 | +10.74 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| fa_1 | CIN to SUM positive_unate | rise_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.17 | +5.89 | 1.5, 0.0597886 |
| fa_1 | CIN to SUM positive_unate | fall_transition | 0.37 | +1.22 | 0.650743, 0.0005 | 0.37 | +1.22 | 0.650743, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |

The second table states for each cell and eol netlist whether the netlist reproduces every table of eol_worst within the tolerance, with its worst table.

| cell | netlist | tables past tolerance | worst table | share | reproduces |
|---|---|---|---|---|---|
| nor3_4 | eol_uniform | 0 of 12 | A to Y negative_unate cell_rise | 0.76 | yes |
| nor3_4 | eol_skewed | 0 of 12 | A to Y negative_unate cell_rise | 0.76 | yes |
| nor3_4 | eol_idle | 1 of 12 | C to Y negative_unate cell_fall | 1.11 | no |
| mux2i_2 | eol_uniform | 0 of 16 | S to Y negative_unate cell_rise | 0.72 | yes |
| mux2i_2 | eol_skewed | 0 of 16 | S to Y negative_unate cell_rise | 0.72 | yes |
| mux2i_2 | eol_idle | 0 of 16 | A1 to Y negative_unate cell_fall | 0.44 | yes |
| fa_1 | eol_uniform | 0 of 36 | A to SUM positive_unate cell_fall | 0.56 | yes |
| fa_1 | eol_skewed | 0 of 36 | A to SUM positive_unate cell_fall | 0.56 | yes |
| fa_1 | eol_idle | 1 of 36 | B to SUM negative_unate fall_transition | 1.61 | no |

Every cell has an eol netlist that reproduces all its eol_worst tables within the tolerance, so eol_worst can stand on signoff's arcs check.
Within the tolerance, nor3_4 is reproduced by its eol_uniform and eol_skewed netlists.
Within the tolerance, mux2i_2 is reproduced by its eol_uniform, eol_skewed and eol_idle netlists.
Within the tolerance, fa_1 is reproduced by its eol_uniform and eol_skewed netlists.

## 3 Run

The figures come from `jeage ageing-report --config signoff/jeage.toml`, after `make release` and `jeage worst`.
