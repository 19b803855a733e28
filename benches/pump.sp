* Pump bench, boost, hold and reset runs

.include ../cells/robustbiaspump.sp

* defaults for a run by hand, the corner's own values follow these
.param vdd=3.3 vlogic=1.8

* clock period, edges and the release of rst_n 0.75 T into the first period
.param T=5u tedge=5n tstart={T/2} trel={tstart + 0.75*T}

* counter length and rst_n fall, changed between runs with alterparam
.param len=500 tfall=1

* supplies ramp from zero
VDD vdd 0 pwl(0 0 1u {vdd})
VLOGIC vlogic 0 pwl(0 0 1u {vlogic})

* clock and reset with real edges through a source resistance
VCLK clock_source 0 pulse(0 {vlogic} {tstart} {tedge} {tedge} {T/2-tedge} {T})
RCLK clock_source clk 1k
VRST reset_source 0 pwl(0 0 {trel} 0 {trel+tedge} {vlogic} {tfall} {vlogic} {tfall+tedge} 0)
RRST reset_source rst_n 1k

* static length pins
VLEN9 len9 0 {vlogic*(floor(len/512)-2*floor(len/1024))}
VLEN8 len8 0 {vlogic*(floor(len/256)-2*floor(len/512))}
VLEN7 len7 0 {vlogic*(floor(len/128)-2*floor(len/256))}
VLEN6 len6 0 {vlogic*(floor(len/64)-2*floor(len/128))}
VLEN5 len5 0 {vlogic*(floor(len/32)-2*floor(len/64))}
VLEN4 len4 0 {vlogic*(floor(len/16)-2*floor(len/32))}
VLEN3 len3 0 {vlogic*(floor(len/8)-2*floor(len/16))}
VLEN2 len2 0 {vlogic*(floor(len/4)-2*floor(len/8))}
VLEN1 len1 0 {vlogic*(floor(len/2)-2*floor(len/4))}
VLEN0 len0 0 {vlogic*(floor(len/1)-2*floor(len/2))}

* en tied high, the pump always enabled
xdut clk rst_n vlogic len9 len8 len7 len6 len5 len4 len3 len2 len1 len0 out vdd vlogic 0 robustbiaspump

* sensor load
CLOAD out 0 10p
ILOAD out 0 10n

.option method=gear

.control
set filetype=binary

* Save only the nets that the figures and the stress scan read: every terminal of every kit device,
* the stimuli and the supply currents. pump_core's inner nets are listed as extracted (xbypass_held)
* and as in the schematic (xbypass.held), since a name that a run lacks is passed over, and the
* post script stops on any device terminal that the raw file misses. A reset drops the list, so
* each run saves it again.
set saved = ( clk rst_n out vdd vlogic i(vdd) )
set saved = ( $saved xdut.ck xdut.ckb xdut.hold xdut.holdb xdut.pd xdut.pdb xdut.dmid )
set saved = ( $saved xdut.clock_in xdut.hold_in xdut.discharge_in )
set saved = ( $saved xdut.n1 xdut.n2 xdut.n3 xdut.n4 xdut.c3mid xdut.c4low xdut.c4high )
set saved = ( $saved xdut.xshiftclock.inb xdut.xshiftclock.q xdut.xshiftclock.qb )
set saved = ( $saved xdut.xshifthold.inb xdut.xshifthold.q xdut.xshifthold.qb )
set saved = ( $saved xdut.xshiftdown.inb xdut.xshiftdown.q xdut.xshiftdown.qb )
set saved = ( $saved xdut.absent xdut.xpresence.seen )
set saved = ( $saved xdut.xcore.phi1 xdut.xcore.phi2 xdut.xcore.phi1s xdut.xcore.switch_gate )
set saved = ( $saved xdut.xcore.xbypass_phi1b xdut.xcore.xbypass_held xdut.xcore.xbypass_holdb )
set saved = ( $saved xdut.xcore.xbypass_phi1sb xdut.xcore.xbypass_x5 xdut.xcore.xbypass_y1 )
set saved = ( $saved xdut.xcore.xbypass_y2 xdut.xcore.xbypass_y3 xdut.xcore.xbypass_y4 )
set saved = ( $saved xdut.xcore.xbypass.phi1b xdut.xcore.xbypass.held xdut.xcore.xbypass.holdb )
set saved = ( $saved xdut.xcore.xbypass.phi1sb xdut.xcore.xbypass.x5 xdut.xcore.xbypass.y1 )
set saved = ( $saved xdut.xcore.xbypass.y2 xdut.xcore.xbypass.y3 xdut.xcore.xbypass.y4 )
set saved = ( $saved xdut.xcore.xclock_ckb xdut.xcore.xclock_a1 xdut.xcore.xclock_a2 )
set saved = ( $saved xdut.xcore.xclock_b1 xdut.xcore.xclock_b2 xdut.xcore.xclock_fb1 xdut.xcore.xclock_fb2 )
set saved = ( $saved xdut.xcore.xclock_na1 xdut.xcore.xclock_na2 xdut.xcore.xclock_p7 xdut.xcore.xclock_p9 )
set saved = ( $saved xdut.xcore.xclock_x1 xdut.xcore.xclock_x2 xdut.xcore.xclock_w1 xdut.xcore.xclock_w2 )
set saved = ( $saved xdut.xcore.xclock.ckb xdut.xcore.xclock.a1 xdut.xcore.xclock.a2 )
set saved = ( $saved xdut.xcore.xclock.b1 xdut.xcore.xclock.b2 xdut.xcore.xclock.fb1 xdut.xcore.xclock.fb2 )
set saved = ( $saved xdut.xcore.xclock.na1 xdut.xcore.xclock.na2 xdut.xcore.xclock.p7 xdut.xcore.xclock.p9 )
set saved = ( $saved xdut.xcore.xclock.x1 xdut.xcore.xclock.x2 xdut.xcore.xclock.w1 xdut.xcore.xclock.w2 )
set saved = ( $saved @d.xdut.xjunctions.xj1.dsky130_fd_pr__model__parasitic__diode_ps2dn[id] )

* hold run first: the d_cosim shim keeps its last reported output across a reset, so a
* len = 0 run after a run that ends in hold would never report its high level

* hold run, len = 0 from power-up, 500 periods
alterparam len=0
reset
save $saved
tran 10n 2.51m 0 100n uic
write hold.raw
let logic_half = v(vlogic)[length(v(vlogic)) - 1]/2
let supply_half = v(vdd)[length(v(vdd)) - 1]/2
meas tran t_clock1 when v(clk)=$&logic_half rise=1
meas tran t_clock2 when v(clk)=$&logic_half rise=2
let period = t_clock2 - t_clock1
meas tran t_release when v(rst_n)=$&logic_half rise=1
meas tran hold_gate_v find v(xdut.xcore.switch_gate) at=$&t_release
let window_end = t_release + 499*period
let level_start = window_end - 10*period
let current_start = window_end - 20*period
meas tran hold_v avg v(out) from=$&level_start to=$&window_end
meas tran hold_supply avg i(vdd) from=$&current_start to=$&window_end
meas tran hold_node1_v max v(xdut.n1) from=$&current_start to=$&window_end
let hold_ua = -hold_supply*1e6
print hold_ua
set hold_level = "$&hold_v"
set clock_period = "$&period"
set logic_threshold = "$&logic_half"
set supply_threshold = "$&supply_half"

* boost run, len = 500, 600 periods
alterparam len=500
reset
save $saved
tran 10n 3.01m 0 100n uic
write boost.raw
meas tran t_release when v(rst_n)=$logic_threshold rise=1

* boost windows end a period before the programmed change
let window_end = t_release + 499*$clock_period
let level_start = window_end - 10*$clock_period
let ripple_start = window_end - 2*$clock_period
let current_start = window_end - 20*$clock_period
let drift_start = window_end - 60*$clock_period
let drift_end = window_end - 50*$clock_period
meas tran boost_v avg v(out) from=$&level_start to=$&window_end
meas tran boost_pp pp v(out) from=$&ripple_start to=$&window_end
meas tran boost_supply avg i(vdd) from=$&current_start to=$&window_end
meas tran early_v avg v(out) from=$&drift_start to=$&drift_end
meas tran node1_low_v min v(xdut.n1) from=$&ripple_start to=$&window_end
meas tran dnw1_current avg @d.xdut.xjunctions.xj1.dsky130_fd_pr__model__parasitic__diode_ps2dn[id] from=$&current_start to=$&window_end
let ripple_mv = boost_pp*1e3
let boost_ua = -boost_supply*1e6
let drift_mv = (boost_v - early_v)*1e3
let dnw1_na = dnw1_current*1e9
let hold_ratio = $hold_level/boost_v
print ripple_mv boost_ua drift_mv dnw1_na hold_ratio

* settling from the release to 90 % of the boost level
let level_90 = 0.9*boost_v
meas tran t_settle when v(out)=$&level_90 rise=1
let settle_periods = (t_settle - t_release)/$clock_period
print settle_periods

* bypass engagement against the programmed count
* Take the gate's last rise: the shifters can pulse it during the supply ramp, before they
* resolve, while node 1 still sits at vss.
meas tran boost_gate_v find v(xdut.xcore.switch_gate) at=$&t_release
meas tran t_switch when v(xdut.xcore.switch_gate)=$supply_threshold rise=last
* Read node 1 at the crossing itself, because $&t_switch carries only six digits, 1 ns on a
* 2.5 ms time, while node 1 falls with phi1s.
meas tran switch_node1_v find v(xdut.n1) when v(xdut.xcore.switch_gate)=$supply_threshold rise=last
let switch_error_periods = (t_switch - t_release)/$clock_period - 500
print switch_error_periods

* reset run, len = 3, rst_n falls 0.25 T into period 20 while phi1 is high
* The switch must open only after phi1 has fallen, so reset_open_lag_ns is positive.
alterparam len=3
alterparam tfall=103.75u
reset
save $saved
tran 10n 150u 0 100n uic
write reset.raw
meas tran t_fall when v(rst_n)=$logic_threshold fall=1
meas tran t_phi1_low when v(xdut.xcore.phi1)=$supply_threshold fall=1 td=$&t_fall
meas tran t_open when v(xdut.xcore.switch_gate)=$supply_threshold fall=1 td=$&t_fall
let reset_open_lag_ns = (t_open - t_phi1_low)*1e9
print reset_open_lag_ns
.endc
