* ---------------------------------------------------------------------------
* parasitics_split.c.spice  Hand-made capacitance-only netlist of the same nets
* ---------------------------------------------------------------------------
* Net totals are Y 60.59, a_50_60 35.56, A 63.26, VGND 62.36 and VNB 100.97 aF.

.subckt parasitics_split VNB VGND A Y
X0 Y A a_50_60# VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 a_50_60# A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
C0 A Y 0.03004f
C1 VGND Y 0.01013f
C2 a_50_60# A 0.00822f
C3 VGND a_50_60# 0.01201f
C4 A VGND 0
C5 VGND VNB 0.04022f
C6 Y VNB 0.02042f
C7 A VNB 0.025f
C8 a_50_60# VNB 0.01533f
.ends
