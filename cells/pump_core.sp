* Dickson pump core, four stages with stage-1 bypass

.subckt pump_core ck hold pd out n1 n2 n3 n4 c3mid c4low c4high vdd vss

* clocks
* phi1s is phi1 gated by the latched hold, so phi1 resting low in power-down holds it low in
* either state of the latch, and the bypass block needs no power-down input of its own.
xclock ck pd phi1 phi2 vdd vss nocdrv
xbypass phi1 hold n1 phi1s switch_gate vdd vss bypass

* transfer diodes D0 to D4
xd0 vss n1 xfer_diode
xd1 n1 n2 xfer_diode
xd2 n2 n3 xfer_diode
xd3 n3 n4 xfer_diode
xd4 n4 out xfer_diode

* pump capacitors, top plate (c0) on the node, bottom plate on the clock
* C = 1 pF a stage: 22.4 um square at 2 fF/um2; 4 Io/(f C) costs only 0.2 V of boost
XC1 n1 phi1s sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XC2 n2 phi2 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* C3 is two 2 pF units in series, C4 three 3 pF units, each with its balancing elements
xstack3 n3 phi1 c3mid stack_two
xstack4 n4 phi2 c4low c4high stack_three
.ends pump_core
