* vlogic presence latch
.subckt presence vlogic absent vdd vss

* Junction areas and perimeters are the drawn ones (layout/presence.py). XMP1 and XMP2
* share their vdd source diffusion and XMN1 and XMN3 their vss one, which the extraction
* splits in half between the two devices.

* latch, set by the vdd ramp with absent high
* XMP2 outdrives XMP1 seven times and XMN1 outdrives XMN2 forty times, so absent rises
* first on a fast ramp, where the nodes' charging currents decide, and on a slow one,
* where their leakage does. XMP1's long gate also couples absent up with vdd.
XMP1 seen absent vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 nf=1 ad=0.1386 as=0.0777 pd=1.5 ps=0.79
XMN1 seen absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.66 as=0.37 pd=4.66 ps=2.37
XMP2 absent seen vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 nf=1 ad=0.1386 as=0.0777 pd=1.5 ps=0.79
XMN2 absent seen vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1386 as=0.1386 pd=1.5 ps=1.5

* clear, gate on vlogic
* 2/0.5 at 1.60 V outdrives XMP2 at ss, -20 C with vdd at 3.6 V, and clears the latch
* once vlogic passes about 1.15 V. Neither state then leaves a path from vdd.
XMN3 absent vlogic vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.66 as=0.37 pd=4.66 ps=2.37

.ends presence
