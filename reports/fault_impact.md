# Fault impact on whole timing tables

## 1 Result

The NBTI coefficients are the published 45 nm values of the paper's Table I, applied to sky130 as an assumption, not a sky130 calibration. Each planted fault of `tests/faults/` is applied to a copy of the project's code, which ages one cell from its extracted netlist at the corner where the fault acts most. Every timing table of that cell is then characterised on the faulty netlist and on the clean one, at every point of the halved grid on which the flow simulates, and each move is set against the specification's tolerance of 5 % or 2 ps, the larger. The complement fault is shown twice, under skewed and under the workload case `tests/cases/workload_a1_extreme.toml` (A1 0.99 against A2 0.01).

The table below gives, for each case, the largest move in ps and the largest move as a share of the tolerance. They are two figures and may lie at different points.

| case | cell | corner | largest move ps | at | largest share | at |
|---|---|---|---|---|---|---|
| nbti_on_nmos | nor3_4 | eol_idle | -114.63 | A to Y negative_unate cell_rise at 1.5 ns and 0.153819 pF (1627.58 ps clean, 1512.95 ps faulty) | 26.781 | C to Y negative_unate cell_fall at 1.5 ns and 0.00607256 pF (21.59 ps clean, -31.97 ps faulty) |
| hours_as_seconds | nor3_4 | eol_idle | -88.98 | A to Y negative_unate cell_rise at 1.5 ns and 0.153819 pF (1627.58 ps clean, 1538.60 ps faulty) | 2.978 | C to Y negative_unate cell_fall at 1.5 ns and 0.0005 pF (-29.59 ps clean, -23.63 ps faulty) |
| stress_complement_a1 | a221oi_1 | eol_skewed | +40.50 | A1 to Y negative_unate cell_rise at 1.5 ns and 0.0549416 pF (2060.94 ps clean, 2101.44 ps faulty) | 1.070 | A1 to Y negative_unate cell_rise at 1.5 ns and 0.0005 pF (647.23 ps clean, 681.86 ps faulty) |
| stress_complement_a1_extreme | a221oi_1 | eol_skewed_workload_a1_extreme | +60.11 | A1 to Y negative_unate cell_rise at 1.5 ns and 0.0549416 pF (2052.36 ps clean, 2112.47 ps faulty) | 1.606 | A1 to Y negative_unate cell_rise at 1.5 ns and 0.0005 pF (639.79 ps clean, 691.17 ps faulty) |

nbti_on_nmos moves -114.63 ps at most, and its largest share is 26.781. The case reaches the tolerance, so it leaves the pending list.
hours_as_seconds moves -88.98 ps at most, and its largest share is 2.978. The case reaches the tolerance, so it leaves the pending list.
stress_complement_a1 moves +40.50 ps at most, and its largest share is 1.070. The case reaches the tolerance, so it leaves the pending list.
stress_complement_a1_extreme moves +60.11 ps at most, and its largest share is 1.606. The case reaches the tolerance, so it leaves the pending list.

The table below gives the same two figures for every timing table of each case.

| case | group | table | largest move ps | slew ns | load pF | largest share | slew ns | load pF |
|---|---|---|---|---|---|---|---|---|
| nbti_on_nmos | A to Y negative_unate | cell_rise | -114.63 | 1.5 | 0.153819 | 2.22 | 1.5 | 0.0005 |
| nbti_on_nmos | A to Y negative_unate | cell_fall | -65.27 | 1.5 | 0.153819 | 16.36 | 1.5 | 0.0005 |
| nbti_on_nmos | A to Y negative_unate | rise_transition | -84.09 | 0.01 | 0.153819 | 1.21 | 0.01 | 0.153819 |
| nbti_on_nmos | A to Y negative_unate | fall_transition | -7.41 | 0.0878035 | 0.153819 | 0.75 | 0.0878035 | 0.153819 |
| nbti_on_nmos | B to Y negative_unate | cell_rise | -105.99 | 1.5 | 0.153819 | 1.89 | 1.07537 | 0.0005 |
| nbti_on_nmos | B to Y negative_unate | cell_fall | -65.57 | 1.5 | 0.153819 | 26.51 | 1.5 | 0.0012991 |
| nbti_on_nmos | B to Y negative_unate | rise_transition | -84.09 | 0.01 | 0.153819 | 1.21 | 0.01 | 0.153819 |
| nbti_on_nmos | B to Y negative_unate | fall_transition | -7.93 | 0.01 | 0.153819 | 0.87 | 0.01 | 0.153819 |
| nbti_on_nmos | C to Y negative_unate | cell_rise | -91.85 | 1.5 | 0.153819 | 1.52 | 0.0165253 | 0.0005 |
| nbti_on_nmos | C to Y negative_unate | cell_fall | -65.84 | 1.5 | 0.153819 | 26.78 | 1.5 | 0.00607256 |
| nbti_on_nmos | C to Y negative_unate | rise_transition | -84.09 | 0.01 | 0.153819 | 1.73 | 1.5 | 0.0005 |
| nbti_on_nmos | C to Y negative_unate | fall_transition | -8.10 | 0.0531329 | 0.153819 | 0.92 | 0.01 | 0.0409938 |
| hours_as_seconds | A to Y negative_unate | cell_rise | -88.98 | 1.5 | 0.153819 | 1.81 | 1.5 | 0.0005 |
| hours_as_seconds | A to Y negative_unate | cell_fall | +6.05 | 1.5 | 0.0005 | 1.85 | 1.5 | 0.0005 |
| hours_as_seconds | A to Y negative_unate | rise_transition | -65.53 | 0.01 | 0.153819 | 0.94 | 0.01 | 0.153819 |
| hours_as_seconds | A to Y negative_unate | fall_transition | +1.45 | 1.5 | 0.0005 | 0.33 | 0.202392 | 0.0005 |
| hours_as_seconds | B to Y negative_unate | cell_rise | -82.91 | 1.5 | 0.153819 | 1.76 | 1.5 | 0.0005 |
| hours_as_seconds | B to Y negative_unate | cell_fall | +5.89 | 1.5 | 0.0005 | 2.95 | 1.5 | 0.0005 |
| hours_as_seconds | B to Y negative_unate | rise_transition | -65.53 | 0.01 | 0.153819 | 0.94 | 0.01 | 0.153819 |
| hours_as_seconds | B to Y negative_unate | fall_transition | +0.56 | 0.466527 | 0.00089955 | 0.21 | 0.202392 | 0.0012991 |
| hours_as_seconds | C to Y negative_unate | cell_rise | -74.27 | 1.5 | 0.153819 | 1.43 | 1.5 | 0.0005 |
| hours_as_seconds | C to Y negative_unate | cell_fall | +5.96 | 1.5 | 0.0005 | 2.98 | 1.5 | 0.0005 |
| hours_as_seconds | C to Y negative_unate | rise_transition | -65.53 | 0.01 | 0.153819 | 0.94 | 0.650743 | 0.10651 |
| hours_as_seconds | C to Y negative_unate | fall_transition | -1.71 | 1.5 | 0.00607256 | 0.22 | 1.5 | 0.0005 |
| stress_complement_a1 | A1 to Y negative_unate | cell_rise | +40.50 | 1.5 | 0.0549416 | 1.07 | 1.5 | 0.0005 |
| stress_complement_a1 | A1 to Y negative_unate | cell_fall | -1.93 | 1.5 | 0.0005 | 0.20 | 1.5 | 0.0005 |
| stress_complement_a1 | A1 to Y negative_unate | rise_transition | +13.58 | 0.01 | 0.0549416 | 0.16 | 0.0230506 | 0.0005 |
| stress_complement_a1 | A1 to Y negative_unate | fall_transition | +0.78 | 1.5 | 0.0005 | 0.07 | 1.5 | 0.0005 |
| stress_complement_a1 | A2 to Y negative_unate | cell_rise | -0.07 | 1.5 | 0.0005 | 0.00 | 0.01 | 0.0005 |
| stress_complement_a1 | A2 to Y negative_unate | cell_fall | -0.00 | 1.5 | 0.00109427 | 0.00 | 1.07537 | 0.000797135 |
| stress_complement_a1 | A2 to Y negative_unate | rise_transition | +0.03 | 1.5 | 0.0005 | 0.00 | 1.5 | 0.0005 |
| stress_complement_a1 | A2 to Y negative_unate | fall_transition | -0.00 | 0.01 | 0.0182875 | 0.00 | 0.0380918 | 0.0005 |
| stress_complement_a1 | B1 to Y negative_unate | cell_rise | +0.00 | 0.01 | 0.00835598 | 0.00 | 0.0380918 | 0.0005 |
| stress_complement_a1 | B1 to Y negative_unate | cell_fall | +0.00 | 0.0165253 | 0.0549416 | 0.00 | 0.0230506 | 0.0251042 |
| stress_complement_a1 | B1 to Y negative_unate | rise_transition | -0.01 | 0.0878035 | 0.0400229 | 0.00 | 0.0878035 | 0.0400229 |
| stress_complement_a1 | B1 to Y negative_unate | fall_transition | -0.00 | 0.122474 | 0.0251042 | 0.00 | 0.650743 | 0.00524126 |
| stress_complement_a1 | B2 to Y negative_unate | cell_rise | +0.01 | 1.5 | 0.0114707 | 0.00 | 1.5 | 0.0114707 |
| stress_complement_a1 | B2 to Y negative_unate | cell_fall | +0.00 | 0.0230506 | 0.0400229 | 0.00 | 0.0531329 | 0.0005 |
| stress_complement_a1 | B2 to Y negative_unate | rise_transition | -0.00 | 0.01 | 0.0182875 | 0.00 | 0.01 | 0.00109427 |
| stress_complement_a1 | B2 to Y negative_unate | fall_transition | +0.00 | 1.07537 | 0.00174457 | 0.00 | 1.07537 | 0.00174457 |
| stress_complement_a1 | C1 to Y negative_unate | cell_rise | +0.01 | 0.0230506 | 0.0400229 | 0.00 | 0.0230506 | 0.0400229 |
| stress_complement_a1 | C1 to Y negative_unate | cell_fall | +0.00 | 0.0531329 | 0.00835598 | 0.00 | 0.0531329 | 0.00835598 |
| stress_complement_a1 | C1 to Y negative_unate | rise_transition | -0.00 | 0.0165253 | 0.00109427 | 0.00 | 0.0165253 | 0.00109427 |
| stress_complement_a1 | C1 to Y negative_unate | fall_transition | +0.00 | 0.122474 | 0.0549416 | 0.00 | 1.07537 | 0.00109427 |
| stress_complement_a1_extreme | A1 to Y negative_unate | cell_rise | +60.11 | 1.5 | 0.0549416 | 1.61 | 1.5 | 0.0005 |
| stress_complement_a1_extreme | A1 to Y negative_unate | cell_fall | -2.86 | 1.5 | 0.0005 | 0.30 | 1.5 | 0.0005 |
| stress_complement_a1_extreme | A1 to Y negative_unate | rise_transition | +20.20 | 0.0165253 | 0.0549416 | 0.23 | 0.122474 | 0.0005 |
| stress_complement_a1_extreme | A1 to Y negative_unate | fall_transition | +1.16 | 1.5 | 0.0005 | 0.11 | 1.5 | 0.0005 |
| stress_complement_a1_extreme | A2 to Y negative_unate | cell_rise | -0.11 | 1.5 | 0.0005 | 0.00 | 0.01 | 0.0005 |
| stress_complement_a1_extreme | A2 to Y negative_unate | cell_fall | -0.00 | 1.5 | 0.00381806 | 0.00 | 1.5 | 0.00381806 |
| stress_complement_a1_extreme | A2 to Y negative_unate | rise_transition | +0.04 | 1.5 | 0.0005 | 0.00 | 1.5 | 0.0005 |
| stress_complement_a1_extreme | A2 to Y negative_unate | fall_transition | -0.00 | 0.01 | 0.0182875 | 0.00 | 0.01 | 0.0005 |
| stress_complement_a1_extreme | B1 to Y negative_unate | cell_rise | +0.01 | 1.5 | 0.0549416 | 0.00 | 0.01 | 0.0005 |
| stress_complement_a1_extreme | B1 to Y negative_unate | cell_fall | +0.00 | 0.0230506 | 0.0251042 | 0.00 | 1.5 | 0.000797135 |
| stress_complement_a1_extreme | B1 to Y negative_unate | rise_transition | -0.01 | 1.5 | 0.0251042 | 0.00 | 1.5 | 0.0251042 |
| stress_complement_a1_extreme | B1 to Y negative_unate | fall_transition | -0.00 | 0.0230506 | 0.00174457 | 0.00 | 0.0230506 | 0.00174457 |
| stress_complement_a1_extreme | B2 to Y negative_unate | cell_rise | +0.01 | 0.01 | 0.0400229 | 0.00 | 0.650743 | 0.0251042 |
| stress_complement_a1_extreme | B2 to Y negative_unate | cell_fall | +0.00 | 0.0165253 | 0.0114707 | 0.00 | 0.0165253 | 0.0114707 |
| stress_complement_a1_extreme | B2 to Y negative_unate | rise_transition | -0.00 | 0.0165253 | 0.00835598 | 0.00 | 0.0878035 | 0.0005 |
| stress_complement_a1_extreme | B2 to Y negative_unate | fall_transition | +0.00 | 1.5 | 0.0182875 | 0.00 | 0.0531329 | 0.0005 |
| stress_complement_a1_extreme | C1 to Y negative_unate | cell_rise | +0.01 | 1.5 | 0.0400229 | 0.00 | 0.650743 | 0.0400229 |
| stress_complement_a1_extreme | C1 to Y negative_unate | cell_fall | +0.00 | 0.282311 | 0.0251042 | 0.00 | 0.282311 | 0.0251042 |
| stress_complement_a1_extreme | C1 to Y negative_unate | rise_transition | -0.00 | 0.01 | 0.0182875 | 0.00 | 0.01 | 0.00109427 |
| stress_complement_a1_extreme | C1 to Y negative_unate | fall_transition | +0.00 | 1.07537 | 0.000797135 | 0.00 | 1.07537 | 0.000797135 |

The clean nor3_4 value of A to Y negative_unate cell_rise at 0.01 ns and 0.0005 pF, 126.907 ps, equals the written eol_idle table (126.907 ps) within 1 fs.
The clean a221oi_1 value of A1 to Y negative_unate cell_rise at 0.01 ns and 0.0005 pF, 220.254 ps, equals the written eol_skewed table (220.254 ps) within 1 fs.

## 2 Run

The figures come from `make fault-impact (jeage fault-impact)`. This run took 1076 s of wall time with 3 ngspice processes at once, and 2770 s of CPU time in its child processes. Decks whose results an earlier run had cached were not simulated again and add no CPU time.
