# Kit consistency of the built and candidate cells

## 1 Result

Each cell is simulated at two points of the kit's grid, with the flow's own decks and each edge starting from DC. The bare kit schematic, devices only, runs at the first slew and the heaviest load, where parasitics hardly matter. The corrected extraction runs at the first slew and the lightest load. Every side state of an arc is simulated, and each timing group the flow writes takes the delay of its slowest state for each edge, with the transition of that same state. A non-unate arc gives one timing group per sense. Each value is divided by the kit's value at the same point and in the same timing group, and the kit's tables are read for this comparison only.

The three-state arcs (ebufn_4 TE_B_Z_three_state_enable, ebufn_4 TE_B_Z_three_state_disable) are left out. The flow measures them with decks of their own, which start the output at a rail or hold it, and not with the arc deck used here.

The first table gives the ratio of the bare schematic at the heaviest load to the kit. Each entry is the median over the cell's timing groups, with the least and greatest ratio in brackets where the cell has more than one. The groups column counts the timing groups, and the load column gives the kit's load at this end. The first slew is 0.01 ns.

| cell | role | groups | load fF | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|---|
| nor3_4 | built | 3 | 153.82 | 0.85 (0.85 to 0.86) | 0.89 (0.86 to 0.89) | 0.85 (0.85 to 0.85) | 0.82 (0.81 to 0.86) |
| a221oi_1 | built | 5 | 54.94 | 1.04 (1.02 to 1.06) | 0.98 (0.94 to 1.01) | 1.05 (1.02 to 1.06) | 0.99 (0.92 to 1.01) |
| mux2i_2 | built | 4 | 108.04 | 0.80 (0.80 to 0.81) | 0.88 (0.84 to 0.91) | 0.81 (0.80 to 0.81) | 0.87 (0.84 to 0.89) |
| fa_1 | built | 9 | 155.65 to 156.56 | 1.06 (0.96 to 1.07) | 0.84 (0.80 to 0.86) | 1.10 (1.10 to 1.11) | 0.93 (0.93 to 0.94) |
| inv_1 | built | 1 | 181.28 | 1.30 | 0.96 | 1.30 | 0.96 |
| nand2_1 | built | 2 | 166.64 | 1.19 (1.19 to 1.19) | 1.05 (1.05 to 1.05) | 1.19 (1.19 to 1.20) | 1.06 (1.06 to 1.06) |
| ebufn_4 | built | 1 | 224.94 | 0.82 | 0.87 | 0.82 | 0.84 |
| inv_4 | candidate | 1 | 563.06 | 1.00 | 0.94 | 1.00 | 0.91 |
| inv_6 | candidate | 1 | 782.79 | 0.93 | 0.92 | 0.92 | 0.88 |
| inv_8 | candidate | 1 | 1035.47 | 0.92 | 0.91 | 0.92 | 0.89 |
| nand2_2 | candidate | 2 | 295.73 | 1.07 (1.06 to 1.07) | 0.97 (0.96 to 0.97) | 1.06 (1.06 to 1.07) | 0.95 (0.95 to 0.95) |
| nand2_4 | candidate | 2 | 530.10 | 0.95 (0.94 to 0.95) | 0.91 (0.91 to 0.91) | 0.95 (0.94 to 0.96) | 0.88 (0.88 to 0.89) |
| buf_4 | candidate | 1 | 561.23 | 0.98 | 0.95 | 0.98 | 0.94 |
| inv_2 | candidate | 1 | 331.43 | 1.18 | 0.99 | 1.17 | 0.99 |
| nand2_8 | candidate | 2 | 933.85 | 0.84 (0.83 to 0.84) | 0.76 (0.76 to 0.76) | 0.84 (0.84 to 0.84) | 0.73 (0.73 to 0.73) |
| buf_1 | candidate | 1 | 130.01 | 1.16 | 0.97 | 1.15 | 0.98 |
| buf_2 | candidate | 1 | 315.87 | 1.10 | 0.98 | 1.10 | 0.97 |

The second table gives the ratio of the corrected extraction at the lightest load to the kit, in the same form.

| cell | role | groups | load fF | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|---|
| nor3_4 | built | 3 | 0.50 | 0.92 (0.92 to 0.93) | 0.98 (0.93 to 1.02) | 0.94 (0.94 to 0.94) | 0.95 (0.92 to 0.95) |
| a221oi_1 | built | 5 | 0.50 | 1.12 (1.10 to 1.17) | 1.03 (1.03 to 1.07) | 1.15 (1.12 to 1.15) | 1.06 (1.04 to 1.11) |
| mux2i_2 | built | 4 | 0.50 | 0.87 (0.84 to 0.91) | 0.94 (0.92 to 0.99) | 0.87 (0.84 to 0.87) | 0.93 (0.91 to 0.95) |
| fa_1 | built | 9 | 0.50 | 1.15 (1.09 to 1.18) | 1.08 (1.06 to 1.10) | 1.11 (1.06 to 1.19) | 1.15 (1.12 to 1.17) |
| inv_1 | built | 1 | 0.50 | 1.25 | 0.98 | 1.41 | 1.13 |
| nand2_1 | built | 2 | 0.50 | 1.22 (1.21 to 1.22) | 1.09 (1.08 to 1.10) | 1.35 (1.33 to 1.37) | 1.22 (1.22 to 1.23) |
| ebufn_4 | built | 1 | 5.70 | 1.20 | 1.25 | 1.59 | 1.53 |
| inv_4 | candidate | 1 | 0.50 | 1.01 | 0.97 | 1.10 | 1.13 |
| inv_6 | candidate | 1 | 0.50 | 0.95 | 0.95 | 1.00 | 1.11 |
| inv_8 | candidate | 1 | 0.50 | 0.94 | 0.93 | 1.00 | 1.09 |
| nand2_2 | candidate | 2 | 0.50 | 1.08 (1.08 to 1.08) | 1.02 (1.01 to 1.02) | 1.15 (1.14 to 1.17) | 1.07 (1.07 to 1.08) |
| nand2_4 | candidate | 2 | 0.50 | 0.98 (0.97 to 0.98) | 1.00 (1.00 to 1.00) | 1.03 (1.01 to 1.06) | 1.05 (1.05 to 1.05) |
| buf_4 | candidate | 1 | 0.50 | 1.00 | 1.10 | 1.09 | 1.17 |
| inv_2 | candidate | 1 | 0.50 | 1.15 | 1.02 | 1.35 | 1.19 |
| nand2_8 | candidate | 2 | 0.50 | 0.87 (0.85 to 0.89) | 0.94 (0.93 to 0.96) | 0.92 (0.90 to 0.94) | 0.94 (0.93 to 0.94) |
| buf_1 | candidate | 1 | 0.50 | 1.11 | 1.16 | 1.22 | 1.14 |
| buf_2 | candidate | 1 | 0.50 | 1.01 | 1.15 | 1.14 | 1.21 |

The design notes give heaviest-load ratios of the bare schematic from review for some of these cells. The table below sets them beside this run's median over the cell's timing groups.

| cell | table | review | this run | difference |
|---|---|---|---|---|
| inv_1 | cell_rise | 1.30 | 1.30 | 0.00 |
| inv_1 | cell_fall | 0.97 | 0.96 | -0.01 |
| inv_2 | cell_rise | 1.19 | 1.18 | -0.01 |
| nand2_1 | cell_rise | 1.19 | 1.19 | 0.00 |
| nor3_4 | cell_rise | 0.85 | 0.85 | 0.00 |
| inv_4 | cell_rise | 1.00 | 1.00 | 0.00 |
| inv_4 | cell_fall | 0.94 | 0.94 | 0.00 |
| inv_6 | cell_rise | 0.93 | 0.93 | 0.00 |
| inv_6 | cell_fall | 0.93 | 0.92 | -0.01 |
| nand2_2 | cell_rise | 1.06 | 1.07 | +0.01 |
| nand2_2 | cell_fall | 0.97 | 0.97 | 0.00 |
| nand2_4 | cell_rise | 0.94 | 0.95 | +0.01 |
| nand2_4 | cell_fall | 0.91 | 0.91 | 0.00 |

Of the 13 figures noted at review, 13 lie within 0.02 of this run, and the largest difference is -0.01, on cell_fall of inv_1. The notes also give 1.07 for nand2_2 from another run.

## 2 Screen

A cell has eight end errors, one for each arc class at each end, and each is the distance of the class's median ratio from one, in percent. A cell is screened in when the median of its eight is at most 10 %, the limit of the per-cell kit median gate. The screen tells early whether a cell is likely to meet that gate and does not replace it. The gate stays the median over every delay and transition entry of the fully characterised cell.

The bare schematic enters at the heaviest load only. At light load it lacks the wiring that the extraction adds, and the design notes find it faster than the kit there for every candidate, so that end cannot pick cells.

The table below gives the eight errors in percent, the schematic end first, and the verdict for each cell.

| cell | role | schematic cell_rise | schematic cell_fall | schematic rise_transition | schematic fall_transition | extraction cell_rise | extraction cell_fall | extraction rise_transition | extraction fall_transition | median % | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nor3_4 | built | 15.1 | 11.4 | 15.0 | 17.5 | 7.9 | 2.3 | 5.8 | 5.2 | 9.7 | in |
| a221oi_1 | built | 4.0 | 1.5 | 5.4 | 0.9 | 12.0 | 3.1 | 14.6 | 6.4 | 4.7 | in |
| mux2i_2 | built | 19.6 | 11.8 | 19.3 | 13.4 | 13.4 | 6.0 | 12.9 | 6.8 | 13.2 | out |
| fa_1 | built | 5.6 | 15.8 | 9.8 | 6.6 | 15.2 | 8.4 | 10.9 | 15.2 | 10.3 | out |
| inv_1 | built | 30.1 | 4.1 | 29.9 | 4.4 | 24.7 | 1.5 | 41.0 | 12.9 | 18.8 | out |
| nand2_1 | built | 19.1 | 5.2 | 19.3 | 5.9 | 21.7 | 9.3 | 34.5 | 22.4 | 19.2 | out |
| ebufn_4 | built | 18.1 | 12.6 | 18.4 | 15.5 | 19.5 | 25.1 | 59.3 | 52.8 | 18.9 | out |
| inv_4 | candidate | 0.2 | 6.0 | 0.3 | 8.8 | 1.4 | 3.5 | 9.7 | 12.9 | 4.7 | in |
| inv_6 | candidate | 6.9 | 7.6 | 7.7 | 11.7 | 4.5 | 4.9 | 0.4 | 10.5 | 7.2 | in |
| inv_8 | candidate | 8.1 | 8.9 | 8.1 | 11.4 | 5.9 | 7.0 | 0.4 | 9.3 | 8.1 | in |
| nand2_2 | candidate | 6.6 | 3.4 | 6.3 | 4.5 | 8.3 | 1.8 | 15.3 | 7.1 | 6.4 | in |
| nand2_4 | candidate | 5.3 | 9.2 | 5.0 | 11.5 | 2.1 | 0.4 | 3.4 | 4.9 | 5.0 | in |
| buf_4 | candidate | 2.2 | 4.8 | 1.7 | 6.0 | 0.0 | 10.3 | 8.7 | 17.3 | 5.4 | in |
| inv_2 | candidate | 18.5 | 0.7 | 17.3 | 0.6 | 15.4 | 2.3 | 35.5 | 18.8 | 16.4 | out |
| nand2_8 | candidate | 16.3 | 24.0 | 16.0 | 27.4 | 12.5 | 5.6 | 8.3 | 6.2 | 14.3 | out |
| buf_1 | candidate | 15.8 | 3.0 | 15.1 | 1.9 | 11.3 | 16.2 | 21.7 | 14.4 | 14.7 | out |
| buf_2 | candidate | 10.1 | 2.2 | 10.2 | 3.4 | 1.4 | 15.4 | 14.3 | 20.6 | 10.2 | out |

Of the candidates, the screen passes inv_4, inv_6, inv_8, nand2_2, nand2_4 and buf_4, and it leaves out inv_2, nand2_8, buf_1 and buf_2. Of the cells the flow builds, mux2i_2, fa_1, inv_1, nand2_1 and ebufn_4 fall outside the screen.

## 3 Screen against the gate

The gate judges a fully characterised cell by the median of the absolute error over every delay and transition entry against the kit's tt tables, and passes it at 10 % or less. The table below sets the screen's verdict beside that full median for every cell that has one, from signoff's reference check in `make cell-medians`.

| cell | role | screen median % | screen | full median % | gate | agreed |
|---|---|---|---|---|---|---|
| nor3_4 | built | 9.7 | in | 6.24 | pass | yes |
| a221oi_1 | built | 4.7 | in | 6.93 | pass | yes |
| mux2i_2 | built | 13.2 | out | 6.58 | pass | no |
| fa_1 | built | 10.3 | out | 9.07 | pass | no |
| inv_1 | built | 18.8 | out | 9.51 | pass | no |
| nand2_1 | built | 19.2 | out | 8.95 | pass | no |
| ebufn_4 | built | 18.9 | out | 12.26 | miss | yes |
| inv_4 | candidate | 4.7 | in | 2.91 | pass | yes |
| inv_6 | candidate | 7.2 | in | 4.09 | pass | yes |
| inv_8 | candidate | 8.1 | in | 4.52 | pass | yes |
| nand2_2 | candidate | 6.4 | in | 4.48 | pass | yes |
| nand2_4 | candidate | 5.0 | in | 3.02 | pass | yes |
| buf_4 | candidate | 5.4 | in | 3.13 | pass | yes |

Of the 13 cells with a full median, the screen agreed with the gate on 9. Of the 8 cells it put in, nor3_4, a221oi_1, inv_4, inv_6, inv_8, nand2_2, nand2_4 and buf_4 pass the gate and none misses it. Of the 5 cells it put out, mux2i_2, fa_1, inv_1 and nand2_1 pass the gate and ebufn_4 misses it.

The screen put out inv_2, nand2_8, buf_1 and buf_2, which were not characterised, so the reference run holds no full median of them.

The screen median lies above the full median for 12 of the 13 cells. For the cells it put out that pass, 15 of their 16 rise end errors exceed the cell's full median, against 8 of their 16 fall end errors. The ends are where the rise tables lie furthest from the kit, while the full median takes every point of the table, so the end errors overstate it.

The screen is kept as it is and stays a screen, and the gate on the full median decides whether a cell passes.

## 4 Run

The figures come from `make kit-consistency`, which extracts every cell with Magic, writes the bare schematic beside it and simulates both ends at the tt corner. The run needed 130 decks, of which 129 were found in the build cache from an earlier run and 1 were simulated, with 2 ngspice processes at once. The cache is keyed by the deck's text, the ngspice version and the content of every file it includes, so a cached result is that of the same deck. The run took 77 s of wall time, extraction included, and 72 s of CPU time in its child processes. The raw figures, with the chosen state and both values of every timing group, are kept in `build/consistency/kit_consistency.json`.

The full medians of section 3 are read from signoff's reference run in `build/signoff/cell_medians`, which `make cell-medians` writes and which must be made first. `make kit-consistency` does not run it, and stops with an error when it is missing or its reference check did not judge the cells.
