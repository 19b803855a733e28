* Two-phase non-overlap clock driver

.subckt nocdrv ck pd phi1 phi2 vdd vss

* clock inversion
XMP0 ckb ck vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN0 ckb ck vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* phase 1 gate, NOR of ckb, the delayed phi2 and pd
* the feedback gate sits between the power-down device and the clock input, so the output's swing
* couples into the fast clock input and not into the weakly driven feedback node
* l=1 limits crowbar while fb2 falls slowly
* The power-down device is static and sits at the rail end, where w1 stays at vdd in operation.
* Its 1/0.5 adds about half an l=1 device to the pull-up, which only delays the phase's rise.
XMP1C w1 pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1A x1 fb2 w1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1B a1 ckb x1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1A a1 ckb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN1B a1 fb2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* holds a1 low in power-down against nothing but leakage, so the smallest device
XMN1C a1 pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* phase 2 gate, NOR of ck, the delayed phi1 and pd, as phase 1
XMP2C w2 pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2A x2 fb1 w2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2B a2 ck x2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2A a2 ck vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN2B a2 fb1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN2C a2 pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* phase 1 driver, taper of 4
XMP3 b1 a1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 b1 a1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1 pF of C3 and the bypass input, about 10 ns edges
XMP4 phi1 b1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 phi1 b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 2 driver, taper of 4
XMP5 b2 a2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5 b2 a2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2 pF of C2 and C4
XMP6 phi2 b2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN6 phi2 b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phi1 fall delay, sets the dead time before phi2
* The 0.42/20 PMOS is a resistor with its gate on vss, fed from vdd by a small switch. Driven at its
* gate by phi1, it coupled each phi1 edge into na1 (-0.65 V to 4.14 V at ss, -20 C, 3.6 V).
* The switch takes a1, two stages ahead of phi1, so the resistor's channel forms while XMN7 still
* holds na1; na1 still dips about 0.35 V below vss as XMN7 lets go.
XMP7 p7 a1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR7 na1 vss p7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN7 na1 phi1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMC7 vdd na1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3.1 l=3.1 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78
* l=1 holds fb1 against kicks from the NOR's output, and keeps crowbar on the slow input edge small
XMP8 fb1 na1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN8 fb1 na1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* phi2 fall delay, same as phase 1
XMP9 p9 a2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR9 na2 vss p9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN9 na2 phi2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMC9 vdd na2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3.1 l=3.1 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78
XMP10 fb2 na2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN10 fb2 na2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends nocdrv
