* Level shifter, 1.8 V to 3.3 V
.subckt ls_up in set out outb vlogic vdd vss

* Junction areas and perimeters are the drawn ones (layout/ls_up.py). Each pair
* of the latch and of the output stage shares its source diffusion, which the
* extraction splits in half between the two devices.

* input inverter on vlogic
* minimum size, it only drives the gate of XMN2
XMN0 inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1386 as=0.1386 pd=1.5 ps=1.5
XMP0 inb in vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1386 as=0.1386 pd=1.5 ps=1.5

* pull-downs
* 2/0.5 outdrives the pull-up 5.5 times at ss, -20 C, vdd 3.6 V, vlogic 1.60 V
XMN1 qb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.66 as=0.37 pd=4.66 ps=2.37
XMN2 q inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.66 as=0.37 pd=4.66 ps=2.37

* cross-coupled pull-ups
* Narrow and 1.5 um long for a weak pull-up. A longer gate buys little ratio
* and its area loads the opposite node, which costs supply current.
XMP1 qb q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 nf=1 ad=0.1386 as=0.0777 pd=1.5 ps=0.79
XMP2 q qb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 nf=1 ad=0.1386 as=0.0777 pd=1.5 ps=0.79

* set, qb low while vlogic is absent
* Minimum size is enough, because its gate sits at vdd and not at vlogic, so it outdrives
* XMP1 several times even when the latch has powered up with qb high.
XMN5 qb set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1386 as=0.1386 pd=1.5 ps=1.5

* output inverters
* minimum size, 50 fF edges stay under 4 ns and the latch nodes see little load
XMN3 out qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1386 as=0.0777 pd=1.5 ps=0.79
XMP3 out qb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1386 as=0.0777 pd=1.5 ps=0.79
XMN4 outb q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1386 as=0.0777 pd=1.5 ps=0.79
XMP4 outb q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1386 as=0.0777 pd=1.5 ps=0.79

.ends ls_up
