* ---------------------------------------------------------------------------
* parasitics_renamed.spice  Hand-made netlist of two renamed internal nets
* ---------------------------------------------------------------------------
* Every coupling is dropped. a_30_40.t1 holds the larger substrate share of
* a_30_40 (5 aF against 2 aF).

.subckt parasitics_renamed VNB VGND
X0 a_10_20.t0 a_30_40.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 a_30_40.t1 a_10_20.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 a_30_40.t0 a_30_40.t1 55.0
C0 VGND VNB 0.03f
C1 a_10_20.t0 VNB 0.006f
C2 a_30_40.t0 VNB 0.002f
C3 a_30_40.t1 VNB 0.005f
.ends
