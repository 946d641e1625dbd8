# Error of the tt tables against the kit

## 1 Result

The histograms give the signed error of each table entry of sky130_fd_sc_hd__nor3_4 against the kit's tt tables, one panel per arc class. The medians below are of the absolute error, and the specification bounds each at 10 %.

| arc class | entries | median abs error % |
|---|---|---|
| cell_rise | 147 | 6.02 |
| cell_fall | 147 | 4.98 |
| rise_transition | 147 | 11.23 |
| fall_transition | 147 | 5.12 |

![errors](tt_errors.png)

## 2 Run

The per-entry errors are those that `signoff run signoff/jeage-ci.toml` wrote to models/reference.tt.csv, drawn by `jeage histograms`.
