* Output discharge switch
.subckt discharge out mid pd vdd vss

* Junction areas and perimeters are the drawn ones (layout/discharge.py), 0.29 um of
* diffusion on each side of the gate.

* upper device, gate on vdd, in its own deep n-well island on vdd
* p-well on mid keeps out's 12.2 V off the 10.5 V drain-to-body junction.
* 1/1 as the transfer diodes: the island and its junctions are theirs, and the long
* gate keeps the channel off at 9 V when mid climbs above vdd in power-up.
XMU out vdd mid mid sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lower device, the weak sink on pd
* 0.42/12 sinks 9.9 uA at ff, 85 C, 3.6 V and 5.8 uA at ss, -20 C, 3.0 V, so mid stays
* near vdd less a threshold at the start of a discharge and 150 pC drains in under 40 us.
XML mid pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends discharge
