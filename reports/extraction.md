# Supply treatment of the resistance extraction

## 1 Result

The table gives the median error of every delay and transition entry against the kit's tt tables, for each supply treatment of the Magic extraction. The overall figure is the reference check's own; the cell columns are medians of the same check's per-entry errors. The flow uses the treatment marked as chosen.

| treatment | overall % | sky130_fd_sc_hd__a221oi_1 % | sky130_fd_sc_hd__nor3_4 % |
|---|---|---|---|
| resistance on signal nets, supplies lumped (chosen) | 13.97 | 20.89 | 6.34 |
| resistance on every net | 19.69 | 26.11 | 11.38 |
| capacitance only | 7.45 | 6.50 | 8.52 |

## 2 Run

The figures come from `make extraction-study`, which extracts both cells three times, characterises each netlist at tt and runs `signoff run signoff/extraction.toml --only reference -D mode=NAME` on each.
