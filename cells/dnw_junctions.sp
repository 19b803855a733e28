* Deep n-well junctions of the pump core's islands

* Simulation only. Magic extracts a plain deep n-well as area capacitance and not as a diode, so these
* stay out of pump_core and are attached at its ports, for the schematic and the extraction alike.
* Every island of layout/diode_row.py is drawn 6 um by 6 um (36 um2, 24 um). D0's sits on vss and has
* no junction. The balance islands of the two lowest stack units sit on phi1 and phi2, which nocdrv
* drives, so their picoamps of leakage are left out and the extraction keeps their capacitance.

* The kit's sidewall charge in this diode stops ngspice with a timestep too small once the counter's
* XSPICE elements force trtol to 1, so each well is given as an equivalent area with no perimeter:
* 36 um2 plus 24 um times jsw/js (13.29 um), which keeps the forward current exact. That area gives
* 3.6 to 5.1 fF less than the drawn well between 3 V and 10 V of reverse bias, so 4 fF is added back.
.subckt dnw_junctions n1 n2 n3 n4 c3mid c4low c4high vss
XJ1 vss n1 sky130_fd_pr__model__parasitic__diode_ps2dn area=355 perim=0
XJ2 vss n2 sky130_fd_pr__model__parasitic__diode_ps2dn area=355 perim=0
XJ3 vss n3 sky130_fd_pr__model__parasitic__diode_ps2dn area=355 perim=0
XJ4 vss n4 sky130_fd_pr__model__parasitic__diode_ps2dn area=355 perim=0
CSW1 n1 vss 4f
CSW2 n2 vss 4f
CSW3 n3 vss 4f
CSW4 n4 vss 4f

* balance islands on the stacks' inner plates, leaking one way into the substrate
XJ3M vss c3mid sky130_fd_pr__model__parasitic__diode_ps2dn area=355 perim=0
XJ4L vss c4low sky130_fd_pr__model__parasitic__diode_ps2dn area=355 perim=0
XJ4H vss c4high sky130_fd_pr__model__parasitic__diode_ps2dn area=355 perim=0
CSW3M c3mid vss 4f
CSW4L c4low vss 4f
CSW4H c4high vss 4f
.ends dnw_junctions

* Island of the discharge switch's upper device, drawn 6 um by 6 um as the pump core's. Its p-well
* (mid) is the 3.94 um square inside the n-well ring, 15.52 um2 and 15.76 um, given as 23.47 um2
* with no perimeter as above.
* The kit's pw2dn subcircuit stops every transient on mid with a timestep too small, because its
* 0.9 nohm series resistance on so weak a node swamps the current balance in double precision. The
* junction is therefore a plain diode with the kit's pw2dn saturation current, emission coefficient,
* temperature terms, zero-bias capacitance and breakdown, and no series resistance, as in the kit's own
* pw2dn_noresistor model, which the corner library does not load.
.subckt discharge_junctions mid vdd vss
DPW mid vdd pw2dn_island
XJDN vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=355 perim=0
CSWDN vdd vss 4f
.model pw2dn_island d is=3.45e-28 n=1.0791 eg=1.17 xti=3 cjo=7f m=0.34 vj=0.59 bv=16.38 ibv=1e-3 tnom=30
.ends discharge_junctions
