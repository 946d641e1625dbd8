# NBTI shifts per PMOS

## 1 Result

The NBTI coefficients are the published 45 nm values of the paper's Table I, applied to sky130 as an assumption, not a sky130 calibration. The stress fraction of a PMOS is the share of time its gate sits low, as the specification defines it, and the corners use it. Each input vector's gate and source levels come from one ngspice operating point of the extracted netlist at tt, and the vectors are weighted by the product of the workload's pin probabilities, with the inputs taken as independent. The shift is that of the long-term form of doc/nbti_model.rst at the corner's age, read at the end of a stress phase.

The threshold magnitude and oxide thickness that enter Kv are read in ngspice once per PMOS geometry at the corner's supply and temperature. The table below gives them as the eol_uniform shift tables hold them.

| model | W/L um | threshold V | oxide nm | Kv V2/s0.5 |
|---|---|---|---|---|
| sky130_fd_pr__pfet_01v8_hvt | 0.42/0.15 | 0.870 | 4.230 | 1.2646e-07 |
| sky130_fd_pr__pfet_01v8_hvt | 0.64/0.15 | 0.868 | 4.230 | 1.2683e-07 |
| sky130_fd_pr__pfet_01v8_hvt | 0.75/0.15 | 0.878 | 4.230 | 1.2474e-07 |
| sky130_fd_pr__pfet_01v8_hvt | 0.94/0.15 | 0.893 | 4.230 | 1.2150e-07 |
| sky130_fd_pr__pfet_01v8_hvt | 1/0.15 | 0.897 | 4.230 | 1.2063e-07 |

### 1.1 nor3_4

The table below gives, for each group of PMOS devices of sky130_fd_sc_hd__nor3_4 that share a gate, a geometry and their fractions, the share of time the gate sits low (DF), the share with the source also within 0.1 V of VDD (DF source), the share in which that source is not driven by any rail (floating), and the end-of-life shift of each fraction.

| devices | gate | W/L um | workload | DF | DF source | floating | shift mV | shift by source mV |
|---|---|---|---|---|---|---|---|---|
| X0 X4 X14 X23 | A | 1/0.15 | uniform | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X1 X5 X6 X8 | C | 1/0.15 | uniform | 0.500 | 0.125 | 0.000 | 27.64 | 17.29 |
| X2 X19 | B | 1/0.15 | uniform | 0.500 | 0.250 | 0.125 | 27.64 | 20.96 to 24.28 |
| X13 X21 | B | 1/0.15 | uniform | 0.500 | 0.250 | 0.125 | 27.64 | 20.96 to 24.28 |
| X0 X4 X14 X23 | A | 1/0.15 | skewed | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X1 X5 X6 X8 | C | 1/0.15 | skewed | 0.500 | 0.125 | 0.000 | 27.64 | 17.29 |
| X2 X19 | B | 1/0.15 | skewed | 0.500 | 0.250 | 0.125 | 27.64 | 20.96 to 24.28 |
| X13 X21 | B | 1/0.15 | skewed | 0.500 | 0.250 | 0.125 | 27.64 | 20.96 to 24.28 |
| X0 X4 X14 X23 | A | 1/0.15 | idle | 0.900 | 0.900 | 0.000 | 41.65 | 41.65 |
| X1 X5 X6 X8 | C | 1/0.15 | idle | 0.900 | 0.729 | 0.000 | 41.65 | 34.60 |
| X2 X19 | B | 1/0.15 | idle | 0.900 | 0.810 | 0.009 | 41.65 | 37.59 to 37.95 |
| X13 X21 | B | 1/0.15 | idle | 0.900 | 0.810 | 0.009 | 41.65 | 37.59 to 37.95 |

No rail drives a_27_297, a_449_297 in some input states; the source-gated shift is then given as a range, the lower end counting those states as unstressed and the upper end as stressed.

The shift over age under the uniform workload is given below, per group.

| devices | gate | age_1s mV | age_1e4s mV | age_1e8s mV | eol_uniform mV |
|---|---|---|---|---|---|
| X0 X4 X14 X23 | A | 5.17 | 6.70 | 21.99 | 27.64 |
| X1 X5 X6 X8 | C | 5.17 | 6.70 | 21.99 | 27.64 |
| X2 X19 | B | 5.17 | 6.70 | 21.99 | 27.64 |
| X13 X21 | B | 5.17 | 6.70 | 21.99 | 27.64 |

### 1.2 a221oi_1

The table below gives, for each group of PMOS devices of sky130_fd_sc_hd__a221oi_1 that share a gate, a geometry and their fractions, the share of time the gate sits low (DF), the share with the source also within 0.1 V of VDD (DF source), the share in which that source is not driven by any rail (floating), and the end-of-life shift of each fraction.

| devices | gate | W/L um | workload | DF | DF source | floating | shift mV | shift by source mV |
|---|---|---|---|---|---|---|---|---|
| X1 | B1 | 1/0.15 | uniform | 0.500 | 0.375 | 0.062 | 27.64 | 24.28 to 25.94 |
| X2 | B2 | 1/0.15 | uniform | 0.500 | 0.375 | 0.062 | 27.64 | 24.28 to 25.94 |
| X5 | A1 | 1/0.15 | uniform | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X7 | A2 | 1/0.15 | uniform | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X8 | C1 | 1/0.15 | uniform | 0.500 | 0.281 | 0.000 | 27.64 | 21.80 |
| X1 | B1 | 1/0.15 | skewed | 0.200 | 0.182 | 0.009 | 19.57 | 19.06 to 19.32 |
| X2 | B2 | 1/0.15 | skewed | 0.800 | 0.728 | 0.036 | 37.19 | 34.56 to 35.84 |
| X5 | A1 | 1/0.15 | skewed | 0.100 | 0.100 | 0.000 | 16.42 | 16.42 |
| X7 | A2 | 1/0.15 | skewed | 0.900 | 0.900 | 0.000 | 41.65 | 41.65 |
| X8 | C1 | 1/0.15 | skewed | 0.500 | 0.382 | 0.000 | 27.64 | 24.47 |
| X1 | B1 | 1/0.15 | idle | 0.900 | 0.891 | 0.001 | 41.65 | 41.18 to 41.23 |
| X2 | B2 | 1/0.15 | idle | 0.900 | 0.891 | 0.001 | 41.65 | 41.18 to 41.23 |
| X5 | A1 | 1/0.15 | idle | 0.900 | 0.900 | 0.000 | 41.65 | 41.65 |
| X7 | A2 | 1/0.15 | idle | 0.900 | 0.900 | 0.000 | 41.65 | 41.65 |
| X8 | C1 | 1/0.15 | idle | 0.900 | 0.882 | 0.000 | 41.65 | 40.74 |

No rail drives a_109_297, a_193_297 in some input states; the source-gated shift is then given as a range, the lower end counting those states as unstressed and the upper end as stressed.

The shift over age under the uniform workload is given below, per group.

| devices | gate | age_1s mV | age_1e4s mV | age_1e8s mV | eol_uniform mV |
|---|---|---|---|---|---|
| X1 | B1 | 5.17 | 6.70 | 21.99 | 27.64 |
| X2 | B2 | 5.17 | 6.70 | 21.99 | 27.64 |
| X5 | A1 | 5.17 | 6.70 | 21.99 | 27.64 |
| X7 | A2 | 5.17 | 6.70 | 21.99 | 27.64 |
| X8 | C1 | 5.17 | 6.70 | 21.99 | 27.64 |

### 1.3 mux2i_2

The table below gives, for each group of PMOS devices of sky130_fd_sc_hd__mux2i_2 that share a gate, a geometry and their fractions, the share of time the gate sits low (DF), the share with the source also within 0.1 V of VDD (DF source), the share in which that source is not driven by any rail (floating), and the end-of-life shift of each fraction.

| devices | gate | W/L um | workload | DF | DF source | floating | shift mV | shift by source mV |
|---|---|---|---|---|---|---|---|---|
| X1 X10 | A0 | 1/0.15 | uniform | 0.500 | 0.375 | 0.000 | 27.64 | 24.28 |
| X2 X3 | a_27_47 | 1/0.15 | uniform | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X4 X6 X16 | S | 1/0.15 | uniform | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X7 X11 | A1 | 1/0.15 | uniform | 0.500 | 0.375 | 0.000 | 27.64 | 24.28 |
| X1 X10 | A0 | 1/0.15 | skewed | 0.500 | 0.375 | 0.000 | 27.64 | 24.28 |
| X2 X3 | a_27_47 | 1/0.15 | skewed | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X4 X6 X16 | S | 1/0.15 | skewed | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X7 X11 | A1 | 1/0.15 | skewed | 0.500 | 0.375 | 0.000 | 27.64 | 24.28 |
| X1 X10 | A0 | 1/0.15 | idle | 0.900 | 0.891 | 0.000 | 41.65 | 41.18 |
| X2 X3 | a_27_47 | 1/0.15 | idle | 0.100 | 0.100 | 0.000 | 16.42 | 16.42 |
| X4 X6 X16 | S | 1/0.15 | idle | 0.900 | 0.900 | 0.000 | 41.65 | 41.65 |
| X7 X11 | A1 | 1/0.15 | idle | 0.900 | 0.819 | 0.000 | 41.65 | 37.95 |

The shift over age under the uniform workload is given below, per group.

| devices | gate | age_1s mV | age_1e4s mV | age_1e8s mV | eol_uniform mV |
|---|---|---|---|---|---|
| X1 X10 | A0 | 5.17 | 6.70 | 21.99 | 27.64 |
| X2 X3 | a_27_47 | 5.17 | 6.70 | 21.99 | 27.64 |
| X4 X6 X16 | S | 5.17 | 6.70 | 21.99 | 27.64 |
| X7 X11 | A1 | 5.17 | 6.70 | 21.99 | 27.64 |

### 1.4 fa_1

The table below gives, for each group of PMOS devices of sky130_fd_sc_hd__fa_1 that share a gate, a geometry and their fractions, the share of time the gate sits low (DF), the share with the source also within 0.1 V of VDD (DF source), the share in which that source is not driven by any rail (floating), and the end-of-life shift of each fraction.

| devices | gate | W/L um | workload | DF | DF source | floating | shift mV | shift by source mV |
|---|---|---|---|---|---|---|---|---|
| X2 X7 X14 X20 | A | 0.42/0.15 | uniform | 0.500 | 0.500 | 0.000 | 28.18 | 28.18 |
| X4 | CIN | 0.42/0.15 | uniform | 0.500 | 0.500 | 0.000 | 28.18 | 28.18 |
| X5 X15 | B | 0.42/0.15 | uniform | 0.500 | 0.500 | 0.000 | 28.18 | 28.18 |
| X9 | CIN | 0.42/0.15 | uniform | 0.500 | 0.375 | 0.000 | 28.18 | 24.74 |
| X13 | B | 0.42/0.15 | uniform | 0.500 | 0.375 | 0.000 | 28.18 | 24.74 |
| X19 | B | 0.42/0.15 | uniform | 0.500 | 0.250 | 0.125 | 28.18 | 21.34 to 24.74 |
| X23 | a_995_47 | 1/0.15 | uniform | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X24 | a_76_199 | 0.42/0.15 | uniform | 0.500 | 0.375 | 0.000 | 28.18 | 24.74 |
| X25 | a_76_199 | 1/0.15 | uniform | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X26 | CIN | 0.42/0.15 | uniform | 0.500 | 0.250 | 0.000 | 28.18 | 21.34 |
| X2 X7 X14 X20 | A | 0.42/0.15 | skewed | 0.500 | 0.500 | 0.000 | 28.18 | 28.18 |
| X4 | CIN | 0.42/0.15 | skewed | 0.500 | 0.500 | 0.000 | 28.18 | 28.18 |
| X5 X15 | B | 0.42/0.15 | skewed | 0.500 | 0.500 | 0.000 | 28.18 | 28.18 |
| X9 | CIN | 0.42/0.15 | skewed | 0.500 | 0.375 | 0.000 | 28.18 | 24.74 |
| X13 | B | 0.42/0.15 | skewed | 0.500 | 0.375 | 0.000 | 28.18 | 24.74 |
| X19 | B | 0.42/0.15 | skewed | 0.500 | 0.250 | 0.125 | 28.18 | 21.34 to 24.74 |
| X23 | a_995_47 | 1/0.15 | skewed | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X24 | a_76_199 | 0.42/0.15 | skewed | 0.500 | 0.375 | 0.000 | 28.18 | 24.74 |
| X25 | a_76_199 | 1/0.15 | skewed | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X26 | CIN | 0.42/0.15 | skewed | 0.500 | 0.250 | 0.000 | 28.18 | 21.34 |
| X2 X7 X14 X20 | A | 0.42/0.15 | idle | 0.900 | 0.900 | 0.000 | 42.52 | 42.52 |
| X4 | CIN | 0.42/0.15 | idle | 0.900 | 0.900 | 0.000 | 42.52 | 42.52 |
| X5 X15 | B | 0.42/0.15 | idle | 0.900 | 0.900 | 0.000 | 42.52 | 42.52 |
| X9 | CIN | 0.42/0.15 | idle | 0.900 | 0.891 | 0.000 | 42.52 | 42.05 |
| X13 | B | 0.42/0.15 | idle | 0.900 | 0.891 | 0.000 | 42.52 | 42.05 |
| X19 | B | 0.42/0.15 | idle | 0.900 | 0.810 | 0.009 | 42.52 | 38.36 to 38.74 |
| X23 | a_995_47 | 1/0.15 | idle | 0.244 | 0.244 | 0.000 | 20.80 | 20.80 |
| X24 | a_76_199 | 0.42/0.15 | idle | 0.028 | 0.027 | 0.000 | 13.08 | 13.00 |
| X25 | a_76_199 | 1/0.15 | idle | 0.028 | 0.028 | 0.000 | 12.89 | 12.89 |
| X26 | CIN | 0.42/0.15 | idle | 0.900 | 0.738 | 0.000 | 42.52 | 35.62 |

No rail drives a_1163_413 in some input states; the source-gated shift is then given as a range, the lower end counting those states as unstressed and the upper end as stressed.

The shift over age under the uniform workload is given below, per group.

| devices | gate | age_1s mV | age_1e4s mV | age_1e8s mV | eol_uniform mV |
|---|---|---|---|---|---|
| X2 X7 X14 X20 | A | 5.17 | 6.74 | 22.39 | 28.18 |
| X4 | CIN | 5.17 | 6.74 | 22.39 | 28.18 |
| X5 X15 | B | 5.17 | 6.74 | 22.39 | 28.18 |
| X9 | CIN | 5.17 | 6.74 | 22.39 | 28.18 |
| X13 | B | 5.17 | 6.74 | 22.39 | 28.18 |
| X19 | B | 5.17 | 6.74 | 22.39 | 28.18 |
| X23 | a_995_47 | 5.17 | 6.70 | 21.99 | 27.64 |
| X24 | a_76_199 | 5.17 | 6.74 | 22.39 | 28.18 |
| X25 | a_76_199 | 5.17 | 6.70 | 21.99 | 27.64 |
| X26 | CIN | 5.17 | 6.74 | 22.39 | 28.18 |

### 1.5 inv_1

The table below gives, for each group of PMOS devices of sky130_fd_sc_hd__inv_1 that share a gate, a geometry and their fractions, the share of time the gate sits low (DF), the share with the source also within 0.1 V of VDD (DF source), the share in which that source is not driven by any rail (floating), and the end-of-life shift of each fraction.

| devices | gate | W/L um | workload | DF | DF source | floating | shift mV | shift by source mV |
|---|---|---|---|---|---|---|---|---|
| X1 | A | 1/0.15 | uniform | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X1 | A | 1/0.15 | skewed | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X1 | A | 1/0.15 | idle | 0.900 | 0.900 | 0.000 | 41.65 | 41.65 |

The shift over age under the uniform workload is given below, per group.

| devices | gate | age_1s mV | age_1e4s mV | age_1e8s mV | eol_uniform mV |
|---|---|---|---|---|---|
| X1 | A | 5.17 | 6.70 | 21.99 | 27.64 |

### 1.6 nand2_1

The table below gives, for each group of PMOS devices of sky130_fd_sc_hd__nand2_1 that share a gate, a geometry and their fractions, the share of time the gate sits low (DF), the share with the source also within 0.1 V of VDD (DF source), the share in which that source is not driven by any rail (floating), and the end-of-life shift of each fraction.

| devices | gate | W/L um | workload | DF | DF source | floating | shift mV | shift by source mV |
|---|---|---|---|---|---|---|---|---|
| X0 | A | 1/0.15 | uniform | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X3 | B | 1/0.15 | uniform | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X0 | A | 1/0.15 | skewed | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X3 | B | 1/0.15 | skewed | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X0 | A | 1/0.15 | idle | 0.900 | 0.900 | 0.000 | 41.65 | 41.65 |
| X3 | B | 1/0.15 | idle | 0.900 | 0.900 | 0.000 | 41.65 | 41.65 |

The shift over age under the uniform workload is given below, per group.

| devices | gate | age_1s mV | age_1e4s mV | age_1e8s mV | eol_uniform mV |
|---|---|---|---|---|---|
| X0 | A | 5.17 | 6.70 | 21.99 | 27.64 |
| X3 | B | 5.17 | 6.70 | 21.99 | 27.64 |

### 1.7 ebufn_4

The table below gives, for each group of PMOS devices of sky130_fd_sc_hd__ebufn_4 that share a gate, a geometry and their fractions, the share of time the gate sits low (DF), the share with the source also within 0.1 V of VDD (DF source), the share in which that source is not driven by any rail (floating), and the end-of-life shift of each fraction.

| devices | gate | W/L um | workload | DF | DF source | floating | shift mV | shift by source mV |
|---|---|---|---|---|---|---|---|---|
| X0 | TE_B | 1/0.15 | uniform | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X1 X14 X15 X17 | a_27_47 | 1/0.15 | uniform | 0.500 | 0.250 | 0.250 | 27.64 | 20.96 to 27.64 |
| X3 X5 X6 X9 | TE_B | 0.94/0.15 | uniform | 0.500 | 0.500 | 0.000 | 27.72 | 27.72 |
| X18 | A | 1/0.15 | uniform | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X0 | TE_B | 1/0.15 | skewed | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X1 X14 X15 X17 | a_27_47 | 1/0.15 | skewed | 0.500 | 0.250 | 0.250 | 27.64 | 20.96 to 27.64 |
| X3 X5 X6 X9 | TE_B | 0.94/0.15 | skewed | 0.500 | 0.500 | 0.000 | 27.72 | 27.72 |
| X18 | A | 1/0.15 | skewed | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X0 | TE_B | 1/0.15 | idle | 0.900 | 0.900 | 0.000 | 41.65 | 41.65 |
| X1 X14 X15 X17 | a_27_47 | 1/0.15 | idle | 0.100 | 0.090 | 0.010 | 16.42 | 16.04 to 16.42 |
| X3 X5 X6 X9 | TE_B | 0.94/0.15 | idle | 0.900 | 0.900 | 0.000 | 41.78 | 41.78 |
| X18 | A | 1/0.15 | idle | 0.900 | 0.900 | 0.000 | 41.65 | 41.65 |

No rail drives a_320_309 in some input states; the source-gated shift is then given as a range, the lower end counting those states as unstressed and the upper end as stressed.

The shift over age under the uniform workload is given below, per group.

| devices | gate | age_1s mV | age_1e4s mV | age_1e8s mV | eol_uniform mV |
|---|---|---|---|---|---|
| X0 | TE_B | 5.17 | 6.70 | 21.99 | 27.64 |
| X1 X14 X15 X17 | a_27_47 | 5.17 | 6.70 | 21.99 | 27.64 |
| X3 X5 X6 X9 | TE_B | 5.17 | 6.70 | 22.05 | 27.72 |
| X18 | A | 5.17 | 6.70 | 21.99 | 27.64 |

### 1.8 inv_4

The table below gives, for each group of PMOS devices of sky130_fd_sc_hd__inv_4 that share a gate, a geometry and their fractions, the share of time the gate sits low (DF), the share with the source also within 0.1 V of VDD (DF source), the share in which that source is not driven by any rail (floating), and the end-of-life shift of each fraction.

| devices | gate | W/L um | workload | DF | DF source | floating | shift mV | shift by source mV |
|---|---|---|---|---|---|---|---|---|
| X0 X1 X3 X5 | A | 1/0.15 | uniform | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X0 X1 X3 X5 | A | 1/0.15 | skewed | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X0 X1 X3 X5 | A | 1/0.15 | idle | 0.900 | 0.900 | 0.000 | 41.65 | 41.65 |

The shift over age under the uniform workload is given below, per group.

| devices | gate | age_1s mV | age_1e4s mV | age_1e8s mV | eol_uniform mV |
|---|---|---|---|---|---|
| X0 X1 X3 X5 | A | 5.17 | 6.70 | 21.99 | 27.64 |

### 1.9 inv_6

The table below gives, for each group of PMOS devices of sky130_fd_sc_hd__inv_6 that share a gate, a geometry and their fractions, the share of time the gate sits low (DF), the share with the source also within 0.1 V of VDD (DF source), the share in which that source is not driven by any rail (floating), and the end-of-life shift of each fraction.

| devices | gate | W/L um | workload | DF | DF source | floating | shift mV | shift by source mV |
|---|---|---|---|---|---|---|---|---|
| X0 X1 X3 X4 X5 X8 | A | 1/0.15 | uniform | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X0 X1 X3 X4 X5 X8 | A | 1/0.15 | skewed | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X0 X1 X3 X4 X5 X8 | A | 1/0.15 | idle | 0.900 | 0.900 | 0.000 | 41.65 | 41.65 |

The shift over age under the uniform workload is given below, per group.

| devices | gate | age_1s mV | age_1e4s mV | age_1e8s mV | eol_uniform mV |
|---|---|---|---|---|---|
| X0 X1 X3 X4 X5 X8 | A | 5.17 | 6.70 | 21.99 | 27.64 |

### 1.10 inv_8

The table below gives, for each group of PMOS devices of sky130_fd_sc_hd__inv_8 that share a gate, a geometry and their fractions, the share of time the gate sits low (DF), the share with the source also within 0.1 V of VDD (DF source), the share in which that source is not driven by any rail (floating), and the end-of-life shift of each fraction.

| devices | gate | W/L um | workload | DF | DF source | floating | shift mV | shift by source mV |
|---|---|---|---|---|---|---|---|---|
| X0 X1 X4 X5 X7 X9 X10 X14 | A | 1/0.15 | uniform | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X0 X1 X4 X5 X7 X9 X10 X14 | A | 1/0.15 | skewed | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X0 X1 X4 X5 X7 X9 X10 X14 | A | 1/0.15 | idle | 0.900 | 0.900 | 0.000 | 41.65 | 41.65 |

The shift over age under the uniform workload is given below, per group.

| devices | gate | age_1s mV | age_1e4s mV | age_1e8s mV | eol_uniform mV |
|---|---|---|---|---|---|
| X0 X1 X4 X5 X7 X9 X10 X14 | A | 5.17 | 6.70 | 21.99 | 27.64 |

### 1.11 nand2_2

The table below gives, for each group of PMOS devices of sky130_fd_sc_hd__nand2_2 that share a gate, a geometry and their fractions, the share of time the gate sits low (DF), the share with the source also within 0.1 V of VDD (DF source), the share in which that source is not driven by any rail (floating), and the end-of-life shift of each fraction.

| devices | gate | W/L um | workload | DF | DF source | floating | shift mV | shift by source mV |
|---|---|---|---|---|---|---|---|---|
| X0 X1 | A | 1/0.15 | uniform | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X2 X6 | B | 1/0.15 | uniform | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X0 X1 | A | 1/0.15 | skewed | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X2 X6 | B | 1/0.15 | skewed | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X0 X1 | A | 1/0.15 | idle | 0.900 | 0.900 | 0.000 | 41.65 | 41.65 |
| X2 X6 | B | 1/0.15 | idle | 0.900 | 0.900 | 0.000 | 41.65 | 41.65 |

The shift over age under the uniform workload is given below, per group.

| devices | gate | age_1s mV | age_1e4s mV | age_1e8s mV | eol_uniform mV |
|---|---|---|---|---|---|
| X0 X1 | A | 5.17 | 6.70 | 21.99 | 27.64 |
| X2 X6 | B | 5.17 | 6.70 | 21.99 | 27.64 |

### 1.12 nand2_4

The table below gives, for each group of PMOS devices of sky130_fd_sc_hd__nand2_4 that share a gate, a geometry and their fractions, the share of time the gate sits low (DF), the share with the source also within 0.1 V of VDD (DF source), the share in which that source is not driven by any rail (floating), and the end-of-life shift of each fraction.

| devices | gate | W/L um | workload | DF | DF source | floating | shift mV | shift by source mV |
|---|---|---|---|---|---|---|---|---|
| X2 X8 X11 X13 | A | 1/0.15 | uniform | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X3 X4 X5 X14 | B | 1/0.15 | uniform | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X2 X8 X11 X13 | A | 1/0.15 | skewed | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X3 X4 X5 X14 | B | 1/0.15 | skewed | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X2 X8 X11 X13 | A | 1/0.15 | idle | 0.900 | 0.900 | 0.000 | 41.65 | 41.65 |
| X3 X4 X5 X14 | B | 1/0.15 | idle | 0.900 | 0.900 | 0.000 | 41.65 | 41.65 |

The shift over age under the uniform workload is given below, per group.

| devices | gate | age_1s mV | age_1e4s mV | age_1e8s mV | eol_uniform mV |
|---|---|---|---|---|---|
| X2 X8 X11 X13 | A | 5.17 | 6.70 | 21.99 | 27.64 |
| X3 X4 X5 X14 | B | 5.17 | 6.70 | 21.99 | 27.64 |

### 1.13 buf_4

The table below gives, for each group of PMOS devices of sky130_fd_sc_hd__buf_4 that share a gate, a geometry and their fractions, the share of time the gate sits low (DF), the share with the source also within 0.1 V of VDD (DF source), the share in which that source is not driven by any rail (floating), and the end-of-life shift of each fraction.

| devices | gate | W/L um | workload | DF | DF source | floating | shift mV | shift by source mV |
|---|---|---|---|---|---|---|---|---|
| X0 X1 X2 X3 | a_27_47 | 1/0.15 | uniform | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X8 | A | 1/0.15 | uniform | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X0 X1 X2 X3 | a_27_47 | 1/0.15 | skewed | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X8 | A | 1/0.15 | skewed | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X0 X1 X2 X3 | a_27_47 | 1/0.15 | idle | 0.100 | 0.100 | 0.000 | 16.42 | 16.42 |
| X8 | A | 1/0.15 | idle | 0.900 | 0.900 | 0.000 | 41.65 | 41.65 |

The shift over age under the uniform workload is given below, per group.

| devices | gate | age_1s mV | age_1e4s mV | age_1e8s mV | eol_uniform mV |
|---|---|---|---|---|---|
| X0 X1 X2 X3 | a_27_47 | 5.17 | 6.70 | 21.99 | 27.64 |
| X8 | A | 5.17 | 6.70 | 21.99 | 27.64 |

### 1.14 sdfxtp_1

The table below gives, for each group of PMOS devices of sky130_fd_sc_hd__sdfxtp_1 that share a gate, a geometry and their fractions, the share of time the gate sits low (DF), the share with the source also within 0.1 V of VDD (DF source), the share in which that source is not driven by any rail (floating), and the end-of-life shift of each fraction.

| devices | gate | W/L um | workload | DF | DF source | floating | shift mV | shift by source mV |
|---|---|---|---|---|---|---|---|---|
| X0 | a_299_47 | 0.64/0.15 | uniform | 0.500 | 0.250 | 0.000 | 28.21 | 21.36 |
| X1 X22 | a_193_47 | 0.42/0.15 | uniform | 0.500 | 0.250 | 0.000 | 28.18 | 21.34 |
| X2 | D | 0.64/0.15 | uniform | 0.500 | 0.375 | 0.000 | 28.21 | 24.77 |
| X5 | a_1349_413 | 1/0.15 | uniform | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X6 X9 | SCE | 0.64/0.15 | uniform | 0.500 | 0.500 | 0.000 | 28.21 | 28.21 |
| X7 | a_1520_315 | 1/0.15 | uniform | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X8 | CLK | 0.64/0.15 | uniform | 0.500 | 0.500 | 0.000 | 28.21 | 28.21 |
| X10 X25 | a_27_47 | 0.42/0.15 | uniform | 0.500 | 0.250 | 0.000 | 28.18 | 21.34 |
| X12 | a_1520_315 | 0.42/0.15 | uniform | 0.500 | 0.500 | 0.000 | 28.18 | 28.18 |
| X15 | a_1092_183 | 0.42/0.15 | uniform | 0.500 | 0.500 | 0.000 | 28.18 | 28.18 |
| X21 | SCD | 0.64/0.15 | uniform | 0.500 | 0.500 | 0.000 | 28.21 | 28.21 |
| X24 | a_933_413 | 0.75/0.15 | uniform | 0.500 | 0.500 | 0.000 | 28.02 | 28.02 |
| X28 | a_27_47 | 0.64/0.15 | uniform | 0.500 | 0.500 | 0.000 | 28.21 | 28.21 |
| X0 | a_299_47 | 0.64/0.15 | skewed | 0.500 | 0.250 | 0.000 | 28.21 | 21.36 |
| X1 X22 | a_193_47 | 0.42/0.15 | skewed | 0.500 | 0.250 | 0.000 | 28.18 | 21.34 |
| X2 | D | 0.64/0.15 | skewed | 0.500 | 0.375 | 0.000 | 28.21 | 24.77 |
| X5 | a_1349_413 | 1/0.15 | skewed | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X6 X9 | SCE | 0.64/0.15 | skewed | 0.500 | 0.500 | 0.000 | 28.21 | 28.21 |
| X7 | a_1520_315 | 1/0.15 | skewed | 0.500 | 0.500 | 0.000 | 27.64 | 27.64 |
| X8 | CLK | 0.64/0.15 | skewed | 0.500 | 0.500 | 0.000 | 28.21 | 28.21 |
| X10 X25 | a_27_47 | 0.42/0.15 | skewed | 0.500 | 0.250 | 0.000 | 28.18 | 21.34 |
| X12 | a_1520_315 | 0.42/0.15 | skewed | 0.500 | 0.500 | 0.000 | 28.18 | 28.18 |
| X15 | a_1092_183 | 0.42/0.15 | skewed | 0.500 | 0.500 | 0.000 | 28.18 | 28.18 |
| X21 | SCD | 0.64/0.15 | skewed | 0.500 | 0.500 | 0.000 | 28.21 | 28.21 |
| X24 | a_933_413 | 0.75/0.15 | skewed | 0.500 | 0.500 | 0.000 | 28.02 | 28.02 |
| X28 | a_27_47 | 0.64/0.15 | skewed | 0.500 | 0.500 | 0.000 | 28.21 | 28.21 |
| X0 | a_299_47 | 0.64/0.15 | idle | 0.000 | 0.000 | 0.000 | 0.00 | 0.00 |
| X1 | a_193_47 | 0.42/0.15 | idle | 0.500 | 0.450 | 0.000 | 28.18 | 26.78 |
| X2 | D | 0.64/0.15 | idle | 0.900 | 0.900 | 0.000 | 42.58 | 42.58 |
| X5 | a_1349_413 | 1/0.15 | idle | 0.900 | 0.900 | 0.000 | 41.65 | 41.65 |
| X6 X9 | SCE | 0.64/0.15 | idle | 1.000 | 1.000 | 0.000 | 52.46 | 52.46 |
| X7 | a_1520_315 | 1/0.15 | idle | 0.100 | 0.100 | 0.000 | 16.42 | 16.42 |
| X8 | CLK | 0.64/0.15 | idle | 0.500 | 0.500 | 0.000 | 28.21 | 28.21 |
| X10 | a_27_47 | 0.42/0.15 | idle | 0.500 | 0.450 | 0.000 | 28.18 | 26.78 |
| X12 | a_1520_315 | 0.42/0.15 | idle | 0.100 | 0.100 | 0.000 | 16.69 | 16.69 |
| X15 | a_1092_183 | 0.42/0.15 | idle | 0.900 | 0.900 | 0.000 | 42.52 | 42.52 |
| X21 | SCD | 0.64/0.15 | idle | 0.900 | 0.900 | 0.000 | 42.58 | 42.58 |
| X22 | a_193_47 | 0.42/0.15 | idle | 0.500 | 0.050 | 0.000 | 28.18 | 14.49 |
| X24 | a_933_413 | 0.75/0.15 | idle | 0.100 | 0.100 | 0.000 | 16.61 | 16.61 |
| X25 | a_27_47 | 0.42/0.15 | idle | 0.500 | 0.050 | 0.000 | 28.18 | 14.49 |
| X28 | a_27_47 | 0.64/0.15 | idle | 0.500 | 0.500 | 0.000 | 28.21 | 28.21 |

The shift over age under the uniform workload is given below, per group.

| devices | gate | age_1s mV | age_1e4s mV | age_1e8s mV | eol_uniform mV |
|---|---|---|---|---|---|
| X0 | a_299_47 | 5.17 | 6.74 | 22.42 | 28.21 |
| X1 X22 | a_193_47 | 5.17 | 6.74 | 22.39 | 28.18 |
| X2 | D | 5.17 | 6.74 | 22.42 | 28.21 |
| X5 | a_1349_413 | 5.17 | 6.70 | 21.99 | 27.64 |
| X6 X9 | SCE | 5.17 | 6.74 | 22.42 | 28.21 |
| X7 | a_1520_315 | 5.17 | 6.70 | 21.99 | 27.64 |
| X8 | CLK | 5.17 | 6.74 | 22.42 | 28.21 |
| X10 X25 | a_27_47 | 5.17 | 6.74 | 22.39 | 28.18 |
| X12 | a_1520_315 | 5.17 | 6.74 | 22.39 | 28.18 |
| X15 | a_1092_183 | 5.17 | 6.74 | 22.39 | 28.18 |
| X21 | SCD | 5.17 | 6.74 | 22.42 | 28.21 |
| X24 | a_933_413 | 5.17 | 6.73 | 22.28 | 28.02 |
| X28 | a_27_47 | 5.17 | 6.74 | 22.42 | 28.21 |

## 2 Run

The figures come from `jeage shifts --config signoff/jeage.toml`, which reads build/stress/WORKLOAD/CELL.csv and build/shift/CORNER/CELL.csv as `make aged-netlists` writes them.
