# Side states of sky130_fd_sc_hd__a221oi_1 against the kit

## 1 Result

Each row gives one side state of one related pin, simulated at the four corners of the kit's grid, and the median error of its four tables against the kit's tt tables there. The slowest state of each pin, which the written tables hold, is the one with the largest delay sum.

| pin | side state | median abs % | median signed % | slowest |
|---|---|---|---|---|
| A1 | A2=1 B1=0 B2=0 C1=0 | 7.3 | 7.3 |  |
| A1 | A2=1 B1=0 B2=1 C1=0 | 17.5 | 17.5 |  |
| A1 | A2=1 B1=1 B2=0 C1=0 | 18.0 | 18.0 | yes |
| A2 | A1=1 B1=0 B2=0 C1=0 | 7.7 | 7.7 |  |
| A2 | A1=1 B1=0 B2=1 C1=0 | 18.9 | 18.9 | yes |
| A2 | A1=1 B1=1 B2=0 C1=0 | 20.5 | 20.5 |  |
| B1 | A1=0 A2=0 B2=1 C1=0 | 5.4 | 5.4 |  |
| B1 | A1=0 A2=1 B2=1 C1=0 | 16.8 | 16.8 |  |
| B1 | A1=1 A2=0 B2=1 C1=0 | 23.0 | 23.0 | yes |
| B2 | A1=0 A2=0 B1=1 C1=0 | 3.4 | 3.4 |  |
| B2 | A1=0 A2=1 B1=1 C1=0 | 13.2 | 13.2 |  |
| B2 | A1=1 A2=0 B1=1 C1=0 | 20.4 | 20.4 | yes |
| C1 | A1=0 A2=0 B1=0 B2=0 | 16.0 | -9.5 |  |
| C1 | A1=0 A2=0 B1=0 B2=1 | 5.3 | 0.8 |  |
| C1 | A1=0 A2=0 B1=1 B2=0 | 1.8 | 1.1 |  |
| C1 | A1=0 A2=1 B1=0 B2=0 | 3.3 | -1.0 |  |
| C1 | A1=0 A2=1 B1=0 B2=1 | 15.8 | 10.3 |  |
| C1 | A1=0 A2=1 B1=1 B2=0 | 15.1 | 15.1 |  |
| C1 | A1=1 A2=0 B1=0 B2=0 | 3.0 | 1.9 |  |
| C1 | A1=1 A2=0 B1=0 B2=1 | 18.5 | 18.5 | yes |
| C1 | A1=1 A2=0 B1=1 B2=0 | 20.3 | 20.3 |  |

## 2 Run

The figures come from `jeage side-states a221oi_1` on the extracted netlist with the supplies lumped.
