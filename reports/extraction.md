# Supply treatment of the resistance extraction

## 1 Result

The table gives the median error of every delay and transition entry against the kit's tt tables, for each supply treatment of the Magic extraction. The overall figure is the reference check's own; the cell columns are medians of the same check's per-entry errors. The flow uses the treatment marked as chosen.

| treatment | overall % | sky130_fd_sc_hd__a221oi_1 % | sky130_fd_sc_hd__nor3_4 % |
|---|---|---|---|
| resistance on signal nets, supplies lumped (chosen) | 6.52 | 6.93 | 6.24 |
| resistance on every net | 6.66 | 7.49 | 5.94 |
| capacitance only | 7.21 | 6.34 | 8.32 |

The medians of the absolute error per arc class, over both cells, are given below for each treatment.

| treatment | cell_rise % | cell_fall % | rise_transition % | fall_transition % |
|---|---|---|---|---|
| resistance on signal nets, supplies lumped | 9.60 | 3.60 | 9.66 | 3.77 |
| resistance on every net | 9.70 | 4.08 | 9.66 | 3.93 |
| capacitance only | 9.65 | 3.84 | 9.83 | 3.95 |

## 2 Light-load excess of nor3_4

The A to Y rise of sky130_fd_sc_hd__nor3_4 (B=0 C=0) lies 4.9 % below the kit's tt tables at the first load and 10.1 % at the last in cell_rise and 5.8 % below the kit's tt tables at the first load and 10.9 % at the last in rise_transition. Two terms can give a fixed excess at light load. The first is the DC start, since each table edge runs its own transient from the DC state before it. The second is the capacitance of Y that the extraction adds to the devices. Both are measured here at every point of the kit's grid and reduced to the median over the 7 slews at each load.

### 2.1 Terms beside the excess

The excess is the measured table less the kit's, in percent of the kit. Each term is the flow's extracted run from DC less another run, in percent of the flow's run. The DC start term subtracts the same edge preceded by the opposite edge 10 ns earlier. The schematic terms subtract the kit schematic, once bare and once with the extracted wire of Y lumped on it. The equivalent load is the extracted-minus-schematic difference over the slope of the schematic table against load at the same slew.

The first table holds these figures for cell_rise, in ps, percent and fF.

| load fF | excess ps | excess % | DC start ps | DC start % | less schematic ps | less schematic % | less schematic and wire ps | less schematic and wire % | equivalent fF |
|---|---|---|---|---|---|---|---|---|---|
| 0.50 | -8.4 | -4.9 | 9.5 | 6.1 | 40.7 | 24.8 | 27.3 | 16.7 | 6.23 |
| 1.30 | -9.3 | -5.2 | 9.5 | 5.8 | 40.6 | 24.1 | 27.4 | 16.2 | 6.29 |
| 3.38 | -10.6 | -5.5 | 9.5 | 5.3 | 40.6 | 22.4 | 27.7 | 15.2 | 6.42 |
| 8.77 | -14.8 | -6.5 | 9.5 | 4.4 | 41.1 | 19.2 | 28.3 | 13.2 | 6.96 |
| 22.79 | -25.9 | -8.0 | 9.5 | 3.1 | 42.6 | 14.3 | 29.9 | 10.0 | 7.28 |
| 59.20 | -52.1 | -9.3 | 9.5 | 1.7 | 46.4 | 9.0 | 33.8 | 6.3 | 7.99 |
| 153.82 | -120.3 | -10.1 | 9.5 | 0.9 | 56.3 | 5.1 | 43.7 | 3.9 | 9.69 |

The second table holds them for rise_transition, whose equivalent load follows the slope of the transition against load.

| load fF | excess ps | excess % | DC start ps | DC start % | less schematic ps | less schematic % | less schematic and wire ps | less schematic and wire % | equivalent fF |
|---|---|---|---|---|---|---|---|---|---|
| 0.50 | -5.2 | -5.8 | -0.3 | -0.4 | 30.2 | 36.3 | 13.9 | 16.7 | 4.01 |
| 1.30 | -5.9 | -6.1 | -0.2 | -0.3 | 30.6 | 34.2 | 14.1 | 15.8 | 4.03 |
| 3.38 | -8.1 | -7.1 | -0.2 | -0.2 | 31.4 | 29.6 | 14.8 | 13.9 | 4.07 |
| 8.77 | -13.5 | -8.1 | -0.1 | 0.0 | 33.0 | 22.0 | 16.1 | 10.8 | 4.22 |
| 22.79 | -28.0 | -9.7 | 0.0 | 0.0 | 35.9 | 13.7 | 19.0 | 7.3 | 4.60 |
| 59.20 | -65.3 | -10.5 | 0.0 | 0.0 | 43.2 | 7.8 | 26.3 | 4.8 | 5.54 |
| 153.82 | -160.7 | -10.9 | 0.0 | 0.0 | 61.8 | 4.7 | 44.9 | 3.4 | 7.93 |

The flow's run from DC repeats the written tables to within 0.000 ps.

### 2.2 Capacitance of Y

The extraction splits Y into 14 pieces joined by resistors. The capacitors on all of them sum to 2.167 fF, of which 1.084 fF go to the supplies and 1.083 fF couple to signal nets. The supplies count as ground, and the table below gives the share of each neighbouring net.

| net | kind | fF |
|---|---|---|
| VGND | ground | 0.870 |
| B | coupling | 0.444 |
| C | coupling | 0.176 |
| a_449_297 | coupling | 0.172 |
| A | coupling | 0.166 |
| VNB | ground | 0.126 |
| a_27_297 | coupling | 0.125 |
| VPWR | ground | 0.056 |
| VPB | ground | 0.032 |

The next table compares the drain and source junctions on Y in the two netlists. A value of none means that the netlist gives no area or perimeter, so that the model's default of zero applies.

| model | junctions | extracted area um2 | extracted perimeter um | schematic area um2 | schematic perimeter um |
|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 12 | 1.0530 | 11.040 | none | none |
| sky130_fd_pr__pfet_01v8_hvt | 4 | 0.5400 | 5.080 | none | none |

The kit schematic runs in ngspice with the flow's model library and every grid point resolves. Its leakage over the 8 input vectors sums to 48.52 pW, against 47.25 pW for the extraction.

### 2.3 Run

The figures come from `jeage light-load`, which reads the built netlist and measurement of sky130_fd_sc_hd__nor3_4 at tt and writes the data beside its own runs.

## 3 Run

The figures come from `make extraction-study`, which extracts both cells three times, characterises each netlist at tt and runs `signoff run signoff/extraction.toml --only reference -D mode=NAME` on each. Its step `jeage light-load` makes the figures of section 2 on the netlist and measurement that `make library` writes.
