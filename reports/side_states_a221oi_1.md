# Side states of sky130_fd_sc_hd__a221oi_1 against the kit

## 1 Side states

Each row gives one side state of one arc, simulated at the four corners of the kit's grid, and the median error of its four tables against the kit's tt tables of the same timing sense there. The letter names the state in section 2.

| arc | letter | side state | sense | median abs % | median signed % |
|---|---|---|---|---|---|
| A1 to Y | a | A2=1 B1=0 B2=0 C1=0 | negative_unate | 4.3 | -1.0 |
| A1 to Y | b | A2=1 B1=0 B2=1 C1=0 | negative_unate | 5.2 | 1.3 |
| A1 to Y | c | A2=1 B1=1 B2=0 C1=0 | negative_unate | 8.1 | 7.9 |
| A2 to Y | a | A1=1 B1=0 B2=0 C1=0 | negative_unate | 4.8 | -1.4 |
| A2 to Y | b | A1=1 B1=0 B2=1 C1=0 | negative_unate | 2.9 | 0.2 |
| A2 to Y | c | A1=1 B1=1 B2=0 C1=0 | negative_unate | 10.6 | 10.4 |
| B1 to Y | a | A1=0 A2=0 B2=1 C1=0 | negative_unate | 8.4 | -8.4 |
| B1 to Y | b | A1=0 A2=1 B2=1 C1=0 | negative_unate | 5.7 | 3.7 |
| B1 to Y | c | A1=1 A2=0 B2=1 C1=0 | negative_unate | 7.2 | 7.2 |
| B2 to Y | a | A1=0 A2=0 B1=1 C1=0 | negative_unate | 8.6 | -8.6 |
| B2 to Y | b | A1=0 A2=1 B1=1 C1=0 | negative_unate | 5.4 | 3.5 |
| B2 to Y | c | A1=1 A2=0 B1=1 C1=0 | negative_unate | 7.9 | 7.9 |
| C1 to Y | a | A1=0 A2=0 B1=0 B2=0 | negative_unate | 19.2 | -19.2 |
| C1 to Y | b | A1=0 A2=0 B1=0 B2=1 | negative_unate | 10.4 | -10.4 |
| C1 to Y | c | A1=0 A2=0 B1=1 B2=0 | negative_unate | 7.1 | -7.1 |
| C1 to Y | d | A1=0 A2=1 B1=0 B2=0 | negative_unate | 10.7 | -10.7 |
| C1 to Y | e | A1=0 A2=1 B1=0 B2=1 | negative_unate | 6.8 | -4.7 |
| C1 to Y | f | A1=0 A2=1 B1=1 B2=0 | negative_unate | 5.6 | -0.9 |
| C1 to Y | g | A1=1 A2=0 B1=0 B2=0 | negative_unate | 7.0 | -7.0 |
| C1 to Y | h | A1=1 A2=0 B1=0 B2=1 | negative_unate | 4.9 | -0.4 |
| C1 to Y | i | A1=1 A2=0 B1=1 B2=0 | negative_unate | 7.5 | 7.5 |

## 2 Written tables

At each grid point the written delay is that of the slowest state, and the transition comes from the same state, so one table may hold several states. Each row gives the states that a written table holds at the kit's 49 grid points, with the count taken from each, and its error against the kit's tt table over those points and at the four grid corners.

| arc | sense | table | states held (points) | median abs % | median signed % | median abs % at corners |
|---|---|---|---|---|---|---|
| A1 to Y | negative_unate | cell_rise | c (49) | 9.5 | 9.5 | 9.7 |
| A1 to Y | negative_unate | rise_transition | c (49) | 8.9 | 8.9 | 7.9 |
| A1 to Y | negative_unate | cell_fall | a (49) | 2.6 | 2.5 | 3.2 |
| A1 to Y | negative_unate | fall_transition | a (49) | 3.5 | 3.5 | 3.2 |
| A2 to Y | negative_unate | cell_rise | c (49) | 11.3 | 11.3 | 11.3 |
| A2 to Y | negative_unate | rise_transition | c (49) | 11.6 | 11.6 | 10.5 |
| A2 to Y | negative_unate | cell_fall | a (49) | 2.1 | 1.0 | 3.1 |
| A2 to Y | negative_unate | fall_transition | a (49) | 3.6 | 3.6 | 2.5 |
| B1 to Y | negative_unate | cell_rise | c (49) | 10.0 | 10.0 | 10.1 |
| B1 to Y | negative_unate | rise_transition | c (49) | 8.6 | 8.6 | 7.6 |
| B1 to Y | negative_unate | cell_fall | c (49) | 5.2 | 5.2 | 4.9 |
| B1 to Y | negative_unate | fall_transition | c (49) | 6.8 | 6.8 | 6.1 |
| B2 to Y | negative_unate | cell_rise | c (49) | 10.5 | 10.5 | 9.5 |
| B2 to Y | negative_unate | rise_transition | c (49) | 11.5 | 11.5 | 10.7 |
| B2 to Y | negative_unate | cell_fall | c (49) | 4.9 | 4.9 | 6.0 |
| B2 to Y | negative_unate | fall_transition | c (49) | 6.8 | 6.8 | 4.9 |
| C1 to Y | negative_unate | cell_rise | i (49) | 12.3 | 12.3 | 13.1 |
| C1 to Y | negative_unate | rise_transition | i (49) | 11.3 | 11.3 | 10.6 |
| C1 to Y | negative_unate | cell_fall | i (49) | 1.3 | 0.4 | 2.4 |
| C1 to Y | negative_unate | fall_transition | i (49) | 2.1 | 2.1 | 2.8 |

The map below gives the state of each kit grid point of the delay tables, one group of letters per input slew from the fastest, loads from the lightest. A transition table holds the states of its delay table.

| arc | sense | table | states by slew row |
|---|---|---|---|
| A1 to Y | negative_unate | cell_rise | `ccccccc/ccccccc/ccccccc/ccccccc/ccccccc/ccccccc/ccccccc` |
| A1 to Y | negative_unate | cell_fall | `aaaaaaa/aaaaaaa/aaaaaaa/aaaaaaa/aaaaaaa/aaaaaaa/aaaaaaa` |
| A2 to Y | negative_unate | cell_rise | `ccccccc/ccccccc/ccccccc/ccccccc/ccccccc/ccccccc/ccccccc` |
| A2 to Y | negative_unate | cell_fall | `aaaaaaa/aaaaaaa/aaaaaaa/aaaaaaa/aaaaaaa/aaaaaaa/aaaaaaa` |
| B1 to Y | negative_unate | cell_rise | `ccccccc/ccccccc/ccccccc/ccccccc/ccccccc/ccccccc/ccccccc` |
| B1 to Y | negative_unate | cell_fall | `ccccccc/ccccccc/ccccccc/ccccccc/ccccccc/ccccccc/ccccccc` |
| B2 to Y | negative_unate | cell_rise | `ccccccc/ccccccc/ccccccc/ccccccc/ccccccc/ccccccc/ccccccc` |
| B2 to Y | negative_unate | cell_fall | `ccccccc/ccccccc/ccccccc/ccccccc/ccccccc/ccccccc/ccccccc` |
| C1 to Y | negative_unate | cell_rise | `iiiiiii/iiiiiii/iiiiiii/iiiiiii/iiiiiii/iiiiiii/iiiiiii` |
| C1 to Y | negative_unate | cell_fall | `iiiiiii/iiiiiii/iiiiiii/iiiiiii/iiiiiii/iiiiiii/iiiiiii` |

## 3 Run

The figures come from `jeage side-states a221oi_1`, which simulates every side state on the extracted netlist with the supplies lumped and reads the written tables from `build/measure/tt/sky130_fd_sc_hd__a221oi_1.json`.
