* vlogic presence latch start-up
.include cells/presence.sp
.include cells/ls_up.sp

.option method=gear

* defaults for a run by hand
.param vdd=3.3 vlogic=1.8

* vdd ramp, and vlogic's own ramp and start
* present=0 leaves vlogic at 0 V.
.param ramp=1u supply_start=0 logic_ramp=1u logic_start=0 present=1
Vvdd vdd 0 pulse(0 {vdd} {supply_start} {ramp} {ramp} 1 2)
Vvlogic vlogic 0 pulse(0 {present*vlogic} {logic_start} {logic_ramp} {logic_ramp} 1 2)

XDUT vlogic absent vdd 0 presence

* shifters as in the top level, their inputs through the driving cells' resistance
* The counter's outputs follow vlogic with en low: the clock and hold rest low and discharge is high.
Rclock clock_in 0 3k
Rhold hold_in 0 3k
Edown discharge_drive 0 vlogic 0 1
Rdown discharge_drive discharge_in 3k
XCLOCK clock_in absent ck ckb vlogic vdd 0 ls_up
XHOLD hold_in absent hold holdb vlogic vdd 0 ls_up
XDOWN discharge_in absent pd pdb vlogic vdd 0 ls_up

.control
set filetype=binary
set saved = ( vdd vlogic absent xdut.seen ck hold pd i(vvdd) )

* Run each supply order on both ramps, 300 us past the last ramp's end.
* On the slow ramp the latch decides near vdd = 0.9 V. A step limit of 25 us there let the
* solver jump past the decision and land in either state, and 1 us gives the same levels as 0.25 us.
* 1us ramp, vlogic absent
alterparam ramp=1u
alterparam present=0
alterparam supply_start=0
alterparam logic_start=0
alterparam logic_ramp=1u
reset
save $saved
tran 2n 301u 0 50n uic
write absent_1us.raw

* 1us ramp, vlogic up before vdd
alterparam ramp=1u
alterparam present=1
alterparam supply_start=10u
alterparam logic_start=0
alterparam logic_ramp=1u
reset
save $saved
tran 2n 311u 0 50n uic
write before_1us.raw

* 1us ramp, vlogic with vdd
alterparam ramp=1u
alterparam present=1
alterparam supply_start=0
alterparam logic_start=0
alterparam logic_ramp=1u
reset
save $saved
tran 2n 301u 0 50n uic
write with_1us.raw

* 1us ramp, vlogic 200 us after vdd
alterparam ramp=1u
alterparam present=1
alterparam supply_start=0
alterparam logic_start=200u
alterparam logic_ramp=1u
reset
save $saved
tran 2n 501u 0 50n uic
write after_1us.raw

* 500us ramp, vlogic absent
alterparam ramp=500u
alterparam present=0
alterparam supply_start=0
alterparam logic_start=0
alterparam logic_ramp=500u
reset
save $saved
tran 2n 800u 0 1u uic
write absent_500us.raw

* 500us ramp, vlogic up before vdd
alterparam ramp=500u
alterparam present=1
alterparam supply_start=10u
alterparam logic_start=0
alterparam logic_ramp=1u
reset
save $saved
tran 2n 810u 0 1u uic
write before_500us.raw

* 500us ramp, vlogic with vdd
alterparam ramp=500u
alterparam present=1
alterparam supply_start=0
alterparam logic_start=0
alterparam logic_ramp=500u
reset
save $saved
tran 2n 800u 0 1u uic
write with_500us.raw

* 500us ramp, vlogic 200 us after vdd
alterparam ramp=500u
alterparam present=1
alterparam supply_start=0
alterparam logic_start=200u
alterparam logic_ramp=500u
reset
save $saved
tran 2n 1000u 0 1u uic
write after_500us.raw
.endc

.end
