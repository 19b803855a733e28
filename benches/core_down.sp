* pump_core in power-down with out discharged
.include cells/dnw_junctions.sp

.param period=5u

* one core a case, each on its own supply, pd at vdd from the start
* The counter holds hold low in power-down, and ck may rest either way or keep running. The last
* case raises hold, so that the bypass latch sits in its other state while phi1 rests low.
* The 100 kohm on out stands in for the discharge switch.
* ck stopped low
Vvdd_low vdd_low 0 {vdd}
Vclock_low ck_low 0 0
Vhold_low hold_low 0 0
xlow ck_low hold_low vdd_low out_low n1_low n2_low n3_low n4_low c3mid_low c4low_low c4high_low vdd_low 0 pump_core
xjunctions_low n1_low n2_low n3_low n4_low c3mid_low c4low_low c4high_low 0 dnw_junctions
Cload_low out_low 0 10p
Rdischarge_low out_low 0 100k

* ck stopped high
Vvdd_high vdd_high 0 {vdd}
Vclock_high ck_high 0 {vdd}
Vhold_high hold_high 0 0
xhigh ck_high hold_high vdd_high out_high n1_high n2_high n3_high n4_high c3mid_high c4low_high c4high_high vdd_high 0 pump_core
xjunctions_high n1_high n2_high n3_high n4_high c3mid_high c4low_high c4high_high 0 dnw_junctions
Cload_high out_high 0 10p
Rdischarge_high out_high 0 100k

* ck running
Vvdd_run vdd_run 0 {vdd}
Vclock_run ck_run 0 PULSE(0 {vdd} 1u 3n 3n {period/2-3n} {period})
Vhold_run hold_run 0 0
xrun ck_run hold_run vdd_run out_run n1_run n2_run n3_run n4_run c3mid_run c4low_run c4high_run vdd_run 0 pump_core
xjunctions_run n1_run n2_run n3_run n4_run c3mid_run c4low_run c4high_run 0 dnw_junctions
Cload_run out_run 0 10p
Rdischarge_run out_run 0 100k

* ck stopped low, hold high
Vvdd_held vdd_held 0 {vdd}
Vclock_held ck_held 0 0
Vhold_held hold_held 0 {vdd}
xheld ck_held hold_held vdd_held out_held n1_held n2_held n3_held n4_held c3mid_held c4low_held c4high_held vdd_held 0 pump_core
xjunctions_held n1_held n2_held n3_held n4_held c3mid_held c4low_held c4high_held 0 dnw_junctions
Cload_held out_held 0 10p
Rdischarge_held out_held 0 100k

* 24 periods, the last 20 measured
.option method=gear
.tran 10n 120u 0 10n uic

* phases at rest
.meas tran phi1_low max v(xlow.phi1) from=20u to=120u
.meas tran phi2_low max v(xlow.phi2) from=20u to=120u
.meas tran phi1s_low max v(xlow.phi1s) from=20u to=120u
.meas tran phi1_high max v(xhigh.phi1) from=20u to=120u
.meas tran phi2_high max v(xhigh.phi2) from=20u to=120u
.meas tran phi1s_high max v(xhigh.phi1s) from=20u to=120u
.meas tran phi1_run max v(xrun.phi1) from=20u to=120u
.meas tran phi2_run max v(xrun.phi2) from=20u to=120u
.meas tran phi1s_run max v(xrun.phi1s) from=20u to=120u
.meas tran phi1_held max v(xheld.phi1) from=20u to=120u
.meas tran phi2_held max v(xheld.phi2) from=20u to=120u
.meas tran phi1s_held max v(xheld.phi1s) from=20u to=120u
.meas tran phase_max_mv param='max(max(max(max(max(max(max(max(max(max(max(phi1_low, phi2_low), phi1s_low), phi1_high), phi2_high), phi1s_high), phi1_run), phi2_run), phi1s_run), phi1_held), phi2_held), phi1s_held)*1e3'

* forward bias of every transfer diode and balance element, anode less cathode
.meas tran d0_low max par('v(0)-v(n1_low)') from=20u to=120u
.meas tran d1_low max par('v(n1_low)-v(n2_low)') from=20u to=120u
.meas tran d2_low max par('v(n2_low)-v(n3_low)') from=20u to=120u
.meas tran d3_low max par('v(n3_low)-v(n4_low)') from=20u to=120u
.meas tran d4_low max par('v(n4_low)-v(out_low)') from=20u to=120u
.meas tran b3a_low max par('v(xlow.phi1)-v(c3mid_low)') from=20u to=120u
.meas tran b3b_low max par('v(c3mid_low)-v(n3_low)') from=20u to=120u
.meas tran b4a_low max par('v(xlow.phi2)-v(c4low_low)') from=20u to=120u
.meas tran b4b_low max par('v(c4low_low)-v(c4high_low)') from=20u to=120u
.meas tran b4c_low max par('v(c4high_low)-v(n4_low)') from=20u to=120u
.meas tran forward_low_mv param='max(max(max(max(max(max(max(max(max(d0_low, d1_low), d2_low), d3_low), d4_low), b3a_low), b3b_low), b4a_low), b4b_low), b4c_low)*1e3'
.meas tran d0_high max par('v(0)-v(n1_high)') from=20u to=120u
.meas tran d1_high max par('v(n1_high)-v(n2_high)') from=20u to=120u
.meas tran d2_high max par('v(n2_high)-v(n3_high)') from=20u to=120u
.meas tran d3_high max par('v(n3_high)-v(n4_high)') from=20u to=120u
.meas tran d4_high max par('v(n4_high)-v(out_high)') from=20u to=120u
.meas tran b3a_high max par('v(xhigh.phi1)-v(c3mid_high)') from=20u to=120u
.meas tran b3b_high max par('v(c3mid_high)-v(n3_high)') from=20u to=120u
.meas tran b4a_high max par('v(xhigh.phi2)-v(c4low_high)') from=20u to=120u
.meas tran b4b_high max par('v(c4low_high)-v(c4high_high)') from=20u to=120u
.meas tran b4c_high max par('v(c4high_high)-v(n4_high)') from=20u to=120u
.meas tran forward_high_mv param='max(max(max(max(max(max(max(max(max(d0_high, d1_high), d2_high), d3_high), d4_high), b3a_high), b3b_high), b4a_high), b4b_high), b4c_high)*1e3'
.meas tran d0_run max par('v(0)-v(n1_run)') from=20u to=120u
.meas tran d1_run max par('v(n1_run)-v(n2_run)') from=20u to=120u
.meas tran d2_run max par('v(n2_run)-v(n3_run)') from=20u to=120u
.meas tran d3_run max par('v(n3_run)-v(n4_run)') from=20u to=120u
.meas tran d4_run max par('v(n4_run)-v(out_run)') from=20u to=120u
.meas tran b3a_run max par('v(xrun.phi1)-v(c3mid_run)') from=20u to=120u
.meas tran b3b_run max par('v(c3mid_run)-v(n3_run)') from=20u to=120u
.meas tran b4a_run max par('v(xrun.phi2)-v(c4low_run)') from=20u to=120u
.meas tran b4b_run max par('v(c4low_run)-v(c4high_run)') from=20u to=120u
.meas tran b4c_run max par('v(c4high_run)-v(n4_run)') from=20u to=120u
.meas tran forward_run_mv param='max(max(max(max(max(max(max(max(max(d0_run, d1_run), d2_run), d3_run), d4_run), b3a_run), b3b_run), b4a_run), b4b_run), b4c_run)*1e3'
.meas tran d0_held max par('v(0)-v(n1_held)') from=20u to=120u
.meas tran d1_held max par('v(n1_held)-v(n2_held)') from=20u to=120u
.meas tran d2_held max par('v(n2_held)-v(n3_held)') from=20u to=120u
.meas tran d3_held max par('v(n3_held)-v(n4_held)') from=20u to=120u
.meas tran d4_held max par('v(n4_held)-v(out_held)') from=20u to=120u
.meas tran b3a_held max par('v(xheld.phi1)-v(c3mid_held)') from=20u to=120u
.meas tran b3b_held max par('v(c3mid_held)-v(n3_held)') from=20u to=120u
.meas tran b4a_held max par('v(xheld.phi2)-v(c4low_held)') from=20u to=120u
.meas tran b4b_held max par('v(c4low_held)-v(c4high_held)') from=20u to=120u
.meas tran b4c_held max par('v(c4high_held)-v(n4_held)') from=20u to=120u
.meas tran forward_held_mv param='max(max(max(max(max(max(max(max(max(d0_held, d1_held), d2_held), d3_held), d4_held), b3a_held), b3b_held), b4a_held), b4b_held), b4c_held)*1e3'
.meas tran forward_max_mv param='max(max(max(forward_low_mv, forward_high_mv), forward_run_mv), forward_held_mv)'

* supply current over 20 periods
.meas tran vdd_low avg i(Vvdd_low) from=20u to=120u
.meas tran vdd_low_na param='-vdd_low*1e9'
.meas tran vdd_high avg i(Vvdd_high) from=20u to=120u
.meas tran vdd_high_na param='-vdd_high*1e9'
.meas tran vdd_run avg i(Vvdd_run) from=20u to=120u
.meas tran vdd_run_na param='-vdd_run*1e9'
.meas tran vdd_held avg i(Vvdd_held) from=20u to=120u
.meas tran vdd_held_na param='-vdd_held*1e9'
.meas tran vdd_max_na param='max(max(max(vdd_low_na, vdd_high_na), vdd_run_na), vdd_held_na)'

.end
