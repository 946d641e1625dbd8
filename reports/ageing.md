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

## 2 eol_worst against the most aged netlist

eol_worst holds at each point the largest delay of eol_uniform, eol_skewed and eol_idle, with the transition of the same corner. The table below gives, per timing group and delay table, the point where eol_worst lies furthest from the most aged corner of the cell, relative to the tolerance of 5 % or 2 ps, and the corner that eol_worst takes there.

| cell | group | table | most aged | gap ps | slew ns | load pF | tolerance ps | from |
|---|---|---|---|---|---|---|---|---|
| nor3_4 | A to Y negative_unate | cell_rise | eol_idle | +0.00 | 0.01 | 0.0005 | 7.75 | eol_idle |
| nor3_4 | A to Y negative_unate | cell_fall | eol_idle | +2.37 | 1.5 | 0.0005 | 4.10 | eol_uniform |
| nor3_4 | B to Y negative_unate | cell_rise | eol_idle | +0.00 | 0.01 | 0.0005 | 6.88 | eol_idle |
| nor3_4 | B to Y negative_unate | cell_fall | eol_idle | +2.30 | 1.5 | 0.0005 | 2.37 | eol_uniform |
| nor3_4 | C to Y negative_unate | cell_rise | eol_idle | +0.00 | 0.01 | 0.0005 | 4.50 | eol_idle |
| nor3_4 | C to Y negative_unate | cell_fall | eol_idle | +2.21 | 1.5 | 0.0005 | 2.00 | eol_uniform |
| mux2i_2 | A0 to Y negative_unate | cell_rise | eol_idle | +0.00 | 0.01 | 0.0005 | 6.03 | eol_idle |
| mux2i_2 | A0 to Y negative_unate | cell_fall | eol_idle | +2.80 | 1.5 | 0.0005 | 6.39 | eol_uniform |
| mux2i_2 | A1 to Y negative_unate | cell_rise | eol_idle | +0.00 | 0.01 | 0.0005 | 5.96 | eol_idle |
| mux2i_2 | A1 to Y negative_unate | cell_fall | eol_idle | +2.74 | 1.5 | 0.0005 | 6.24 | eol_uniform |
| mux2i_2 | S to Y negative_unate | cell_rise | eol_idle | +0.00 | 0.01 | 0.0005 | 6.68 | eol_idle |
| mux2i_2 | S to Y negative_unate | cell_fall | eol_idle | +1.50 | 1.5 | 0.0005 | 6.24 | eol_uniform |
| mux2i_2 | S to Y positive_unate | cell_rise | eol_idle | +1.74 | 1.5 | 0.0005 | 13.62 | eol_uniform |
| mux2i_2 | S to Y positive_unate | cell_fall | eol_idle | +0.00 | 0.01 | 0.0005 | 6.10 | eol_idle |
| fa_1 | A to COUT positive_unate | cell_rise | eol_idle | +25.57 | 0.01 | 0.156565 | 67.67 | eol_uniform |
| fa_1 | A to COUT positive_unate | cell_fall | eol_idle | +0.00 | 0.01 | 0.0005 | 18.76 | eol_idle |
| fa_1 | B to COUT positive_unate | cell_rise | eol_idle | +25.58 | 0.01 | 0.156565 | 68.07 | eol_uniform |
| fa_1 | B to COUT positive_unate | cell_fall | eol_idle | +0.00 | 0.01 | 0.0005 | 19.17 | eol_idle |
| fa_1 | CIN to COUT positive_unate | cell_rise | eol_idle | +25.60 | 0.01 | 0.156565 | 67.75 | eol_uniform |
| fa_1 | CIN to COUT positive_unate | cell_fall | eol_idle | +0.00 | 0.01 | 0.0005 | 17.00 | eol_idle |
| fa_1 | A to SUM negative_unate | cell_rise | eol_idle | +1.87 | 0.01 | 0.15565 | 87.38 | eol_uniform |
| fa_1 | A to SUM negative_unate | cell_fall | eol_idle | +3.42 | 0.01 | 0.0005 | 18.35 | eol_uniform |
| fa_1 | A to SUM positive_unate | cell_rise | eol_idle | +11.66 | 0.01 | 0.15565 | 67.92 | eol_uniform |
| fa_1 | A to SUM positive_unate | cell_fall | eol_idle | +0.00 | 0.01 | 0.0005 | 23.17 | eol_idle |
| fa_1 | B to SUM negative_unate | cell_rise | eol_idle | +1.49 | 0.01 | 0.15565 | 87.62 | eol_uniform |
| fa_1 | B to SUM negative_unate | cell_fall | eol_idle | +3.62 | 0.0230506 | 0.0005 | 20.07 | eol_uniform |
| fa_1 | B to SUM positive_unate | cell_rise | eol_idle | +11.74 | 0.01 | 0.15565 | 67.73 | eol_uniform |
| fa_1 | B to SUM positive_unate | cell_fall | eol_idle | +0.00 | 0.01 | 0.0005 | 22.71 | eol_idle |
| fa_1 | CIN to SUM negative_unate | cell_rise | eol_idle | +2.57 | 0.01 | 0.15565 | 85.37 | eol_uniform |
| fa_1 | CIN to SUM negative_unate | cell_fall | eol_idle | +3.65 | 0.01 | 0.0005 | 19.40 | eol_uniform |
| fa_1 | CIN to SUM positive_unate | cell_rise | eol_idle | +11.76 | 0.01 | 0.15565 | 67.52 | eol_uniform |
| fa_1 | CIN to SUM positive_unate | cell_fall | eol_idle | +0.00 | 0.01 | 0.0005 | 22.39 | eol_idle |

The gap exceeds the tolerance on 1 of them: nor3_4 C to Y negative_unate cell_fall. No single netlist reproduces these tables, which is why eol_worst stands on its equality test and its tool reads, not on signoff.

## 3 Run

The figures come from `jeage ageing-report --config signoff/jeage.toml`, after `make release` and `jeage worst`.
