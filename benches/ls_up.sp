* ls_up block bench
.include cells/ls_up.sp
.include cells/nocdrv.sp
.include cells/bypass.sp

.param period=5u

* supplies, one pair for each shifter so that each one's current reads apart
Vvdd_clock vdd_clock 0 {vdd}
Vvlogic_clock vlogic_clock 0 {vlogic}
Vvdd_hold vdd_hold 0 {vdd}
Vvlogic_hold vlogic_hold 0 {vlogic}

* the loads' own supply
Vload vload 0 {vdd}

* inputs through the driving cell's resistance
Vclock clock 0 PULSE(0 {vlogic} 1u 5n 5n {period/2-5n} {period})
Rclock clock in_clock 2k
Rhold clock in_hold 3k

* clock shifter into nocdrv's ck input, as in pump_core
XCLOCK in_clock 0 ck ckb vlogic_clock vdd_clock 0 ls_up
XCLOCKLOAD ck 0 phi1 phi2 vload 0 nocdrv
Cphi1 phi1 0 1.1p
Cphi2 phi2 0 2.1p

* hold shifter into bypass's hold input
* Toggled every period, so its delay and switching current read as the clock shifter's do.
XHOLD in_hold 0 hold holdb vlogic_hold vdd_hold 0 ls_up
XHOLDLOAD phi1 hold node1 phi1s switch_gate vload 0 bypass
Rnode1 node1 0 100k
Cphi1s phi1s 0 1.1p

* four periods
* Cap the step at 0.2 ns, because coarser steps miss part of the switching
* charge in the current averages (6 % low at 2 ns).
.option method=gear
.tran 0.1n 20u 0 0.2n uic

* delays in the third period, every output edge of both shifters
.meas tran ck_rise trig v(in_clock) val={vlogic/2} rise=1 td=10u targ v(ck) val={vdd/2} rise=1 td=10u
.meas tran ck_fall trig v(in_clock) val={vlogic/2} fall=1 td=10u targ v(ck) val={vdd/2} fall=1 td=10u
.meas tran ckb_rise trig v(in_clock) val={vlogic/2} fall=1 td=10u targ v(ckb) val={vdd/2} rise=1 td=10u
.meas tran ckb_fall trig v(in_clock) val={vlogic/2} rise=1 td=10u targ v(ckb) val={vdd/2} fall=1 td=10u
.meas tran hold_rise trig v(in_hold) val={vlogic/2} rise=1 td=10u targ v(hold) val={vdd/2} rise=1 td=10u
.meas tran hold_fall trig v(in_hold) val={vlogic/2} fall=1 td=10u targ v(hold) val={vdd/2} fall=1 td=10u
.meas tran holdb_rise trig v(in_hold) val={vlogic/2} fall=1 td=10u targ v(holdb) val={vdd/2} rise=1 td=10u
.meas tran holdb_fall trig v(in_hold) val={vlogic/2} rise=1 td=10u targ v(holdb) val={vdd/2} fall=1 td=10u
.meas tran clock_delay_ns param='max(max(ck_rise, ck_fall), max(ckb_rise, ckb_fall))*1e9'
.meas tran hold_delay_ns param='max(max(hold_rise, hold_fall), max(holdb_rise, holdb_fall))*1e9'
.meas tran delay_ns param='max(clock_delay_ns, hold_delay_ns)'

* supply currents over the third and fourth periods
* The load's gate charge comes from the shifter's own vdd, so nothing is subtracted.
.meas tran clock_vdd avg i(Vvdd_clock) from=10u to=20u
.meas tran clock_vlogic avg i(Vvlogic_clock) from=10u to=20u
.meas tran hold_vdd avg i(Vvdd_hold) from=10u to=20u
.meas tran hold_vlogic avg i(Vvlogic_hold) from=10u to=20u
.meas tran iclock_na param='-(clock_vdd+clock_vlogic)*1e9'
.meas tran ihold_na param='-(hold_vdd+hold_vlogic)*1e9'
.meas tran icell_na param='max(iclock_na, ihold_na)'

.end
