* ---------------------------------------------------------------------------
* repairs_pieces.sp  Hand-made extraction of an inverter with split nets
* ---------------------------------------------------------------------------
* Y runs through Y.n0 to the device terminals Y.t0 and Y.t1, and A through
* A.t0 to both gates. C2 lies between two pieces of Y, and X1 already
* carries an nrd of its own.

.subckt repairs_case A VGND VNB VPB VPWR Y
X0 Y.t0 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y.t1 A.t0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15 nrd=0.14
R0 Y Y.n0 2.5
R1 Y.n0 Y.t0 17.5
R2 Y.n0 Y.t1 6.75
R3 A A.t0 150
C0 Y VGND 0.1f
C1 Y.t0 VNB 0.25f
C2 Y.n0 Y.t1 0.05f
C3 A.t0 Y.t1 0.04f
C4 A VNB 0.07f
.ends
