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
* (mid) is the 3.94 um square inside the n-well ring, 15.52 um2 and 15.76 um. The deep n-well sits
* on vdd, a stiff node, so both junctions keep their drawn area and perimeter.
.subckt discharge_junctions mid vdd vss
* The kit's diode has 0.9 nohm in series, and on a node as weak as mid that conductance hides
* microamps of error in double precision (the transient then stalls with mid near vdd less a
* threshold). 1 kohm of p-well resistance in series keeps mid's current balance exact.
RPW mid pwell 1k
XJPW pwell vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=23.47 perim=0
XJDN vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=355 perim=0
.ends discharge_junctions
