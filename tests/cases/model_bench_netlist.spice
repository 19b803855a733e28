* extracted pump_core fragment for the model bench tests
.subckt pump_core ck hold pd out n1 n2 n3 n4 c3mid c4low c4high vdd vss
X0 phi1 xclock_b1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.32 pd=8.66 as=1.32 ps=8.66 w=4 l=0.5
X19 n1 vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X30 n2 n1 n1 n1 sky130_fd_pr__nfet_g5v0d10v5 ad=0.31 pd=2.6 as=0.29 ps=2.58 w=1 l=1
X36 n3 n2 n2 n2 sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X11 n1 switch_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
.ends
