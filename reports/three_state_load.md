# Three-state output against OpenSTA

## 1 Result

The tables of sky130_fd_sc_hd__ebufn_4 Z are indexed by the total capacitance of the net, the capacitance of Z with the driver off (9.41 fF) included, and their decks load Z with the index less that capacitance. OpenSTA reads the tables on a one-instance netlist with set_load on Z and an input transition of 0.01 ns, at the lightest load of the table, at the midpoint of its middle interval and at its heaviest load. ngspice simulates the extracted cell with the same load on Z and the same input ramp, each edge from DC. Every delay and slew must agree within 5 % or 2 ps. The check passes, with a worst point at 0.14 of the bound (A v Z v delay at 50.09 fF, 222.46 ps in OpenSTA against 224.04 ps in ngspice).

The table gives each point, with the load at which OpenSTA looked the table up.

| arc | figure | set_load fF | lookup fF | OpenSTA ps | ngspice ps | share of bound |
|---|---|---|---|---|---|---|
| A ^ Z ^ | delay | 0.50 | 9.91 | 87.04 | 87.04 | 0.00 |
| A ^ Z ^ | slew | 0.50 | 9.91 | 34.32 | 34.32 | 0.00 |
| A v Z v | delay | 0.50 | 9.91 | 127.31 | 127.31 | 0.00 |
| A v Z v | slew | 0.50 | 9.91 | 28.78 | 28.78 | 0.00 |
| TE_B v Z Z1 | delay | 0.50 | 9.91 | 51.21 | 51.21 | 0.00 |
| TE_B v Z Z1 | slew | 0.50 | 9.91 | 34.60 | 34.60 | 0.00 |
| TE_B v Z Z0 | delay | 0.50 | 9.91 | 92.74 | 92.74 | 0.00 |
| TE_B v Z Z0 | slew | 0.50 | 9.91 | 19.24 | 19.24 | 0.00 |
| A ^ Z ^ | delay | 50.09 | 59.50 | 295.28 | 295.99 | 0.05 |
| A ^ Z ^ | slew | 50.09 | 59.50 | 305.85 | 305.98 | 0.01 |
| A v Z v | delay | 50.09 | 59.50 | 222.46 | 224.04 | 0.14 |
| A v Z v | slew | 50.09 | 59.50 | 120.00 | 119.56 | 0.07 |
| TE_B v Z Z1 | delay | 50.09 | 59.50 | 250.16 | 250.19 | 0.00 |
| TE_B v Z Z1 | slew | 50.09 | 59.50 | 305.65 | 305.87 | 0.01 |
| TE_B v Z Z0 | delay | 50.09 | 59.50 | 177.56 | 178.60 | 0.12 |
| TE_B v Z Z0 | slew | 50.09 | 59.50 | 116.49 | 116.54 | 0.01 |
| A ^ Z ^ | delay | 215.53 | 224.94 | 957.25 | 957.25 | 0.00 |
| A ^ Z ^ | slew | 215.53 | 224.94 | 1209.83 | 1209.83 | 0.00 |
| A v Z v | delay | 215.53 | 224.94 | 462.16 | 462.16 | 0.00 |
| A v Z v | slew | 215.53 | 224.94 | 431.82 | 431.82 | 0.00 |
| TE_B v Z Z1 | delay | 215.53 | 224.94 | 908.95 | 908.95 | 0.00 |
| TE_B v Z Z1 | slew | 215.53 | 224.94 | 1209.83 | 1209.83 | 0.00 |
| TE_B v Z Z0 | delay | 215.53 | 224.94 | 416.33 | 416.33 | 0.00 |
| TE_B v Z Z0 | slew | 215.53 | 224.94 | 431.67 | 431.67 | 0.00 |

## 2 Run

The figures come from `make three-state-load`, on build/lib/left_out/tt/sky130_fd_sc_hd__ebufn_4.lib and the netlist build/netlist/tt/sky130_fd_sc_hd__ebufn_4.sp, corner tt.
