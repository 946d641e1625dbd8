# Ageing of the tt library

## 1 Result

The NBTI coefficients are the published 45 nm values of the paper's Table I, applied to sky130 as an assumption, not a sky130 calibration. The tables below compare each aged corner with tt over every timing group of the cells of the tt library, at the points of the kit's grid, which every corner's table holds.

The first table gives, per arc class and corner, the ratio k of aged to fresh values fitted by least squares on the values themselves (k = sum aged fresh / sum fresh squared), and the median of the point ratios over fresh values of 2 ps or more.

| corner | cell_rise k | cell_rise median | cell_fall k | cell_fall median | rise_transition k | rise_transition median | fall_transition k | fall_transition median |
|---|---|---|---|---|---|---|---|---|
| age_1s | 1.0072 | 1.0068 | 1.0036 | 0.9999 | 1.0066 | 1.0061 | 1.0001 | 1.0000 |
| age_1e4s | 1.0093 | 1.0089 | 1.0047 | 0.9999 | 1.0086 | 1.0079 | 1.0002 | 1.0000 |
| age_1e8s | 1.0313 | 1.0297 | 1.0160 | 0.9997 | 1.0288 | 1.0270 | 1.0007 | 1.0001 |
| eol_uniform | 1.0396 | 1.0376 | 1.0203 | 0.9997 | 1.0366 | 1.0344 | 1.0008 | 1.0001 |
| eol_skewed | 1.0407 | 1.0376 | 1.0203 | 0.9997 | 1.0379 | 1.0344 | 1.0008 | 1.0001 |
| eol_idle | 1.0518 | 1.0562 | 1.0291 | 0.9995 | 1.0453 | 1.0303 | 1.0012 | 1.0001 |

The second table gives k of the delays per cell and corner.

| cell | corner | cell_rise k | cell_fall k |
|---|---|---|---|
| nor3_4 | age_1s | 1.0089 | 0.9992 |
| nor3_4 | age_1e4s | 1.0116 | 0.9990 |
| nor3_4 | age_1e8s | 1.0387 | 0.9967 |
| nor3_4 | eol_uniform | 1.0490 | 0.9959 |
| nor3_4 | eol_skewed | 1.0490 | 0.9959 |
| nor3_4 | eol_idle | 1.0751 | 0.9940 |
| a221oi_1 | age_1s | 1.0087 | 0.9994 |
| a221oi_1 | age_1e4s | 1.0113 | 0.9992 |
| a221oi_1 | age_1e8s | 1.0379 | 0.9975 |
| a221oi_1 | eol_uniform | 1.0480 | 0.9969 |
| a221oi_1 | eol_skewed | 1.0531 | 0.9970 |
| a221oi_1 | eol_idle | 1.0737 | 0.9953 |
| mux2i_2 | age_1s | 1.0079 | 1.0025 |
| mux2i_2 | age_1e4s | 1.0103 | 1.0032 |
| mux2i_2 | age_1e8s | 1.0344 | 1.0106 |
| mux2i_2 | eol_uniform | 1.0436 | 1.0134 |
| mux2i_2 | eol_skewed | 1.0436 | 1.0134 |
| mux2i_2 | eol_idle | 1.0621 | 1.0209 |
| fa_1 | age_1s | 1.0062 | 1.0051 |
| fa_1 | age_1e4s | 1.0081 | 1.0066 |
| fa_1 | age_1e8s | 1.0271 | 1.0224 |
| fa_1 | eol_uniform | 1.0344 | 1.0283 |
| fa_1 | eol_skewed | 1.0344 | 1.0283 |
| fa_1 | eol_idle | 1.0339 | 1.0405 |
| inv_1 | age_1s | 1.0069 | 0.9999 |
| inv_1 | age_1e4s | 1.0090 | 0.9999 |
| inv_1 | age_1e8s | 1.0299 | 0.9997 |
| inv_1 | eol_uniform | 1.0379 | 0.9996 |
| inv_1 | eol_skewed | 1.0379 | 0.9996 |
| inv_1 | eol_idle | 1.0580 | 0.9994 |
| nand2_1 | age_1s | 1.0069 | 0.9999 |
| nand2_1 | age_1e4s | 1.0090 | 0.9999 |
| nand2_1 | age_1e8s | 1.0301 | 0.9997 |
| nand2_1 | eol_uniform | 1.0380 | 0.9996 |
| nand2_1 | eol_skewed | 1.0380 | 0.9996 |
| nand2_1 | eol_idle | 1.0583 | 0.9995 |
| inv_4 | age_1s | 1.0070 | 0.9999 |
| inv_4 | age_1e4s | 1.0091 | 0.9999 |
| inv_4 | age_1e8s | 1.0304 | 0.9998 |
| inv_4 | eol_uniform | 1.0385 | 0.9997 |
| inv_4 | eol_skewed | 1.0385 | 0.9997 |
| inv_4 | eol_idle | 1.0590 | 0.9996 |
| inv_6 | age_1s | 1.0071 | 1.0000 |
| inv_6 | age_1e4s | 1.0092 | 0.9999 |
| inv_6 | age_1e8s | 1.0306 | 0.9998 |
| inv_6 | eol_uniform | 1.0387 | 0.9998 |
| inv_6 | eol_skewed | 1.0387 | 0.9998 |
| inv_6 | eol_idle | 1.0592 | 0.9997 |
| inv_8 | age_1s | 1.0071 | 1.0000 |
| inv_8 | age_1e4s | 1.0092 | 0.9999 |
| inv_8 | age_1e8s | 1.0306 | 0.9998 |
| inv_8 | eol_uniform | 1.0388 | 0.9998 |
| inv_8 | eol_skewed | 1.0388 | 0.9998 |
| inv_8 | eol_idle | 1.0593 | 0.9997 |
| nand2_2 | age_1s | 1.0070 | 0.9999 |
| nand2_2 | age_1e4s | 1.0091 | 0.9999 |
| nand2_2 | age_1e8s | 1.0304 | 0.9997 |
| nand2_2 | eol_uniform | 1.0384 | 0.9996 |
| nand2_2 | eol_skewed | 1.0384 | 0.9996 |
| nand2_2 | eol_idle | 1.0589 | 0.9994 |
| nand2_4 | age_1s | 1.0071 | 0.9999 |
| nand2_4 | age_1e4s | 1.0092 | 0.9999 |
| nand2_4 | age_1e8s | 1.0307 | 0.9997 |
| nand2_4 | eol_uniform | 1.0389 | 0.9996 |
| nand2_4 | eol_skewed | 1.0389 | 0.9996 |
| nand2_4 | eol_idle | 1.0595 | 0.9994 |
| buf_4 | age_1s | 1.0057 | 1.0053 |
| buf_4 | age_1e4s | 1.0074 | 1.0069 |
| buf_4 | age_1e8s | 1.0249 | 1.0228 |
| buf_4 | eol_uniform | 1.0316 | 1.0288 |
| buf_4 | eol_skewed | 1.0316 | 1.0288 |
| buf_4 | eol_idle | 1.0178 | 1.0453 |
| sdfxtp_1 | age_1s | 1.0056 | 1.0023 |
| sdfxtp_1 | age_1e4s | 1.0073 | 1.0030 |
| sdfxtp_1 | age_1e8s | 1.0245 | 1.0101 |
| sdfxtp_1 | eol_uniform | 1.0311 | 1.0129 |
| sdfxtp_1 | eol_skewed | 1.0311 | 1.0129 |
| sdfxtp_1 | eol_idle | 1.0201 | 1.0161 |

## 2 eol_worst against each eol netlist

eol_worst holds at each point the largest delay of eol_uniform, eol_skewed and eol_idle, with the transition of the same corner. Signoff simulates one netlist per cell and corner, so `jeage worst` gives eol_worst, per cell, the netlist of the combined corner whose largest share below is least, and signoff's arcs check judges eol_worst on it. The first table gives, for each timing table and each eol corner, the largest gap between eol_worst and that corner as a share of the tolerance of 5 % or 2 ps, the gap in ps and the point (slew in ns, load in pF) where it lies. A share above 1 marks a table that the corner's netlist misses. The gaps set table against table at the points of eol_worst, so signoff's own misses between grid points come on top of them.

| cell | group | table | eol_uniform share | gap ps | at | eol_skewed share | gap ps | at | eol_idle share | gap ps | at |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nor3_4 | A to Y negative_unate | cell_rise | 0.80 | +20.75 | 1.5, 0.0005 | 0.80 | +20.75 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| nor3_4 | A to Y negative_unate | cell_fall | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.77 | +2.61 | 1.5, 0.0005 |
| nor3_4 | A to Y negative_unate | rise_transition | 0.43 | +29.67 | 0.01, 0.153819 | 0.43 | +29.67 | 0.01, 0.153819 | 0.00 | +0.00 | 0.01, 0.0005 |
| nor3_4 | A to Y negative_unate | fall_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.14 | +0.32 | 0.202392, 0.0005 |
| nor3_4 | B to Y negative_unate | cell_rise | 0.79 | +19.21 | 1.5, 0.0005 | 0.79 | +19.21 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| nor3_4 | B to Y negative_unate | cell_fall | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 1.27 | +2.54 | 1.5, 0.0005 |
| nor3_4 | B to Y negative_unate | rise_transition | 0.43 | +29.68 | 0.0531329, 0.153819 | 0.43 | +29.68 | 0.0531329, 0.153819 | 0.00 | +0.00 | 0.01, 0.0005 |
| nor3_4 | B to Y negative_unate | fall_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.09 | +0.19 | 0.202392, 0.0012991 |
| nor3_4 | C to Y negative_unate | cell_rise | 0.64 | +14.14 | 1.5, 0.0005 | 0.64 | +14.14 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| nor3_4 | C to Y negative_unate | cell_fall | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 1.28 | +2.55 | 1.5, 0.0005 |
| nor3_4 | C to Y negative_unate | rise_transition | 0.43 | +29.68 | 0.202392, 0.153819 | 0.43 | +29.68 | 0.202392, 0.153819 | 0.00 | +0.00 | 0.01, 0.0005 |
| nor3_4 | C to Y negative_unate | fall_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.10 | -0.78 | 1.5, 0.0005 |
| a221oi_1 | A1 to Y negative_unate | cell_rise | 0.64 | +21.93 | 1.5, 0.0005 | 1.07 | +36.76 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| a221oi_1 | A1 to Y negative_unate | cell_fall | 0.09 | +0.89 | 1.5, 0.0005 | 0.00 | +0.00 | 0.202392, 0.0005 | 0.37 | +3.53 | 1.5, 0.0005 |
| a221oi_1 | A1 to Y negative_unate | rise_transition | 0.43 | +43.34 | 0.01, 0.0549416 | 0.41 | +40.86 | 0.01, 0.0549416 | 0.00 | +0.00 | 0.01, 0.0005 |
| a221oi_1 | A1 to Y negative_unate | fall_transition | 0.03 | -0.36 | 1.5, 0.0005 | 0.00 | -0.02 | 0.202392, 0.0005 | 0.20 | +0.48 | 0.01, 0.0005 |
| a221oi_1 | A2 to Y negative_unate | cell_rise | 0.61 | +22.55 | 1.5, 0.0005 | 0.31 | +24.96 | 0.01, 0.0549416 | 0.00 | +0.00 | 0.01, 0.0005 |
| a221oi_1 | A2 to Y negative_unate | cell_fall | 0.00 | +0.01 | 0.282311, 0.0005 | 0.05 | +0.50 | 1.5, 0.0005 | 0.19 | +1.81 | 1.5, 0.0005 |
| a221oi_1 | A2 to Y negative_unate | rise_transition | 0.43 | +44.04 | 0.01, 0.0549416 | 0.27 | +27.74 | 0.01, 0.0549416 | 0.00 | +0.00 | 0.01, 0.0005 |
| a221oi_1 | A2 to Y negative_unate | fall_transition | 0.01 | -0.03 | 0.466527, 0.0005 | 0.01 | -0.14 | 1.5, 0.0005 | 0.20 | +0.46 | 0.01, 0.0005 |
| a221oi_1 | B1 to Y negative_unate | cell_rise | 0.63 | +21.37 | 1.5, 0.0005 | 0.93 | +31.47 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| a221oi_1 | B1 to Y negative_unate | cell_fall | 0.13 | +0.87 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.47 | +3.21 | 1.5, 0.0005 |
| a221oi_1 | B1 to Y negative_unate | rise_transition | 0.43 | +43.41 | 0.01, 0.0549416 | 0.42 | +42.56 | 0.01, 0.0549416 | 0.00 | +0.00 | 0.01, 0.0005 |
| a221oi_1 | B1 to Y negative_unate | fall_transition | 0.04 | -0.46 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.08 | +0.18 | 0.0230506, 0.0005 |
| a221oi_1 | B2 to Y negative_unate | cell_rise | 0.59 | +21.78 | 1.5, 0.0005 | 0.31 | +25.13 | 0.01, 0.0549416 | 0.00 | +0.00 | 0.01, 0.0005 |
| a221oi_1 | B2 to Y negative_unate | cell_fall | 0.00 | +0.01 | 0.282311, 0.0005 | 0.07 | +0.54 | 1.5, 0.0005 | 0.20 | +1.49 | 1.5, 0.0005 |
| a221oi_1 | B2 to Y negative_unate | rise_transition | 0.43 | +44.04 | 0.01, 0.0549416 | 0.27 | +27.74 | 0.01, 0.0549416 | 0.00 | +0.00 | 0.01, 0.0005 |
| a221oi_1 | B2 to Y negative_unate | fall_transition | 0.00 | -0.02 | 0.282311, 0.0005 | 0.02 | -0.23 | 1.5, 0.0005 | 0.08 | +0.19 | 0.0531329, 0.0005 |
| a221oi_1 | C1 to Y negative_unate | cell_rise | 0.53 | +18.16 | 1.5, 0.0005 | 0.49 | +16.87 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| a221oi_1 | C1 to Y negative_unate | cell_fall | 0.00 | +0.01 | 0.466527, 0.0005 | 0.01 | +0.01 | 1.5, 0.0005 | 0.90 | +1.81 | 1.5, 0.0005 |
| a221oi_1 | C1 to Y negative_unate | rise_transition | 0.43 | +44.04 | 0.01, 0.0549416 | 0.27 | +27.74 | 0.01, 0.0549416 | 0.00 | +0.00 | 0.01, 0.0005 |
| a221oi_1 | C1 to Y negative_unate | fall_transition | 0.00 | -0.01 | 0.282311, 0.0005 | 0.00 | +0.01 | 1.07537, 0.0005 | 0.09 | -1.09 | 1.5, 0.0005 |
| mux2i_2 | A0 to Y negative_unate | cell_rise | 0.64 | +16.53 | 1.5, 0.0005 | 0.64 | +16.53 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| mux2i_2 | A0 to Y negative_unate | cell_fall | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.62 | +2.91 | 1.5, 0.0005 |
| mux2i_2 | A0 to Y negative_unate | rise_transition | 0.41 | +27.01 | 0.0531329, 0.108042 | 0.41 | +27.01 | 0.0531329, 0.108042 | 0.00 | +0.00 | 0.01, 0.0005 |
| mux2i_2 | A0 to Y negative_unate | fall_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.09 | +0.18 | 0.122474, 0.0005 |
| mux2i_2 | A1 to Y negative_unate | cell_rise | 0.59 | +15.28 | 1.5, 0.0005 | 0.59 | +15.28 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| mux2i_2 | A1 to Y negative_unate | cell_fall | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.60 | +2.82 | 1.5, 0.0005 |
| mux2i_2 | A1 to Y negative_unate | rise_transition | 0.20 | +12.69 | 0.01, 0.108042 | 0.20 | +12.69 | 0.01, 0.108042 | 0.00 | +0.00 | 0.01, 0.0005 |
| mux2i_2 | A1 to Y negative_unate | fall_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.08 | +0.17 | 0.01, 0.00300039 |
| mux2i_2 | S to Y negative_unate | cell_rise | 0.74 | +19.66 | 1.5, 0.0005 | 0.74 | +19.66 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| mux2i_2 | S to Y negative_unate | cell_fall | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.30 | +1.64 | 1.5, 0.0005 |
| mux2i_2 | S to Y negative_unate | rise_transition | 0.41 | +27.01 | 0.650743, 0.108042 | 0.41 | +27.01 | 0.650743, 0.108042 | 0.00 | +0.00 | 0.01, 0.0005 |
| mux2i_2 | S to Y negative_unate | fall_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.08 | +0.17 | 0.0230506, 0.0005 |
| mux2i_2 | S to Y positive_unate | cell_rise | 0.21 | +10.75 | 0.01, 0.108042 | 0.21 | +10.75 | 0.01, 0.108042 | 0.16 | +2.09 | 1.5, 0.0005 |
| mux2i_2 | S to Y positive_unate | cell_fall | 0.58 | +17.18 | 1.5, 0.0005 | 0.58 | +17.18 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| mux2i_2 | S to Y positive_unate | rise_transition | 0.20 | +12.72 | 0.01, 0.108042 | 0.20 | +12.72 | 0.01, 0.108042 | 0.18 | -2.50 | 1.5, 0.0180047 |
| mux2i_2 | S to Y positive_unate | fall_transition | 0.08 | +0.22 | 1.5, 0.0005 | 0.08 | +0.22 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| fa_1 | A to COUT positive_unate | cell_rise | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.38 | +25.66 | 0.01, 0.156565 |
| fa_1 | A to COUT positive_unate | cell_fall | 0.52 | +24.77 | 1.5, 0.0005 | 0.52 | +24.77 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| fa_1 | A to COUT positive_unate | rise_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.38 | +32.55 | 0.0230506, 0.156565 |
| fa_1 | A to COUT positive_unate | fall_transition | 0.80 | +2.77 | 0.650743, 0.00130294 | 0.80 | +2.77 | 0.650743, 0.00130294 | 0.00 | +0.00 | 0.01, 0.0005 |
| fa_1 | B to COUT positive_unate | cell_rise | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.38 | +25.58 | 0.01, 0.156565 |
| fa_1 | B to COUT positive_unate | cell_fall | 0.47 | +9.32 | 0.01, 0.0005 | 0.47 | +9.32 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| fa_1 | B to COUT positive_unate | rise_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.37 | +32.22 | 0.282311, 0.156565 |
| fa_1 | B to COUT positive_unate | fall_transition | 0.35 | +1.17 | 0.0380918, 0.00090147 | 0.35 | +1.17 | 0.0380918, 0.00090147 | 0.00 | +0.00 | 0.01, 0.0005 |
| fa_1 | CIN to COUT positive_unate | cell_rise | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.38 | +25.61 | 0.01, 0.156565 |
| fa_1 | CIN to COUT positive_unate | cell_fall | 0.47 | +8.47 | 0.01, 0.0005 | 0.47 | +8.47 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| fa_1 | CIN to COUT positive_unate | rise_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 1.86 | +4.51 | 0.466527, 0.00090147 |
| fa_1 | CIN to COUT positive_unate | fall_transition | 0.36 | +1.08 | 0.202392, 0.0005 | 0.36 | +1.08 | 0.202392, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| fa_1 | A to SUM negative_unate | cell_rise | 0.44 | +24.74 | 1.5, 0.0005 | 0.44 | +24.74 | 1.5, 0.0005 | 0.00 | +0.23 | 0.0230506, 0.15565 |
| fa_1 | A to SUM negative_unate | cell_fall | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.17 | +3.30 | 0.01, 0.0005 |
| fa_1 | A to SUM negative_unate | rise_transition | 0.20 | +0.40 | 0.282311, 0.0005 | 0.20 | +0.40 | 0.282311, 0.0005 | 0.18 | +15.06 | 0.0230506, 0.15565 |
| fa_1 | A to SUM negative_unate | fall_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.15 | +0.34 | 0.650743, 0.0005 |
| fa_1 | A to SUM positive_unate | cell_rise | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.17 | +11.69 | 0.01, 0.15565 |
| fa_1 | A to SUM positive_unate | cell_fall | 0.56 | +26.77 | 1.5, 0.0005 | 0.56 | +26.77 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| fa_1 | A to SUM positive_unate | rise_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.18 | +5.93 | 1.5, 0.0597886 |
| fa_1 | A to SUM positive_unate | fall_transition | 0.38 | +1.36 | 0.122474, 0.0005 | 0.38 | +1.36 | 0.122474, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| fa_1 | B to SUM negative_unate | cell_rise | 0.36 | +10.23 | 0.01, 0.0005 | 0.36 | +10.23 | 0.01, 0.0005 | 0.01 | +0.90 | 0.0230506, 0.15565 |
| fa_1 | B to SUM negative_unate | cell_fall | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.18 | +3.61 | 0.0230506, 0.0005 |
| fa_1 | B to SUM negative_unate | rise_transition | 0.18 | -15.06 | 1.5, 0.15565 | 0.18 | -15.06 | 1.5, 0.15565 | 0.18 | +15.06 | 0.0531329, 0.15565 |
| fa_1 | B to SUM negative_unate | fall_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.17 | +0.43 | 0.122474, 0.0005 |
| fa_1 | B to SUM positive_unate | cell_rise | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.17 | +11.76 | 0.01, 0.15565 |
| fa_1 | B to SUM positive_unate | cell_fall | 0.50 | +24.84 | 1.5, 0.0005 | 0.50 | +24.84 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| fa_1 | B to SUM positive_unate | rise_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.18 | +5.95 | 0.282311, 0.0597886 |
| fa_1 | B to SUM positive_unate | fall_transition | 0.37 | +1.34 | 0.01, 0.0005 | 0.37 | +1.34 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| fa_1 | CIN to SUM negative_unate | cell_rise | 0.36 | +20.98 | 1.5, 0.0005 | 0.36 | +20.98 | 1.5, 0.0005 | 0.02 | +1.74 | 0.0230506, 0.15565 |
| fa_1 | CIN to SUM negative_unate | cell_fall | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.19 | +3.66 | 0.01, 0.0005 |
| fa_1 | CIN to SUM negative_unate | rise_transition | 0.18 | -15.07 | 1.5, 0.15565 | 0.18 | -15.07 | 1.5, 0.15565 | 0.18 | +15.06 | 0.01, 0.15565 |
| fa_1 | CIN to SUM negative_unate | fall_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.18 | +0.44 | 0.282311, 0.0005 |
| fa_1 | CIN to SUM positive_unate | cell_rise | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.18 | +11.78 | 0.01, 0.15565 |
| fa_1 | CIN to SUM positive_unate | cell_fall | 0.48 | +11.16 | 0.01, 0.0005 | 0.48 | +11.16 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| fa_1 | CIN to SUM positive_unate | rise_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.18 | +5.96 | 1.5, 0.0597886 |
| fa_1 | CIN to SUM positive_unate | fall_transition | 0.38 | +1.36 | 0.01, 0.0005 | 0.38 | +1.36 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| inv_1 | A to Y negative_unate | cell_rise | 0.83 | +13.82 | 1.5, 0.0005 | 0.83 | +13.82 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| inv_1 | A to Y negative_unate | cell_fall | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 1.74 | +3.47 | 1.5, 0.0005 |
| inv_1 | A to Y negative_unate | rise_transition | 0.39 | +0.83 | 0.0230506, 0.00245025 | 0.39 | +0.83 | 0.0230506, 0.00245025 | 0.00 | +0.00 | 0.01, 0.0005 |
| inv_1 | A to Y negative_unate | fall_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.12 | -0.95 | 1.5, 0.000917585 |
| nand2_1 | A to Y negative_unate | cell_rise | 0.83 | +14.51 | 1.5, 0.0005 | 0.83 | +14.51 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| nand2_1 | A to Y negative_unate | cell_fall | 0.00 | +0.00 | 0.0531329, 0.0005 | 0.00 | +0.00 | 0.0531329, 0.0005 | 1.81 | +3.62 | 1.5, 0.0005 |
| nand2_1 | A to Y negative_unate | rise_transition | 0.37 | +0.87 | 0.0230506, 0.00239157 | 0.37 | +0.87 | 0.0230506, 0.00239157 | 0.00 | +0.00 | 0.01, 0.0005 |
| nand2_1 | A to Y negative_unate | fall_transition | 0.01 | -0.01 | 0.0878035, 0.000908275 | 0.01 | -0.01 | 0.0878035, 0.000908275 | 0.13 | -1.08 | 1.5, 0.0005 |
| nand2_1 | B to Y negative_unate | cell_rise | 0.76 | +15.66 | 1.5, 0.0005 | 0.76 | +15.66 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| nand2_1 | B to Y negative_unate | cell_fall | 0.00 | +0.01 | 0.122474, 0.0005 | 0.00 | +0.01 | 0.122474, 0.0005 | 1.05 | +2.10 | 1.5, 0.0005 |
| nand2_1 | B to Y negative_unate | rise_transition | 0.39 | +0.84 | 0.0531329, 0.00131655 | 0.39 | +0.84 | 0.0531329, 0.00131655 | 0.00 | +0.00 | 0.01, 0.0005 |
| nand2_1 | B to Y negative_unate | fall_transition | 0.01 | -0.02 | 0.202392, 0.0005 | 0.01 | -0.02 | 0.202392, 0.0005 | 0.06 | -0.48 | 1.5, 0.00131655 |
| inv_4 | A to Y negative_unate | cell_rise | 0.87 | +12.57 | 1.5, 0.0005 | 0.87 | +12.57 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| inv_4 | A to Y negative_unate | cell_fall | 0.00 | +0.00 | 0.0531329, 0.00340734 | 0.00 | +0.00 | 0.0531329, 0.00340734 | 1.76 | +3.51 | 1.5, 0.00340734 |
| inv_4 | A to Y negative_unate | rise_transition | 0.37 | +1.09 | 0.01, 0.0167788 | 0.37 | +1.09 | 0.01, 0.0167788 | 0.00 | +0.00 | 0.01, 0.0005 |
| inv_4 | A to Y negative_unate | fall_transition | 0.00 | -0.01 | 0.0531329, 0.00340734 | 0.00 | -0.01 | 0.0531329, 0.00340734 | 0.12 | -0.89 | 1.5, 0.00340734 |
| inv_6 | A to Y negative_unate | cell_rise | 0.87 | +12.44 | 1.5, 0.0005 | 0.87 | +12.44 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| inv_6 | A to Y negative_unate | cell_fall | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 1.72 | +3.44 | 1.5, 0.00580578 |
| inv_6 | A to Y negative_unate | rise_transition | 0.36 | +26.50 | 0.01, 0.782786 | 0.36 | +26.50 | 0.01, 0.782786 | 0.00 | +0.00 | 0.01, 0.0005 |
| inv_6 | A to Y negative_unate | fall_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.12 | -0.90 | 1.5, 0.00580578 |
| inv_8 | A to Y negative_unate | cell_rise | 0.87 | +12.49 | 1.5, 0.0005 | 0.87 | +12.49 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| inv_8 | A to Y negative_unate | cell_fall | 0.00 | +0.00 | 0.0531329, 0.00637323 | 0.00 | +0.00 | 0.0531329, 0.00637323 | 1.77 | +3.54 | 1.5, 0.00637323 |
| inv_8 | A to Y negative_unate | rise_transition | 0.36 | +26.32 | 0.0230506, 1.03547 | 0.36 | +26.32 | 0.0230506, 1.03547 | 0.00 | +0.00 | 0.01, 0.0005 |
| inv_8 | A to Y negative_unate | fall_transition | 0.00 | -0.01 | 0.0531329, 0.00637323 | 0.00 | -0.01 | 0.0531329, 0.00637323 | 0.12 | -0.88 | 1.5, 0.00637323 |
| nand2_2 | A to Y negative_unate | cell_rise | 0.86 | +13.88 | 1.5, 0.0005 | 0.86 | +13.88 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| nand2_2 | A to Y negative_unate | cell_fall | 0.00 | +0.00 | 0.0531329, 0.00144863 | 0.00 | +0.00 | 0.0531329, 0.00144863 | 2.02 | +4.05 | 1.5, 0.0005 |
| nand2_2 | A to Y negative_unate | rise_transition | 0.37 | +1.15 | 0.0531329, 0.00817847 | 0.37 | +1.15 | 0.0531329, 0.00817847 | 0.00 | +0.00 | 0.01, 0.0005 |
| nand2_2 | A to Y negative_unate | fall_transition | 0.00 | -0.01 | 0.0531329, 0.0005 | 0.00 | -0.01 | 0.0531329, 0.0005 | 0.13 | -1.07 | 1.5, 0.00144863 |
| nand2_2 | B to Y negative_unate | cell_rise | 0.77 | +15.52 | 1.5, 0.0005 | 0.77 | +15.52 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| nand2_2 | B to Y negative_unate | cell_fall | 0.00 | +0.01 | 0.122474, 0.0005 | 0.00 | +0.01 | 0.122474, 0.0005 | 0.97 | +1.94 | 1.5, 0.0005 |
| nand2_2 | B to Y negative_unate | rise_transition | 0.37 | +1.35 | 0.0230506, 0.00817847 | 0.37 | +1.35 | 0.0230506, 0.00817847 | 0.00 | +0.00 | 0.01, 0.0005 |
| nand2_2 | B to Y negative_unate | fall_transition | 0.01 | -0.02 | 0.202392, 0.0005 | 0.01 | -0.02 | 0.202392, 0.0005 | 0.04 | -0.31 | 1.5, 0.00419704 |
| nand2_4 | A to Y negative_unate | cell_rise | 0.87 | +13.65 | 1.5, 0.0005 | 0.87 | +13.65 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| nand2_4 | A to Y negative_unate | cell_fall | 0.00 | +0.00 | 0.0531329, 0.00334751 | 0.00 | +0.00 | 0.0531329, 0.00334751 | 2.15 | +4.29 | 1.5, 0.0005 |
| nand2_4 | A to Y negative_unate | rise_transition | 0.37 | +0.85 | 0.0230506, 0.0106894 | 0.37 | +0.85 | 0.0230506, 0.0106894 | 0.00 | +0.00 | 0.01, 0.0005 |
| nand2_4 | A to Y negative_unate | fall_transition | 0.00 | -0.01 | 0.0531329, 0.0005 | 0.00 | -0.01 | 0.0531329, 0.0005 | 0.13 | -1.10 | 1.5, 0.00334751 |
| nand2_4 | B to Y negative_unate | cell_rise | 0.78 | +15.35 | 1.5, 0.0005 | 0.78 | +15.35 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| nand2_4 | B to Y negative_unate | cell_fall | 0.00 | +0.01 | 0.122474, 0.0005 | 0.00 | +0.01 | 0.122474, 0.0005 | 1.04 | +2.09 | 1.5, 0.0005 |
| nand2_4 | B to Y negative_unate | rise_transition | 0.36 | +2.20 | 0.0531329, 0.0341338 | 0.36 | +2.20 | 0.0531329, 0.0341338 | 0.00 | +0.00 | 0.01, 0.0005 |
| nand2_4 | B to Y negative_unate | fall_transition | 0.01 | -0.02 | 0.202392, 0.00159662 | 0.01 | -0.02 | 0.202392, 0.00159662 | 0.04 | -0.37 | 1.5, 0.0106894 |
| buf_4 | A to X positive_unate | cell_rise | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.30 | +17.15 | 0.01, 0.561228 |
| buf_4 | A to X positive_unate | cell_fall | 0.58 | +18.53 | 1.5, 0.0005 | 0.58 | +18.53 | 1.5, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |
| buf_4 | A to X positive_unate | rise_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.29 | +22.02 | 0.01, 0.561228 |
| buf_4 | A to X positive_unate | fall_transition | 0.27 | +0.54 | 0.0531329, 0.00161188 | 0.27 | +0.54 | 0.0531329, 0.00161188 | 0.00 | +0.00 | 0.01, 0.0005 |
| sdfxtp_1 | CLK to Q non_unate | cell_rise | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.27 | +20.48 | 0.01, 0.162974 |
| sdfxtp_1 | CLK to Q non_unate | cell_fall | 0.11 | +1.71 | 0.01, 0.00344101 | 0.11 | +1.71 | 0.01, 0.00344101 | 0.00 | +0.00 | 0.01, 0.0005 |
| sdfxtp_1 | CLK to Q non_unate | rise_transition | 0.00 | +0.00 | 0.01, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 | 0.29 | +25.61 | 0.01, 0.162974 |
| sdfxtp_1 | CLK to Q non_unate | fall_transition | 0.24 | +0.48 | 0.650743, 0.0005 | 0.24 | +0.48 | 0.650743, 0.0005 | 0.00 | +0.00 | 0.01, 0.0005 |

The second table states for each cell and eol netlist whether the netlist reproduces every table of eol_worst within the tolerance, with its worst table.

| cell | netlist | tables past tolerance | worst table | share | reproduces |
|---|---|---|---|---|---|
| nor3_4 | eol_uniform | 0 of 12 | A to Y negative_unate cell_rise | 0.80 | yes |
| nor3_4 | eol_skewed | 0 of 12 | A to Y negative_unate cell_rise | 0.80 | yes |
| nor3_4 | eol_idle | 2 of 12 | C to Y negative_unate cell_fall | 1.28 | no |
| a221oi_1 | eol_uniform | 0 of 20 | A1 to Y negative_unate cell_rise | 0.64 | yes |
| a221oi_1 | eol_skewed | 1 of 20 | A1 to Y negative_unate cell_rise | 1.07 | no |
| a221oi_1 | eol_idle | 0 of 20 | C1 to Y negative_unate cell_fall | 0.90 | yes |
| mux2i_2 | eol_uniform | 0 of 16 | S to Y negative_unate cell_rise | 0.74 | yes |
| mux2i_2 | eol_skewed | 0 of 16 | S to Y negative_unate cell_rise | 0.74 | yes |
| mux2i_2 | eol_idle | 0 of 16 | A0 to Y negative_unate cell_fall | 0.62 | yes |
| fa_1 | eol_uniform | 0 of 36 | A to COUT positive_unate fall_transition | 0.80 | yes |
| fa_1 | eol_skewed | 0 of 36 | A to COUT positive_unate fall_transition | 0.80 | yes |
| fa_1 | eol_idle | 1 of 36 | CIN to COUT positive_unate rise_transition | 1.86 | no |
| inv_1 | eol_uniform | 0 of 4 | A to Y negative_unate cell_rise | 0.83 | yes |
| inv_1 | eol_skewed | 0 of 4 | A to Y negative_unate cell_rise | 0.83 | yes |
| inv_1 | eol_idle | 1 of 4 | A to Y negative_unate cell_fall | 1.74 | no |
| nand2_1 | eol_uniform | 0 of 8 | A to Y negative_unate cell_rise | 0.83 | yes |
| nand2_1 | eol_skewed | 0 of 8 | A to Y negative_unate cell_rise | 0.83 | yes |
| nand2_1 | eol_idle | 2 of 8 | A to Y negative_unate cell_fall | 1.81 | no |
| inv_4 | eol_uniform | 0 of 4 | A to Y negative_unate cell_rise | 0.87 | yes |
| inv_4 | eol_skewed | 0 of 4 | A to Y negative_unate cell_rise | 0.87 | yes |
| inv_4 | eol_idle | 1 of 4 | A to Y negative_unate cell_fall | 1.76 | no |
| inv_6 | eol_uniform | 0 of 4 | A to Y negative_unate cell_rise | 0.87 | yes |
| inv_6 | eol_skewed | 0 of 4 | A to Y negative_unate cell_rise | 0.87 | yes |
| inv_6 | eol_idle | 1 of 4 | A to Y negative_unate cell_fall | 1.72 | no |
| inv_8 | eol_uniform | 0 of 4 | A to Y negative_unate cell_rise | 0.87 | yes |
| inv_8 | eol_skewed | 0 of 4 | A to Y negative_unate cell_rise | 0.87 | yes |
| inv_8 | eol_idle | 1 of 4 | A to Y negative_unate cell_fall | 1.77 | no |
| nand2_2 | eol_uniform | 0 of 8 | A to Y negative_unate cell_rise | 0.86 | yes |
| nand2_2 | eol_skewed | 0 of 8 | A to Y negative_unate cell_rise | 0.86 | yes |
| nand2_2 | eol_idle | 1 of 8 | A to Y negative_unate cell_fall | 2.02 | no |
| nand2_4 | eol_uniform | 0 of 8 | A to Y negative_unate cell_rise | 0.87 | yes |
| nand2_4 | eol_skewed | 0 of 8 | A to Y negative_unate cell_rise | 0.87 | yes |
| nand2_4 | eol_idle | 2 of 8 | A to Y negative_unate cell_fall | 2.15 | no |
| buf_4 | eol_uniform | 0 of 4 | A to X positive_unate cell_fall | 0.58 | yes |
| buf_4 | eol_skewed | 0 of 4 | A to X positive_unate cell_fall | 0.58 | yes |
| buf_4 | eol_idle | 0 of 4 | A to X positive_unate cell_rise | 0.30 | yes |
| sdfxtp_1 | eol_uniform | 0 of 4 | CLK to Q non_unate fall_transition | 0.24 | yes |
| sdfxtp_1 | eol_skewed | 0 of 4 | CLK to Q non_unate fall_transition | 0.24 | yes |
| sdfxtp_1 | eol_idle | 0 of 4 | CLK to Q non_unate rise_transition | 0.29 | yes |

Every cell has an eol netlist that reproduces all its eol_worst tables within the tolerance, so eol_worst can stand on signoff's arcs check.
Within the tolerance, nor3_4 is reproduced by its eol_uniform and eol_skewed netlists.
Within the tolerance, a221oi_1 is reproduced by its eol_uniform and eol_idle netlists.
Within the tolerance, mux2i_2 is reproduced by its eol_uniform, eol_skewed and eol_idle netlists.
Within the tolerance, fa_1 is reproduced by its eol_uniform and eol_skewed netlists.
Within the tolerance, inv_1 is reproduced by its eol_uniform and eol_skewed netlists.
Within the tolerance, nand2_1 is reproduced by its eol_uniform and eol_skewed netlists.
Within the tolerance, inv_4 is reproduced by its eol_uniform and eol_skewed netlists.
Within the tolerance, inv_6 is reproduced by its eol_uniform and eol_skewed netlists.
Within the tolerance, inv_8 is reproduced by its eol_uniform and eol_skewed netlists.
Within the tolerance, nand2_2 is reproduced by its eol_uniform and eol_skewed netlists.
Within the tolerance, nand2_4 is reproduced by its eol_uniform and eol_skewed netlists.
Within the tolerance, buf_4 is reproduced by its eol_uniform, eol_skewed and eol_idle netlists.
Within the tolerance, sdfxtp_1 is reproduced by its eol_uniform, eol_skewed and eol_idle netlists.

## 3 Flip-flops

Each aged corner of a flip-flop searches its constraints on the tt grid, added points included, with each bracket started at the tt value. The table gives per corner the ratio k of aged to fresh values by least squares on the values themselves, over the kit's grid points for CLK to Q and over every point of every constraint table. Setup and hold lie near zero and change sign across the grid, so the mean change in ps is given beside each k.

| cell | corner | CLK to Q cell_rise k | CLK to Q cell_fall k | setup k | setup mean change ps | hold k | hold mean change ps | pulse width k | pulse width mean change ps |
|---|---|---|---|---|---|---|---|---|---|
| sdfxtp_1 | age_1s | 1.0056 | 1.0023 | 1.0086 | +2.18 | 1.0083 | -1.39 | 1.0001 | +0.58 |
| sdfxtp_1 | age_1e4s | 1.0073 | 1.0030 | 1.0112 | +2.84 | 1.0108 | -1.82 | 1.0002 | +0.77 |
| sdfxtp_1 | age_1e8s | 1.0245 | 1.0101 | 1.0376 | +9.58 | 1.0363 | -6.12 | 1.0005 | +2.56 |
| sdfxtp_1 | eol_uniform | 1.0311 | 1.0129 | 1.0475 | +12.12 | 1.0457 | -7.73 | 1.0007 | +3.28 |
| sdfxtp_1 | eol_skewed | 1.0311 | 1.0129 | 1.0475 | +12.12 | 1.0457 | -7.73 | 1.0007 | +3.28 |
| sdfxtp_1 | eol_idle | 1.0201 | 1.0161 | 1.0571 | +13.02 | 1.0766 | -11.86 | 1.0008 | +3.88 |
| sdfxtp_1 | eol_worst | 1.0311 | 1.0161 | 1.0609 | +14.59 | 1.0423 | -6.59 | 1.0008 | +4.01 |

At eol_idle, sdfxtp_1 leaves out setup_rising of SCE fall_constraint, so its figures there hold the other tables.
At eol_worst, sdfxtp_1 leaves out setup_rising of SCE fall_constraint, so its figures there hold the other tables.

## 4 Run

The figures come from `jeage ageing-report --config signoff/jeage.toml`, after `make release` and `jeage worst`.
