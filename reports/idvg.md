# Id-Vg bench of the aged netlists

## 1 Result

The NBTI coefficients are the published 45 nm values of the paper's Table I, applied to sky130 as an assumption, not a sky130 calibration. Each distinct device geometry of the cells is swept in ngspice from its fresh line and from its aged line with the series gate source, and the threshold is read by constant current (100 nA times W/L at 50 mV from the source). A PMOS is taken where its shift table gives the largest shift, and its measured shift must equal that shift within 5 %. An NMOS is taken where its aged netlist gives it the largest series source, and must not move by more than 5 % of the largest series source applied to any benched device.

The table below gives each benched device.

| geometry | cell | corner | device | applied mV | measured mV | error |
|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 | fa_1 | eol_uniform | X0 | 0.00 | 0.000 | 0.000 mV |
| sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 | sdfxtp_1 | eol_uniform | X4 | 0.00 | 0.000 | 0.000 mV |
| sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 | nor3_4 | eol_uniform | X3 | 0.00 | 0.000 | 0.000 mV |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 | fa_1 | eol_idle | X2 | 42.52 | 42.522 | 0.001 % |
| sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 | sdfxtp_1 | eol_idle | X6 | 52.46 | 52.458 | 0.002 % |
| sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15 | sdfxtp_1 | eol_uniform | X24 | 28.02 | 28.021 | 0.001 % |
| sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15 | ebufn_4 | eol_idle | X3 | 41.78 | 41.779 | 0.000 % |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 | nor3_4 | eol_idle | X0 | 41.65 | 41.646 | 0.002 % |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 | sdfxtp_1 | eol_uniform | X3 | 0.00 | 0.000 | 0.000 mV |

The worst PMOS error is 0.002 % (sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15, nor3_4 at eol_idle) against 5 %.
The largest NMOS move is 0.000 mV.

## 2 Run

The figures come from `make idvg (jeage idvg --config signoff/jeage.toml)`.
