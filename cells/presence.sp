* vlogic presence latch
.subckt presence vlogic absent vdd vss

* Junction areas and perimeters are for 0.29 um of diffusion on each side of the gate.

* latch, set by the vdd ramp with absent high
* XMP2 outdrives XMP1 seven times and XMN1 outdrives XMN2 forty times, so absent rises
* first on a fast ramp, where the nodes' charging currents decide, and on a slow one,
* where their leakage does. XMP1's long gate also couples absent up with vdd.
XMP1 seen absent vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 seen absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 absent seen vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 absent seen vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clear, gate on vlogic
* 2/0.5 at 1.60 V outdrives XMP2 at ss, -20 C with vdd at 3.6 V, and clears the latch
* once vlogic passes about 1.15 V. Neither state then leaves a path from vdd.
XMN3 absent vlogic vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends presence
