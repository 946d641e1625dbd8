* zsplit_junction.sp  One test device with Z on its drain, for the hand calculation
* Sizes of X1 and X2 fall in the card that lacks mjswgs and in no bin at all.
.subckt junction_cell Z G N VNB VPB
X0 Z.t0 G N VNB test_nfet ad=1 pd=3 as=2 ps=5 w=1 l=0.5
R0 Z Z.t0 10
.ends
.subckt junction_lacking Z G N VNB VPB
X1 Z G N VNB test_nfet ad=1 pd=3 as=2 ps=5 w=1 l=50
.ends
.subckt junction_unbinned Z G N VNB VPB
X2 Z G N VNB test_nfet ad=1 pd=3 as=2 ps=5 w=1 l=200
.ends
