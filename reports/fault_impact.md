# Fault impact on an aged arc

## 1 Result

Each planted fault of `tests/faults/` is applied to a copy of the project's code, which ages sky130_fd_sc_hd__a221oi_1 at eol_skewed from the extracted netlist. The arc A1 to Y rise (cell_rise) is then simulated on that netlist and on the clean one at the fastest and the slowest input slew of the kit's grid, each at its first, middle and last load, and each point takes the slowest side state. The move is set against the specification's tolerance of 5 % or 2 ps, the larger.

The table below gives every point.

| fault | slew ns | load pF | clean ps | faulty ps | move ps | tolerance ps | move over tolerance |
|---|---|---|---|---|---|---|---|
| nbti_on_nmos | 0.01 | 0.0005 | 271.59 | 271.95 | +0.36 | 13.58 | 0.03 |
| nbti_on_nmos | 0.01 | 0.00524126 | 397.22 | 397.57 | +0.35 | 19.86 | 0.02 |
| nbti_on_nmos | 0.01 | 0.0549416 | 1722.05 | 1722.24 | +0.19 | 86.10 | 0.00 |
| nbti_on_nmos | 1.5 | 0.0005 | 705.18 | 705.45 | +0.26 | 35.26 | 0.01 |
| nbti_on_nmos | 1.5 | 0.00524126 | 859.38 | 859.55 | +0.17 | 42.97 | 0.00 |
| nbti_on_nmos | 1.5 | 0.0549416 | 2208.03 | 2207.90 | -0.13 | 110.40 | 0.00 |
| stress_complement_a1 | 0.01 | 0.0005 | 271.59 | 271.71 | +0.12 | 13.58 | 0.01 |
| stress_complement_a1 | 0.01 | 0.00524126 | 397.22 | 397.06 | -0.16 | 19.86 | 0.01 |
| stress_complement_a1 | 0.01 | 0.0549416 | 1722.05 | 1746.84 | +24.79 | 86.10 | 0.29 |
| stress_complement_a1 | 1.5 | 0.0005 | 705.18 | 738.92 | +33.73 | 35.26 | 0.96 |
| stress_complement_a1 | 1.5 | 0.00524126 | 859.38 | 892.13 | +32.75 | 42.97 | 0.76 |
| stress_complement_a1 | 1.5 | 0.0549416 | 2208.03 | 2260.96 | +52.93 | 110.40 | 0.48 |
| hours_as_seconds | 0.01 | 0.0005 | 271.59 | 263.34 | -8.26 | 13.58 | 0.61 |
| hours_as_seconds | 0.01 | 0.00524126 | 397.22 | 384.62 | -12.60 | 19.86 | 0.63 |
| hours_as_seconds | 0.01 | 0.0549416 | 1722.05 | 1676.46 | -45.59 | 86.10 | 0.53 |
| hours_as_seconds | 1.5 | 0.0005 | 705.18 | 686.16 | -19.03 | 35.26 | 0.54 |
| hours_as_seconds | 1.5 | 0.00524126 | 859.38 | 836.89 | -22.49 | 42.97 | 0.52 |
| hours_as_seconds | 1.5 | 0.0549416 | 2208.03 | 2153.83 | -54.20 | 110.40 | 0.49 |

The largest move of nbti_on_nmos is +0.36 ps at 0.01 ns and 0.0005 pF, 0.03 of the tolerance, so it stays under the tolerance.
The largest move of stress_complement_a1 is +33.73 ps at 1.5 ns and 0.0005 pF, 0.96 of the tolerance, so it stays under the tolerance.
The largest move of hours_as_seconds is -12.60 ps at 0.01 ns and 0.00524126 pF, 0.63 of the tolerance, so it stays under the tolerance.

The clean value at 0.01 ns and 0.0005 pF, 271.595 ps, is a second simulation of the eol_skewed table of the cell, which holds 271.595 ps there.

## 2 Run

The figures come from `make fault-impact (jeage fault-impact --corner eol_skewed)`.
