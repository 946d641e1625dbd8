# Index points added to the kit's grids

## 1 Rule

Each kept side state is simulated on the kit's grid with the midpoint of every slew and load interval added. Where the bilinear interpolation of the written table misses a midpoint by more than half the bound of 5 % or 2 ps, whichever is larger, that midpoint's slew or load becomes an index point. Midpoints along one axis are judged first, then the centres of cells against the table with those points. The four delay and transition tables of an arc share one index.

## 2 Result

The table gives, for each arc, the slews (ps) and loads (fF) added to the kit's index, and the worst miss over every midpoint off the written grid, as a share of the bound, before and after.

| cell | arc | sense | added slews ps | added loads fF | worst miss before | worst miss after |
|---|---|---|---|---|---|---|
| nor3_4 | A to Y | negative_unate | 87.8, 202.4, 466.5, 1075.4 | 106.51 | 1.16 of the bound (cell_fall at 1075.4 ps and 0.50 fF, -4.92 ps) | 0.43 of the bound (cell_fall at 1500.0 ps and 40.99 fF, -5.47 ps) |
| nor3_4 | B to Y | negative_unate | 87.8, 202.4, 466.5, 1075.4 | 40.99, 106.51 | 1.51 of the bound (cell_fall at 1075.4 ps and 0.50 fF, -4.34 ps) | 0.40 of the bound (fall_transition at 38.1 ps and 8.77 fF, +0.80 ps) |
| nor3_4 | C to Y | negative_unate | 87.8, 202.4, 466.5, 1075.4 | 6.07, 15.78, 40.99, 106.51 | 2.06 of the bound (cell_fall at 1075.4 ps and 6.07 fF, -5.11 ps) | 0.36 of the bound (fall_transition at 38.1 ps and 15.78 fF, +0.71 ps) |
| a221oi_1 | A1 to Y | negative_unate | 87.8, 202.4, 466.5, 1075.4 | none | 0.78 of the bound (cell_fall at 1075.4 ps and 18.29 fF, -16.67 ps) | 0.32 of the bound (cell_fall at 1500.0 ps and 40.02 fF, -11.08 ps) |
| a221oi_1 | A2 to Y | negative_unate | 466.5, 1075.4 | none | 0.74 of the bound (cell_fall at 1075.4 ps and 0.50 fF, -6.92 ps) | 0.38 of the bound (cell_fall at 202.4 ps and 0.50 fF, -1.90 ps) |
| a221oi_1 | B1 to Y | negative_unate | 202.4, 466.5, 1075.4 | none | 0.83 of the bound (cell_fall at 1075.4 ps and 18.29 fF, -16.73 ps) | 0.47 of the bound (fall_transition at 87.8 ps and 0.50 fF, +1.24 ps) |
| a221oi_1 | B2 to Y | negative_unate | 466.5, 1075.4 | none | 0.81 of the bound (cell_fall at 1075.4 ps and 0.50 fF, -6.07 ps) | 0.41 of the bound (cell_fall at 202.4 ps and 0.50 fF, -1.93 ps) |
| a221oi_1 | C1 to Y | negative_unate | 87.8, 202.4, 466.5, 1075.4 | 0.80, 1.74, 3.82, 8.36 | 1.34 of the bound (cell_fall at 1075.4 ps and 0.50 fF, -4.16 ps) | 0.42 of the bound (cell_fall at 1500.0 ps and 40.02 fF, -10.95 ps) |
| mux2i_2 | A0 to Y | negative_unate | 87.8, 202.4, 466.5, 1075.4 | none | 0.95 of the bound (cell_fall at 1075.4 ps and 31.05 fF, -17.50 ps) | 0.48 of the bound (cell_fall at 1500.0 ps and 76.07 fF, -16.06 ps) |
| mux2i_2 | A1 to Y | negative_unate | 87.8, 202.4, 466.5, 1075.4 | none | 0.95 of the bound (cell_fall at 1075.4 ps and 31.05 fF, -17.20 ps) | 0.48 of the bound (cell_fall at 1500.0 ps and 76.07 fF, -15.72 ps) |
| mux2i_2 | S to Y | negative_unate | 466.5, 1075.4 | none | 0.92 of the bound (cell_fall at 1075.4 ps and 0.50 fF, -5.53 ps) | 0.46 of the bound (cell_fall at 202.4 ps and 0.50 fF, -1.92 ps) |
| mux2i_2 | S to Y | positive_unate | none | none | 0.47 of the bound (cell_rise at 1075.4 ps and 0.50 fF, -5.82 ps) | 0.47 of the bound (cell_rise at 1075.4 ps and 0.50 fF, -5.82 ps) |
| fa_1 | A to COUT | positive_unate | 1075.4 | none | 0.54 of the bound (cell_rise at 1075.4 ps and 0.90 fF, -8.87 ps) | 0.33 of the bound (cell_rise at 466.5 ps and 2.35 fF, -4.53 ps) |
| fa_1 | B to COUT | positive_unate | 1075.4 | none | 0.57 of the bound (cell_rise at 1075.4 ps and 2.35 fF, -10.38 ps) | 0.46 of the bound (rise_transition at 23.1 ps and 0.90 fF, +0.93 ps) |
| fa_1 | CIN to COUT | positive_unate | 38.1, 202.4, 1075.4 | 0.90, 2.35 | 1.00 of the bound (rise_transition at 1500.0 ps and 2.35 fF, +3.93 ps) | 0.44 of the bound (cell_rise at 466.5 ps and 0.50 fF, -5.55 ps) |
| fa_1 | A to SUM | negative_unate | none | none | 0.33 of the bound (cell_fall at 1075.4 ps and 15.89 fF, -10.81 ps) | 0.33 of the bound (cell_fall at 1075.4 ps and 15.89 fF, -10.81 ps) |
| fa_1 | A to SUM | positive_unate | 1075.4 | none | 0.53 of the bound (cell_rise at 1075.4 ps and 0.90 fF, -7.77 ps) | 0.28 of the bound (cell_rise at 466.5 ps and 2.35 fF, -3.49 ps) |
| fa_1 | B to SUM | negative_unate | 1075.4 | 15.89 | 0.73 of the bound (fall_transition at 1075.4 ps and 22.97 fF, +5.33 ps) | 0.29 of the bound (fall_transition at 466.5 ps and 2.35 fF, -0.86 ps) |
| fa_1 | B to SUM | positive_unate | 1075.4 | none | 0.56 of the bound (cell_rise at 1075.4 ps and 0.90 fF, -8.96 ps) | 0.37 of the bound (cell_rise at 466.5 ps and 2.35 fF, -4.94 ps) |
| fa_1 | CIN to SUM | negative_unate | none | none | 0.26 of the bound (fall_transition at 1075.4 ps and 0.50 fF, +0.61 ps) | 0.26 of the bound (fall_transition at 1075.4 ps and 0.50 fF, +0.61 ps) |
| fa_1 | CIN to SUM | positive_unate | 1075.4 | none | 0.59 of the bound (fall_transition at 1075.4 ps and 3.39 fF, +2.75 ps) | 0.41 of the bound (cell_rise at 466.5 ps and 0.90 fF, -5.33 ps) |
| inv_1 | A to Y | negative_unate | 87.8, 202.4, 466.5, 1075.4 | 0.92, 2.45, 6.54, 17.47, 46.66, 124.59 | 2.01 of the bound (cell_fall at 1075.4 ps and 2.45 fF, -6.07 ps) | 0.38 of the bound (rise_transition at 38.1 ps and 1.34 fF, +0.76 ps) |
| nand2_1 | A to Y | negative_unate | 87.8, 202.4, 466.5, 1075.4 | 2.39, 6.30, 16.58, 43.66 | 1.60 of the bound (cell_fall at 1075.4 ps and 0.50 fF, -3.29 ps) | 0.48 of the bound (cell_fall at 1500.0 ps and 114.96 fF, -27.80 ps) |
| nand2_1 | B to Y | negative_unate | 87.8, 202.4, 466.5, 1075.4 | 6.30, 16.58, 43.66 | 1.33 of the bound (cell_fall at 1075.4 ps and 0.50 fF, -3.80 ps) | 0.43 of the bound (cell_fall at 1500.0 ps and 2.39 fF, -2.18 ps) |
| ebufn_4 | A to Z | positive_unate | 1075.4 | none | 0.69 of the bound (cell_rise at 1075.4 ps and 12.80 fF, -9.39 ps) | 0.50 of the bound (cell_rise at 466.5 ps and 12.80 fF, -5.43 ps) |
| ebufn_4 | TE_B to Z | negative_unate | 466.5, 1075.4 | 12.80, 24.90 | 0.85 of the bound (cell_rise at 1075.4 ps and 24.90 fF, -17.81 ps) | 0.45 of the bound (cell_rise at 1500.0 ps and 59.50 fF, -16.97 ps) |
| ebufn_4 | TE_B to Z | positive_unate | none | none | not judged, one value per slew at every load | not judged |
| inv_4 | A to Y | negative_unate | 202.4, 466.5, 1075.4 | 3.41, 10.99, 35.45, 114.34, 368.81 | 2.62 of the bound (cell_fall at 1075.4 ps and 10.99 fF, -7.62 ps) | 0.49 of the bound (cell_fall at 87.8 ps and 10.99 fF, -1.05 ps) |
| inv_6 | A to Y | negative_unate | 87.8, 202.4, 466.5, 1075.4 | 12.79, 43.60, 148.57, 506.25 | 3.13 of the bound (cell_fall at 1075.4 ps and 12.79 fF, -6.73 ps) | 0.42 of the bound (cell_fall at 1500.0 ps and 3.75 fF, -0.83 ps) |
| inv_8 | A to Y | negative_unate | 87.8, 202.4, 466.5, 1075.4 | 14.56, 51.99, 185.63, 662.75 | 3.10 of the bound (cell_fall at 1075.4 ps and 14.56 fF, -6.20 ps) | 0.36 of the bound (cell_rise at 38.1 ps and 0.50 fF, -0.72 ps) |
| nand2_2 | A to Y | negative_unate | 87.8, 202.4, 466.5, 1075.4 | 2.82, 8.18, 23.70, 68.65, 198.90 | 1.67 of the bound (cell_fall at 1075.4 ps and 0.97 fF, -3.34 ps) | 0.43 of the bound (rise_transition at 38.1 ps and 1.45 fF, +0.85 ps) |
| nand2_2 | B to Y | negative_unate | 87.8, 202.4, 466.5, 1075.4 | 8.18, 23.70, 68.65 | 1.63 of the bound (cell_fall at 1075.4 ps and 0.50 fF, -3.80 ps) | 0.50 of the bound (rise_transition at 1500.0 ps and 198.90 fF, +27.87 ps) |
| nand2_4 | A to Y | negative_unate | 87.8, 202.4, 466.5, 1075.4 | 3.35, 10.69, 34.13, 109.00, 348.05 | 1.77 of the bound (cell_fall at 1075.4 ps and 3.35 fF, -4.10 ps) | 0.42 of the bound (rise_transition at 38.1 ps and 3.35 fF, +0.83 ps) |
| nand2_4 | B to Y | negative_unate | 87.8, 202.4, 466.5, 1075.4 | 10.69, 34.13, 109.00, 348.05 | 1.80 of the bound (cell_fall at 1075.4 ps and 0.50 fF, -3.59 ps) | 0.38 of the bound (cell_fall at 1500.0 ps and 3.35 fF, -0.84 ps) |
| buf_4 | A to X | positive_unate | 466.5, 1075.4 | none | 0.71 of the bound (cell_rise at 1075.4 ps and 10.97 fF, -9.51 ps) | 0.42 of the bound (cell_rise at 202.4 ps and 3.40 fF, -3.05 ps) |

## 3 Run

The figures come from `jeage index-points --config signoff/jeage.toml`, which reads the measurements that `make library` writes under `build/measure/tt/`.
