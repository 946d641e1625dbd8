# Fault impact on whole timing tables

## 1 Result

The NBTI coefficients are the published 45 nm values of the paper's Table I, applied to sky130 as an assumption, not a sky130 calibration. Each planted fault of `tests/faults/` is applied to a copy of the project's code, which ages one cell from its extracted netlist at the corner where the fault acts most. Every timing table of that cell is then characterised on the faulty netlist and on the clean one, at every point of the halved grid on which the flow simulates, and each move is set against the specification's tolerance of 5 % or 2 ps, the larger. The complement fault is shown twice, under skewed and under the workload case `tests/cases/workload_a1_extreme.toml` (A1 0.99 against A2 0.01).

The table below gives, for each case, the largest move in ps and the largest move as a share of the tolerance. They are two figures and may lie at different points.

| case | cell | corner | largest move ps | at | largest share | at |
|---|---|---|---|---|---|---|
| nbti_on_nmos | nor3_4 | eol_idle | -122.53 | A to Y negative_unate cell_rise at 1.5 ns and 0.153819 pF (1742.70 ps clean, 1620.17 ps faulty) | 27.562 | C to Y negative_unate cell_fall at 1.5 ns and 0.00607256 pF (35.01 ps clean, -20.11 ps faulty) |
| hours_as_seconds | nor3_4 | eol_idle | -94.98 | A to Y negative_unate cell_rise at 1.5 ns and 0.153819 pF (1742.70 ps clean, 1647.72 ps faulty) | 2.594 | C to Y negative_unate cell_fall at 1.5 ns and 0.0005 pF (-12.11 ps clean, -6.92 ps faulty) |
| stress_complement_a1 | a221oi_1 | eol_skewed | +40.51 | A1 to Y negative_unate cell_rise at 1.5 ns and 0.0549416 pF (2208.03 ps clean, 2248.54 ps faulty) | 0.996 | A1 to Y negative_unate cell_rise at 1.5 ns and 0.0005 pF (705.18 ps clean, 740.32 ps faulty) |
| stress_complement_a1_extreme | a221oi_1 | eol_skewed_workload_a1_extreme | +60.11 | A1 to Y negative_unate cell_rise at 1.5 ns and 0.0549416 pF (2199.44 ps clean, 2259.55 ps faulty) | 1.494 | A1 to Y negative_unate cell_rise at 1.5 ns and 0.0005 pF (697.65 ps clean, 749.75 ps faulty) |

nbti_on_nmos moves -122.53 ps at most, and its largest share is 27.562. The case reaches the tolerance, so it leaves the pending list.
hours_as_seconds moves -94.98 ps at most, and its largest share is 2.594. The case reaches the tolerance, so it leaves the pending list.
stress_complement_a1 moves +40.51 ps at most, and its largest share is 0.996. The case stays under the tolerance, so it stays a listed miss.
stress_complement_a1_extreme moves +60.11 ps at most, and its largest share is 1.494. The case reaches the tolerance, so it leaves the pending list.

The table below gives the same two figures for every timing table of each case.

| case | group | table | largest move ps | slew ns | load pF | largest share | slew ns | load pF |
|---|---|---|---|---|---|---|---|---|
| nbti_on_nmos | A to Y negative_unate | cell_rise | -122.53 | 1.5 | 0.153819 | 2.15 | 1.5 | 0.0005 |
| nbti_on_nmos | A to Y negative_unate | cell_fall | -65.41 | 1.5 | 0.153819 | 13.82 | 1.5 | 0.0005 |
| nbti_on_nmos | A to Y negative_unate | rise_transition | -88.26 | 0.01 | 0.153819 | 1.11 | 0.01 | 0.153819 |
| nbti_on_nmos | A to Y negative_unate | fall_transition | -7.22 | 0.0878035 | 0.153819 | 0.69 | 0.0878035 | 0.153819 |
| nbti_on_nmos | B to Y negative_unate | cell_rise | -112.87 | 1.5 | 0.153819 | 1.81 | 1.07537 | 0.0005 |
| nbti_on_nmos | B to Y negative_unate | cell_fall | -65.69 | 1.5 | 0.153819 | 24.02 | 1.5 | 0.0005 |
| nbti_on_nmos | B to Y negative_unate | rise_transition | -88.26 | 0.01 | 0.153819 | 1.11 | 0.01 | 0.153819 |
| nbti_on_nmos | B to Y negative_unate | fall_transition | -7.87 | 0.0878035 | 0.153819 | 0.83 | 0.0878035 | 0.153819 |
| nbti_on_nmos | C to Y negative_unate | cell_rise | -97.30 | 1.5 | 0.153819 | 1.45 | 0.0165253 | 0.0005 |
| nbti_on_nmos | C to Y negative_unate | cell_fall | -65.96 | 1.5 | 0.153819 | 27.56 | 1.5 | 0.00607256 |
| nbti_on_nmos | C to Y negative_unate | rise_transition | -88.26 | 0.01 | 0.153819 | 1.62 | 1.5 | 0.0005 |
| nbti_on_nmos | C to Y negative_unate | fall_transition | -8.04 | 0.0878035 | 0.153819 | 0.89 | 0.0380918 | 0.0409938 |
| hours_as_seconds | A to Y negative_unate | cell_rise | -94.98 | 1.5 | 0.153819 | 1.73 | 1.5 | 0.0005 |
| hours_as_seconds | A to Y negative_unate | cell_fall | +5.47 | 1.5 | 0.0005 | 1.37 | 1.5 | 0.0005 |
| hours_as_seconds | A to Y negative_unate | rise_transition | -68.78 | 0.01 | 0.153819 | 0.86 | 0.01 | 0.153819 |
| hours_as_seconds | A to Y negative_unate | fall_transition | +1.75 | 1.5 | 0.0005 | 0.30 | 0.122474 | 0.0012991 |
| hours_as_seconds | B to Y negative_unate | cell_rise | -88.18 | 1.5 | 0.153819 | 1.65 | 1.5 | 0.0005 |
| hours_as_seconds | B to Y negative_unate | cell_fall | +5.32 | 1.5 | 0.0005 | 2.36 | 1.5 | 0.0005 |
| hours_as_seconds | B to Y negative_unate | rise_transition | -68.78 | 0.01 | 0.153819 | 0.86 | 0.01 | 0.153819 |
| hours_as_seconds | B to Y negative_unate | fall_transition | +0.59 | 0.466527 | 0.00089955 | 0.20 | 0.202392 | 0.00089955 |
| hours_as_seconds | C to Y negative_unate | cell_rise | -78.60 | 1.5 | 0.153819 | 1.34 | 1.5 | 0.0005 |
| hours_as_seconds | C to Y negative_unate | cell_fall | +5.19 | 1.5 | 0.0005 | 2.59 | 1.5 | 0.0005 |
| hours_as_seconds | C to Y negative_unate | rise_transition | -68.78 | 0.01 | 0.153819 | 0.86 | 0.01 | 0.153819 |
| hours_as_seconds | C to Y negative_unate | fall_transition | -1.54 | 1.5 | 0.0012991 | 0.19 | 1.5 | 0.0005 |
| stress_complement_a1 | A1 to Y negative_unate | cell_rise | +40.51 | 1.5 | 0.0549416 | 1.00 | 1.5 | 0.0005 |
| stress_complement_a1 | A1 to Y negative_unate | cell_fall | -1.63 | 1.5 | 0.0005 | 0.15 | 1.5 | 0.0005 |
| stress_complement_a1 | A1 to Y negative_unate | rise_transition | +12.76 | 0.01 | 0.0549416 | 0.14 | 0.0380918 | 0.0005 |
| stress_complement_a1 | A1 to Y negative_unate | fall_transition | +0.66 | 1.5 | 0.0005 | 0.05 | 1.5 | 0.0005 |
| stress_complement_a1 | A2 to Y negative_unate | cell_rise | -0.08 | 1.5 | 0.0005 | 0.00 | 0.0165253 | 0.0005 |
| stress_complement_a1 | A2 to Y negative_unate | cell_fall | -0.00 | 1.5 | 0.00524126 | 0.00 | 1.07537 | 0.0005 |
| stress_complement_a1 | A2 to Y negative_unate | rise_transition | +0.03 | 1.5 | 0.0005 | 0.00 | 1.5 | 0.0005 |
| stress_complement_a1 | A2 to Y negative_unate | fall_transition | -0.00 | 0.01 | 0.0114707 | 0.00 | 0.01 | 0.0005 |
| stress_complement_a1 | B1 to Y negative_unate | cell_rise | +0.01 | 1.5 | 0.0400229 | 0.00 | 1.5 | 0.0400229 |
| stress_complement_a1 | B1 to Y negative_unate | cell_fall | +0.00 | 0.01 | 0.00381806 | 0.00 | 0.01 | 0.0005 |
| stress_complement_a1 | B1 to Y negative_unate | rise_transition | -0.00 | 0.01 | 0.0114707 | 0.00 | 0.0878035 | 0.00174457 |
| stress_complement_a1 | B1 to Y negative_unate | fall_transition | +0.00 | 0.0230506 | 0.00381806 | 0.00 | 0.0165253 | 0.000797135 |
| stress_complement_a1 | B2 to Y negative_unate | cell_rise | +0.00 | 0.122474 | 0.0251042 | 0.00 | 0.01 | 0.000797135 |
| stress_complement_a1 | B2 to Y negative_unate | cell_fall | +0.00 | 0.0878035 | 0.0400229 | 0.00 | 0.0878035 | 0.0400229 |
| stress_complement_a1 | B2 to Y negative_unate | rise_transition | -0.01 | 0.122474 | 0.0251042 | 0.00 | 0.122474 | 0.0251042 |
| stress_complement_a1 | B2 to Y negative_unate | fall_transition | +0.00 | 0.0165253 | 0.00174457 | 0.00 | 0.0230506 | 0.000797135 |
| stress_complement_a1 | C1 to Y negative_unate | cell_rise | +0.01 | 1.5 | 0.0251042 | 0.00 | 1.5 | 0.0251042 |
| stress_complement_a1 | C1 to Y negative_unate | cell_fall | +0.00 | 0.122474 | 0.00835598 | 0.00 | 0.0878035 | 0.0005 |
| stress_complement_a1 | C1 to Y negative_unate | rise_transition | -0.01 | 0.122474 | 0.0251042 | 0.00 | 0.122474 | 0.0251042 |
| stress_complement_a1 | C1 to Y negative_unate | fall_transition | +0.00 | 0.282311 | 0.0182875 | 0.00 | 0.282311 | 0.0182875 |
| stress_complement_a1_extreme | A1 to Y negative_unate | cell_rise | +60.11 | 1.5 | 0.0549416 | 1.49 | 1.5 | 0.0005 |
| stress_complement_a1_extreme | A1 to Y negative_unate | cell_fall | -2.41 | 1.5 | 0.0005 | 0.22 | 1.5 | 0.0005 |
| stress_complement_a1_extreme | A1 to Y negative_unate | rise_transition | +18.99 | 0.01 | 0.0549416 | 0.21 | 0.122474 | 0.0005 |
| stress_complement_a1_extreme | A1 to Y negative_unate | fall_transition | +0.97 | 1.5 | 0.0005 | 0.08 | 1.5 | 0.0005 |
| stress_complement_a1_extreme | A2 to Y negative_unate | cell_rise | -0.12 | 1.5 | 0.0005 | 0.00 | 0.01 | 0.0005 |
| stress_complement_a1_extreme | A2 to Y negative_unate | cell_fall | -0.00 | 1.5 | 0.00239486 | 0.00 | 1.07537 | 0.0005 |
| stress_complement_a1_extreme | A2 to Y negative_unate | rise_transition | +0.04 | 1.5 | 0.0005 | 0.00 | 1.5 | 0.0005 |
| stress_complement_a1_extreme | A2 to Y negative_unate | fall_transition | -0.00 | 0.0165253 | 0.0114707 | 0.00 | 0.01 | 0.0005 |
| stress_complement_a1_extreme | B1 to Y negative_unate | cell_rise | +0.01 | 1.5 | 0.0400229 | 0.00 | 1.07537 | 0.0251042 |
| stress_complement_a1_extreme | B1 to Y negative_unate | cell_fall | +0.00 | 0.0878035 | 0.00524126 | 0.00 | 0.0878035 | 0.00524126 |
| stress_complement_a1_extreme | B1 to Y negative_unate | rise_transition | -0.01 | 0.0230506 | 0.0549416 | 0.00 | 0.0230506 | 0.0549416 |
| stress_complement_a1_extreme | B1 to Y negative_unate | fall_transition | -0.00 | 0.0878035 | 0.00835598 | 0.00 | 0.0878035 | 0.00835598 |
| stress_complement_a1_extreme | B2 to Y negative_unate | cell_rise | +0.00 | 0.0380918 | 0.0251042 | 0.00 | 0.01 | 0.0005 |
| stress_complement_a1_extreme | B2 to Y negative_unate | cell_fall | +0.00 | 0.0230506 | 0.0114707 | 0.00 | 0.0230506 | 0.0114707 |
| stress_complement_a1_extreme | B2 to Y negative_unate | rise_transition | -0.01 | 0.01 | 0.0400229 | 0.00 | 0.0380918 | 0.0251042 |
| stress_complement_a1_extreme | B2 to Y negative_unate | fall_transition | +0.00 | 0.0230506 | 0.00174457 | 0.00 | 0.0531329 | 0.0005 |
| stress_complement_a1_extreme | C1 to Y negative_unate | cell_rise | +0.01 | 0.0878035 | 0.0400229 | 0.00 | 0.01 | 0.0400229 |
| stress_complement_a1_extreme | C1 to Y negative_unate | cell_fall | +0.00 | 0.0531329 | 0.000797135 | 0.00 | 0.0380918 | 0.00109427 |
| stress_complement_a1_extreme | C1 to Y negative_unate | rise_transition | -0.01 | 0.0165253 | 0.0549416 | 0.00 | 0.0165253 | 0.0549416 |
| stress_complement_a1_extreme | C1 to Y negative_unate | fall_transition | +0.00 | 1.5 | 0.00174457 | 0.00 | 1.5 | 0.00174457 |

The clean nor3_4 value of A to Y negative_unate cell_rise at 0.01 ns and 0.0005 pF, 154.969 ps, equals the written eol_idle table (154.969 ps) within 1 fs.
The clean a221oi_1 value of A1 to Y negative_unate cell_rise at 0.01 ns and 0.0005 pF, 271.595 ps, equals the written eol_skewed table (271.595 ps) within 1 fs.

## 2 Run

The figures come from `make fault-impact (jeage fault-impact)`. This run took 14 s of wall time with 2 ngspice processes at once, and 11 s of CPU time in its child processes. Decks whose results an earlier run had cached were not simulated again and add no CPU time.
