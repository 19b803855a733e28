* Level shifter, 1.8 V to 3.3 V
.subckt ls_up in out outb vlogic vdd vss

* input inverter on vlogic
* minimum size, it only drives the gate of XMN2
XMN0 inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP0 inb in vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-downs
* 2/0.5 outdrives the pull-up 5.5 times at ss, -20 C, vdd 3.6 V, vlogic 1.60 V
XMN1 qb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 q inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pull-ups
* Narrow and 1.5 um long for a weak pull-up. A longer gate buys little ratio
* and its area loads the opposite node, which costs supply current.
XMP1 qb q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 q qb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters
* minimum size, 50 fF edges stay under 4 ns and the latch nodes see little load
XMN3 out qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 out qb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN4 outb q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4 outb q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ls_up
