* ---------------------------------------------------------------------------
* parasitics_split.spice  Hand-made resistance netlist as Magic 8.3 writes it
* ---------------------------------------------------------------------------
* Y keeps its own node, so its 40.17 aF of coupling to A and VGND is also on
* its pieces as substrate capacitance (60.59 aF in place of 20.42 aF). The
* internal net a_50_60 is renamed whole: its couplings to A and VGND are
* dropped and their total, 20.23 aF, stands in for its substrate capacitance.

.subckt parasitics_split VNB VGND A Y
X0 Y.t0 A a_50_60.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 a_50_60.t1 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
R0 Y.n0 Y.t0 12.5
R1 Y Y.n0 3.1
R2 a_50_60.n0 a_50_60.t0 40.2
R3 a_50_60.n0 a_50_60.t1 38.7
C0 A Y 0.03004f
C1 VGND Y 0.01013f
C2 A VGND 0
C3 VGND VNB 0.04022f
C4 A VNB 0.025f
C5 Y VNB 0.015f
C6 Y.n0 VNB 0.02059f
C7 Y.t0 VNB 0.025f
C8 a_50_60.t0 VNB 0.00612f
C9 a_50_60.t1 VNB 0.00503f
C10 a_50_60.n0 VNB 0.00908f
.ends
