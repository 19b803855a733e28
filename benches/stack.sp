* MIM stack bench, inner plates offset

.include cells/mim_stack.sp
.include cells/balance.sp

* C3 and C4 stack voltages in steady boost, scaled from the ff pump run (6.1 V and 9.2 V at 3.6 V)
.param stack3={1.70*vdd} stack4={2.56*vdd}

* The clocks are stopped here. Each stack sits between a grounded bottom and a DC top node,
* which is what it sees on average in steady boost.
VTOP3 top3 0 {stack3}
VTOP4 top4 0 {stack4}

* stacks as pump_core holds them
xstack3 top3 0 mid3 stack_two
xstack4 top4 0 low4 high4 stack_three

* inner plate strays to substrate, as extracted from the drawn core
* (met3 plate, strap, track and the balance island's deep n-well)
CP3 mid3 0 32.7f
CP4L low4 0 35.9f
CP4H high4 0 36.1f

* deep n-well junctions of the balance islands on the inner plates, as in dnw_junctions
* Their leakage into the substrate is one-sided and shifts each stack's split.
XJ3M 0 mid3 sky130_fd_pr__model__parasitic__diode_ps2dn area=355 perim=0
XJ4L 0 low4 sky130_fd_pr__model__parasitic__diode_ps2dn area=355 perim=0
XJ4H 0 high4 sky130_fd_pr__model__parasitic__diode_ps2dn area=355 perim=0

* MIM leakage at a 5:1 ratio, 5 fA in the lower units and 1 fA in the upper ones
* The kit's MIM model has no leakage, so these stand for it.
ILEAK3A mid3 0 5f
ILEAK3B top3 mid3 1f
ILEAK4A low4 0 5f
ILEAK4B high4 low4 1f
ILEAK4C top4 high4 1f

* Start with the inner plates offset so that one unit of each stack holds 5.1 V, unless a row
* gives its own start. The start is an operating point held at these levels, not uic, because
* uic leaves the devices' inner body nodes at 0 V and their first step moves the plates by volts.
.param mid3_start=5.1 low4_start=5.1 high4_start={5.1 + (stack4 - 5.1)/2}
.ic v(mid3)={mid3_start} v(low4)={low4_start} v(high4)={high4_start}

.option method=gear
.tran 100u 300m 0 1m

* unit voltages after 300 ms
.meas tran unit3a find v(mid3) at=300m
.meas tran unit3b find par('v(top3)-v(mid3)') at=300m
.meas tran unit4a find v(low4) at=300m
.meas tran unit4b find par('v(high4)-v(low4)') at=300m
.meas tran unit4c find par('v(top4)-v(high4)') at=300m
.meas tran settled_stress_ratio param='max(max(max(unit3a, unit3b), max(unit4a, unit4b)), unit4c)/5.0'
.meas tran start_unit_v find par('max(max(v(mid3), v(top3)-v(mid3)), max(max(v(low4), v(high4)-v(low4)), v(top4)-v(high4)))') at=0
.meas tran split_error_mv param='1e3*max(abs(unit3a - stack3/2), max(abs(unit4a - stack4/3), abs(unit4c - stack4/3)))'

* time for the offset units to fall below 4.0 V, 80 % of their rating
.meas tran recovery3 when v(mid3)=4.0 fall=1
.meas tran recovery4 when v(low4)=4.0 fall=1

* balancing current drawn from the top of each stack
.meas tran string3_pa find par('-i(VTOP3)*1e12') at=300m
.meas tran string4_pa find par('-i(VTOP4)*1e12') at=300m

.end
