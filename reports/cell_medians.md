# Kit median of every cell at tt

## 1 Result

A cell whose median error against the kit's tt tables exceeds 10 % is left out of the tt library and of every aged corner, and its tables are written under build/lib/left_out/. The table below gives, for each cell that the flow builds, its median of the absolute error over every delay and transition entry and the median of each arc class, from signoff's reference check with the cell's own tables, and the library the cell stands in.

| cell | library | median % | cell_rise % | cell_fall % | rise_transition % | fall_transition % |
|---|---|---|---|---|---|---|
| a221oi_1 | tt | 6.93 | 11.01 | 3.14 | 10.37 | 3.64 |
| buf_4 | tt | 3.13 | 0.54 | 7.10 | 1.04 | 4.82 |
| ebufn_4 | left out | 16.36 | 17.42 | 3.32 | 26.68 | 14.98 |
| fa_1 | tt | 9.07 | 11.41 | 5.27 | 10.82 | 5.66 |
| inv_1 | tt | 9.51 | 26.45 | 3.18 | 21.08 | 3.95 |
| inv_4 | tt | 2.91 | 2.22 | 4.02 | 1.62 | 3.93 |
| inv_6 | tt | 4.09 | 2.93 | 5.22 | 4.60 | 4.06 |
| inv_8 | tt | 4.52 | 3.45 | 5.96 | 4.52 | 4.05 |
| mux2i_2 | tt | 6.58 | 8.97 | 3.34 | 13.38 | 5.05 |
| nand2_1 | tt | 8.95 | 17.81 | 5.60 | 18.22 | 6.59 |
| nand2_2 | tt | 4.48 | 7.06 | 1.87 | 6.01 | 2.66 |
| nand2_4 | tt | 3.02 | 2.29 | 3.13 | 2.95 | 4.15 |
| nor3_4 | tt | 6.24 | 6.65 | 4.77 | 8.52 | 4.49 |

## 2 Run

The figures come from `make cell-medians`.
