# Step control of the transient decks

## 1 Result

The decks run `tran` with a maximum step of 5 ps. Against a 1 ps maximum step, the arc sky130_fd_sc_hd__a221oi_1 A1 to Y (side state A2=1 B1=0 B2=0 C1=0, corner tt) differs by at most 0.210 ps over its 49 grid points and four tables. The worst point is cell_fall at slew 0.01 ns and load 0.0251042 pF, and the limit is 0.5 ps.

## 2 Run

The figures come from `jeage stepcheck a221oi_1 A1 --corner tt`, which simulates the same deck at both step limits on the extracted netlist.
