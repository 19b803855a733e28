* nocdrv block bench
.include cells/nocdrv.sp
.include cells/bypass.sp
.include cells/mim_stack.sp
.include cells/balance.sp

.param period=5u

* supplies, the bypass on its own so that its current stays out of the driver's
Vvdd vdd 0 {vdd}
Vbypass_vdd bypass_vdd 0 {vdd}

* clock at vdd levels with the shifter's few-ns edges
Vclock ck 0 PULSE(0 {vdd} 1u 2n 2n {period/2-2n} {period})

* driver running, pd low, its outputs through current sensors
XDUT ck 0 phi1 phi2 vdd 0 nocdrv
Vsense1 phi1 phi1_load 0
Vsense2 phi2 phi2_load 0

* pump capacitors as pump_core wires them, each pumped node at its mean level in boost
* The nodes are fed through 100 Mohm, so they float through the clock edges as they do in the pump
* while no diode conducts, and the driver's edges are as fast as there.
Vnode1 level1 0 {0.5*vdd}
Vnode2 level2 0 {1.0*vdd}
Vnode3 level3 0 {1.7*vdd}
Vnode4 level4 0 {2.56*vdd}
Rnode1 level1 node1 100meg
Rnode2 level2 node2 100meg
Rnode3 level3 node3 100meg
Rnode4 level4 node4 100meg
Cnode1 node1 0 30f
Cnode2 node2 0 30f
Cnode3 node3 0 30f
Cnode4 node4 0 30f
XC1 node1 phi1s sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XC2 node2 phi2_load sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xstack3 node3 phi1_load c3mid stack_two
xstack4 node4 phi2_load c4low c4high stack_three

* bypass in boost, loading phi1 with its inputs
Vhold hold 0 0
xbypass phi1_load hold node1 phi1s switch_gate bypass_vdd 0 bypass

* bottom plates, inner plates and clock wiring, the strays of pump_core's estimate
CBP1 phi1s 0 15.1f
CBP2 phi2_load 0 59.7f
CBP3 phi1_load 0 42.2f
CP3 c3mid 0 17.7f
CP4L c4low 0 25.1f
CP4H c4high 0 25.1f

.option method=gear
.tran 1n 27u 0 1n uic

* dead times around the fourth falling and fifth rising clock edges
.meas tran phi1_fall when v(phi1)={vdd/2} fall=1 td=15u
.meas tran phi2_rise when v(phi2)={vdd/2} rise=1 td=15u
.meas tran phi2_fall when v(phi2)={vdd/2} fall=1 td=20u
.meas tran phi1_rise when v(phi1)={vdd/2} rise=1 td=20u
.meas tran dead12_ns param='(phi2_rise-phi1_fall)*1e9'
.meas tran dead21_ns param='(phi1_rise-phi2_fall)*1e9'
.meas tran dead_ns param='min(dead12_ns, dead21_ns)'

* edges of the heavier phase, 10 % to 90 %
.meas tran rise_time trig v(phi2) val={0.1*vdd} rise=1 td=15u targ v(phi2) val={0.9*vdd} rise=1 td=15u
.meas tran fall_time trig v(phi2) val={0.9*vdd} fall=1 td=20u targ v(phi2) val={0.1*vdd} fall=1 td=20u
.meas tran rise_ns param='rise_time*1e9'
.meas tran fall_ns param='fall_time*1e9'

* swing into the loads, a period's high and low
.meas tran phi1_high max v(phi1) from=21u to=26u
.meas tran phi1_low min v(phi1) from=21u to=26u
.meas tran phi2_high max v(phi2) from=21u to=26u
.meas tran phi2_low min v(phi2) from=21u to=26u
.meas tran swing_v param='min(phi1_high-phi1_low, phi2_high-phi2_low)'

* settled levels in mid-half, without the edges' overshoot, against vdd less 50 mV
.meas tran phi1_settled_high find v(phi1) at=23u
.meas tran phi1_settled_low find v(phi1) at=25.5u
.meas tran phi2_settled_high find v(phi2) at=25.5u
.meas tran phi2_settled_low find v(phi2) at=23u
.meas tran swing_margin_mv param='(min(phi1_settled_high-phi1_settled_low, phi2_settled_high-phi2_settled_low) - vdd + 0.05)*1e3'

* delay nodes and feedback nodes beyond the rails
.meas tran na1_max max v(xdut.na1) from=5u to=26u
.meas tran na1_min min v(xdut.na1) from=5u to=26u
.meas tran p7_max max v(xdut.p7) from=5u to=26u
.meas tran p7_min min v(xdut.p7) from=5u to=26u
.meas tran na2_max max v(xdut.na2) from=5u to=26u
.meas tran na2_min min v(xdut.na2) from=5u to=26u
.meas tran p9_max max v(xdut.p9) from=5u to=26u
.meas tran p9_min min v(xdut.p9) from=5u to=26u
.meas tran delay_over_mv param='max(max(max(na1_max, p7_max), na2_max), p9_max)*1e3 - vdd*1e3'
.meas tran delay_under_mv param='-min(min(min(na1_min, p7_min), na2_min), p9_min)*1e3'
.meas tran feedback_low_v min v(xdut.fb1) from=5u to=26u

* driver current less the charge that it delivers into its loads
* Each load's share is the charge that leaves through its sensor while its phase is high.
.meas tran vdd_current avg i(Vvdd) from=6u to=26u
.meas tran load1_charge integ i(Vsense1) from=21u to=23.5u
.meas tran load2_charge integ i(Vsense2) from=23.5u to=26u
.meas tran itotal_na param='-vdd_current*1e9'
.meas tran idriver_na param='(-vdd_current-(load1_charge+load2_charge)/period)*1e9'

.end
