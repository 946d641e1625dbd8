# ---------------------------------------------------------------------------
# workload_a1_extreme.toml  a221oi_1 with A1 almost always high, A2 low
# ---------------------------------------------------------------------------
# The second case of the complement fault in the fault-impact study. A1's
# PMOS is stressed 0.01 of the time, and 0.99 of the time with the fault.

[inputs]
default = 0.5

[clocks]
duty = 0.5

[cell.sky130_fd_sc_hd__a221oi_1]
A1 = 0.99
A2 = 0.01
B1 = 0.8
B2 = 0.2
