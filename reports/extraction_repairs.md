# Source and drain resistance and the inv_1 ladder

## 1 Source and drain resistance

Each transistor of the flow's netlists takes its source and drain resistance from the model card alone. The sky130 cards of sky130_fd_pr__pfet_01v8_hvt and sky130_fd_pr__nfet_01v8 hold a default nrd = nrs = 0.14/w, so that every device carries its sheet resistance on both sides without any netlist value. Magic adds licon-on-diffusion and diffusion sheet resistance of its own, and before the repair the resistance was counted by both. The flow now extracts with a derived technology file in which diffusion and diffusion-contact resistance are zero, so that the cards' resistance is counted once.

The other way to count it once would be Magic's resistance with nrd = nrs = 0 on every device. The flow's extraction lumps the supplies, with no resistance on VPWR, VGND, VPB or VNB, so under that choice every source on a rail would lose all its resistance. The model's choice keeps it, which is why it was made.

The on-resistance of each device of sky130_fd_sc_hd__inv_1 is measured at one point in the linear region. For the PMOS, A is at 0 V, VPWR and VPB are at 1.8 V and Y is held at 1.75 V by a source. For the NMOS, A is at 1.8 V, VGND and VNB are at 0 V and Y is held at 0.05 V. The resistance is 0.05 V over the current of the Y source, which also carries the leakage of the device that is off. The device-alone benches hold one X line with the w, l, ad, as, pd and ps of the extracted device (X1 and X0 of the flow's netlist).

The table gives the on-resistance of every netlist and the difference from the device alone under its card's own nrd and nrs.

| netlist | PMOS Ohm | PMOS less device alone Ohm | NMOS Ohm | NMOS less device alone Ohm |
|---|---|---|---|---|
| the flow's netlist (model's choice) | 4302.4 | +7.5 | 1468.2 | +17.2 |
| both counted | 4524.6 | +229.6 | 1598.9 | +148.0 |
| extraction's choice (nrd = nrs = 0) | 4011.5 | -283.5 | 1352.7 | -98.2 |
| device alone, the card's nrd and nrs | 4295.0 | +0.0 | 1451.0 | +0.0 |
| device alone, nrd = nrs = 0 | 3783.1 | -511.9 | 1206.2 | -244.7 |

The card's own source and drain resistance thus adds 511.9 Ohm to the PMOS alone and 244.7 Ohm to the NMOS alone. Counting Magic's resistance as well adds 222.1 Ohm to the PMOS of the cell and 130.7 Ohm to its NMOS, against the flow's netlist.

## 2 sky130_fd_sc_hd__inv_1 at the first grid point

The A to Y arc of sky130_fd_sc_hd__inv_1 is simulated at the first point of the kit's index, slew 0.01 ns and load 0.0005 pF, by the flow's own arc deck. Each edge runs its own transient from the DC state before it. Every netlist is written to its own folder under build/repairs, named in the second column. The extraction before both repairs uses the kit's own technology file and ext2spice's capacitance as it comes. Shorting merges the two nodes of every resistor, and 0.00 aF of capacitance between two pieces of one net is dropped with it. The lumped schematic moves each capacitor of the flow's netlist onto the kit schematic net of its nodes, dropping 0.00 aF within one net. The kit schematic gives no junction areas.

The first ladder runs at the flow's maximum step of 5 ps. It gives the four tables in ps, with the figure of the issue's table as measured at review wherever the row has one.

| netlist | folder | cell_rise ps | review cell_rise ps | rise_transition ps | review rise_transition ps | cell_fall ps | fall_transition ps |
|---|---|---|---|---|---|---|---|
| kit table (compared only) |  | 20.34 | 20.34 | 14.54 | 14.54 | 14.37 | 7.81 |
| extraction before both repairs | before | 27.97 | 28.10 | 23.69 | 23.58 | 15.19 | 9.79 |
| the same, every resistor shorted, capacitors kept | shorted | 27.11 | 27.29 | 23.33 | 23.27 | 14.65 | 9.75 |
| coupling repair alone | coupling | 25.49 | 25.66 | 20.71 | 20.48 | 14.19 | 8.89 |
| both repairs (the flow's netlist) | flow | 25.36 | 25.5 | 20.50 | 20.3 | 14.15 | 8.82 |
| both repairs, extraction's resistance (nrd = nrs = 0) | extraction_choice | 24.04 |  | 19.21 |  | 13.59 | 8.41 |
| kit schematic with the extracted capacitors, no junction areas | schematic_caps | 20.71 | 20.90 | 15.62 | 15.38 | 11.85 | 6.43 |
| kit schematic, no parasitics | schematic | 17.20 | 17.23 | 11.77 | 11.29 | 10.23 | 5.14 |

The second ladder runs the same decks at a maximum step of 1 ps, the reference of the step control study.

| netlist | folder | cell_rise ps | review cell_rise ps | rise_transition ps | review rise_transition ps | cell_fall ps | fall_transition ps |
|---|---|---|---|---|---|---|---|
| kit table (compared only) |  | 20.34 | 20.34 | 14.54 | 14.54 | 14.37 | 7.81 |
| extraction before both repairs | before | 28.10 | 28.10 | 23.58 | 23.58 | 15.29 | 9.54 |
| the same, every resistor shorted, capacitors kept | shorted | 27.29 | 27.29 | 23.27 | 23.27 | 14.73 | 9.32 |
| coupling repair alone | coupling | 25.66 | 25.66 | 20.48 | 20.48 | 14.24 | 8.28 |
| both repairs (the flow's netlist) | flow | 25.53 | 25.5 | 20.29 | 20.3 | 14.20 | 8.18 |
| both repairs, extraction's resistance (nrd = nrs = 0) | extraction_choice | 24.18 |  | 19.03 |  | 13.64 | 7.73 |
| kit schematic with the extracted capacitors, no junction areas | schematic_caps | 20.90 | 20.90 | 15.38 | 15.38 | 11.94 | 6.15 |
| kit schematic, no parasitics | schematic | 17.23 | 17.23 | 11.29 | 11.29 | 10.27 | 4.51 |

At 1 ps the ladder lies within 0.03 ps of the review's figures, the largest gap being cell_rise of flow. The review gives the row of the flow's netlist to 0.1 ps only. At 5 ps the largest gap is 0.48 ps, on rise_transition of schematic. The two steps differ by up to 0.68 ps, on fall_transition of extraction_choice, which is at or over the 0.5 ps limit that the step control study sets.

## 3 Run

The figures come from `make extraction-repairs`, which extracts sky130_fd_sc_hd__inv_1 three times with Magic, writes the derived netlists and runs 24 ngspice jobs at tt with 2 workers. This run took 69 s of wall time, and 10 of its jobs were already in the cache under build/repairs. The figures of both sections are also written to build/repairs/repairs.json.
