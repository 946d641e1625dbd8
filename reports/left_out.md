# Kit medians of the cells left out of tt

## 1 Result

A cell whose median error against the kit's tt tables exceeds 10 % is left out of the tt library and of every aged corner, and its tables are written under build/lib/left_out/. The table below gives, for each such cell, its median of the absolute error over every delay and transition entry, and the median of each arc class, from signoff's reference check with the cell's own tables.

| cell | median % | cell_rise % | cell_fall % | rise_transition % | fall_transition % |
|---|---|---|---|---|---|
| a221oi_1 | 20.59 | 25.30 | 10.98 | 28.27 | 11.70 |
| ebufn_4 | 12.89 | 6.87 | 13.28 | 15.86 | 17.11 |
| inv_1 | 12.70 | 30.12 | 2.59 | 25.49 | 3.27 |
| nand2_1 | 15.10 | 20.53 | 8.37 | 22.13 | 10.16 |

## 2 Run

The figures come from `make left-out-medians`.
