# Error of the tt tables against the kit

## 1 Result

The histograms give the signed error of each table entry of sky130_fd_sc_hd__a221oi_1, sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__fa_1, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__inv_6, sky130_fd_sc_hd__inv_8, sky130_fd_sc_hd__mux2i_2, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nand2_2, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nor3_4 against the kit's tt tables, one panel per arc class. The medians below are of the absolute error. The specification bounds the median of each cell's delay and transition tables taken together at 10 %, which the gates stage of CI judges per cell, so these medians per class are reported and gate nothing.

| arc class | entries | median abs error % |
|---|---|---|
| cell_rise | 2794 | 9.00 |
| cell_fall | 2794 | 4.22 |
| rise_transition | 2794 | 8.87 |
| fall_transition | 2794 | 4.21 |

The median of the absolute error of each cell over all four classes, which the specification bounds at 10 %, and its medians per class are given below.

| cell | entries | median abs error % | cell_rise % | cell_fall % | rise_transition % | fall_transition % |
|---|---|---|---|---|---|---|
| a221oi_1 | 1576 | 6.93 | 11.01 | 3.14 | 10.37 | 3.64 |
| buf_4 | 252 | 3.13 | 0.54 | 7.10 | 1.04 | 4.82 |
| fa_1 | 2128 | 9.07 | 11.41 | 5.27 | 10.82 | 5.66 |
| inv_1 | 572 | 9.51 | 26.45 | 3.18 | 21.08 | 3.95 |
| inv_4 | 480 | 2.91 | 2.22 | 4.02 | 1.62 | 3.93 |
| inv_6 | 484 | 4.09 | 2.93 | 5.22 | 4.60 | 4.06 |
| inv_8 | 484 | 4.52 | 3.45 | 5.96 | 4.52 | 4.05 |
| mux2i_2 | 1064 | 6.58 | 8.97 | 3.34 | 13.38 | 5.05 |
| nand2_1 | 924 | 8.95 | 17.81 | 5.60 | 18.22 | 6.59 |
| nand2_2 | 968 | 4.48 | 7.06 | 1.87 | 6.01 | 2.66 |
| nand2_4 | 1012 | 3.02 | 2.29 | 3.13 | 2.95 | 4.15 |
| nor3_4 | 1232 | 6.24 | 6.65 | 4.77 | 8.52 | 4.49 |

![errors](tt_errors.png)

## 2 Error by load index

The table gives the median signed error of each arc class at each of the kit's load indices, first to last, over the kit's grid points of every arc of the cells in the tt library. These entries are the written values at the kit's own points, so no interpolation enters them.

| arc class | load 1 | load 2 | load 3 | load 4 | load 5 | load 6 | load 7 |
|---|---|---|---|---|---|---|---|
| cell_rise | +8.9 | +8.5 | +8.0 | +7.7 | +8.2 | +8.5 | +8.4 |
| cell_fall | +4.9 | +4.4 | +3.8 | +2.9 | +2.6 | +1.9 | +0.3 |
| rise_transition | +7.0 | +6.3 | +5.2 | +6.5 | +8.3 | +8.5 | +8.3 |
| fall_transition | +5.5 | +4.2 | +2.5 | +1.8 | -0.0 | -2.4 | -4.0 |

## 3 Run

The per-entry errors are those that `signoff run signoff/jeage.toml` wrote to models/reference.tt.csv, drawn by `jeage histograms`, which also reads the written tables of those cells under `build/measure/tt/` for section 2.
