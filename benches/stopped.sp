* Stopped clock after a boost

.include ../cells/robustbiaspump.sp

* defaults for a run by hand, the corner's own values follow these
.param vdd=3.3 vlogic=1.8

* 600 clock periods, then the clock rests low from 3.0025 ms
.param T=5u tedge=5n tstart={T/2} trel={tstart + 0.75*T} periods=600

* supplies ramp from zero
VDD vdd 0 pwl(0 0 1u {vdd})
VLOGIC vlogic 0 pwl(0 0 1u {vlogic})

* clock and reset through a source resistance
VCLK clock_source 0 pulse(0 {vlogic} {tstart} {tedge} {tedge} {T/2-tedge} {T} {periods})
RCLK clock_source clk 1k
VRST reset_source 0 pwl(0 0 {trel} 0 {trel+tedge} {vlogic})
RRST reset_source rst_n 1k

* len = 1023, so hold stays low for the whole run
VLEN9 len9 0 {vlogic}
VLEN8 len8 0 {vlogic}
VLEN7 len7 0 {vlogic}
VLEN6 len6 0 {vlogic}
VLEN5 len5 0 {vlogic}
VLEN4 len4 0 {vlogic}
VLEN3 len3 0 {vlogic}
VLEN2 len2 0 {vlogic}
VLEN1 len1 0 {vlogic}
VLEN0 len0 0 {vlogic}

* en tied high, the pump always enabled
xdut clk rst_n vlogic len9 len8 len7 len6 len5 len4 len3 len2 len1 len0 out vdd vlogic 0 robustbiaspump

* sensor load
CLOAD out 0 10p
ILOAD out 0 10n

.option method=gear

.control
save out vdd i(vdd) i(vlogic) xdut.xcore.phi1 xdut.xcore.phi2 xdut.xcore.phi1s
tran 10n 3.3025m 0 100n uic

* boost level over the last 10 periods before the clock stops
let period = 5u
let stop = 3.0025m
let level_start = stop - 10*period
meas tran boost_v avg v(out) from=$&level_start to=$&stop

* supply currents and the output's fall over 20 periods, from 20 periods after the stop
let window_start = stop + 20*period
let window_end = stop + 40*period
meas tran stopped_vdd avg i(vdd) from=$&window_start to=$&window_end
meas tran stopped_vlogic avg i(vlogic) from=$&window_start to=$&window_end
meas tran out_start find v(out) at=$&window_start
meas tran out_end find v(out) at=$&window_end
meas tran phi1_rest find v(xdut.xcore.phi1) at=$&window_end
meas tran phi2_rest find v(xdut.xcore.phi2) at=$&window_end
meas tran phi1s_rest find v(xdut.xcore.phi1s) at=$&window_end
let stopped_na = -stopped_vdd*1e9
let stopped_vlogic_na = -stopped_vlogic*1e9
let out_fall_v_per_ms = (out_start - out_end)/(window_end - window_start)*1e-3

* what leaves out beside the sensor's 10 nA, from the fall on 10 pF
let out_other_na = out_fall_v_per_ms*1e3*10e-12*1e9 - 10
print stopped_na stopped_vlogic_na out_fall_v_per_ms out_other_na
.endc
