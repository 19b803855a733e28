* Transfer diode

.subckt xfer_diode a k
* drain-to-body junction in its own deep n-well, gate, source and p-well on the anode
* w=1: 1 nA steady drop 0.38 V at tt, the diode-connected channel adds to the junction in forward
* l=1: at ff, 85 C and 7 V reverse, l=0.5 leaks 1.3 nA through the channel, l=1 only 47 pA
XM1 k a a a sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends xfer_diode
