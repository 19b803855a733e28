* Power-down test cells
.subckt robustbiaspump clk rst_n en out vdd vss
xupper out vdd mid mid sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xlower mid pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
.ends robustbiaspump
