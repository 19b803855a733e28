* Power-down bench, discharge from boost with restart, and en falling as the clock stops

.include ../cells/robustbiaspump.sp

* defaults for a run by hand, the corner's own values follow these
.param vdd=3.3 vlogic=1.8

* clock period, edges and the release of rst_n 0.75 T into the first period
.param period=5u tedge=5n tstart={period/2} trel={tstart + 0.75*period}

* down run: boost with len = 500, en low from 0.25 T into period 400 for about 200 us,
* len = 3 while en is low, en high again 0.25 T after a falling clock edge
.param len=500 len_restart=3
.param toff={tstart + 400.25*period} tlen={tstart + 420*period} ton={tstart + 440.75*period}

* clock pulses and the level it rests at once they end, changed for the stop run
.param pulses=1000 rest=0

* supplies ramp from zero
VDD vdd 0 pwl(0 0 1u {vdd})
VLOGIC vlogic 0 pwl(0 0 1u {vlogic})

* Add a step to the last pulse's falling edge to stop the clock high, since PULSE ends low.
VCLK clock_source clock_stop pulse(0 {vlogic} {tstart} {tedge} {tedge} {period/2-tedge} {period} {pulses})
VSTOP clock_stop 0 pwl(0 0 {tstart + (pulses-0.5)*period} 0 {tstart + (pulses-0.5)*period + tedge} {rest*vlogic})
RCLK clock_source clk 1k

* reset released once, enable with the supply, then low from toff to ton
VRST reset_source 0 pwl(0 0 {trel} 0 {trel+tedge} {vlogic})
RRST reset_source rst_n 1k
VEN enable_source 0 pwl(0 0 1u {vlogic} {toff} {vlogic} {toff+tedge} 0 {ton} 0 {ton+tedge} {vlogic})
REN enable_source en 1k

* length pins, len until tlen and len_restart after it
VLEN9 len9 0 pwl(0 {vlogic*(floor(len/512)-2*floor(len/1024))} {tlen} {vlogic*(floor(len/512)-2*floor(len/1024))} {tlen+tedge} {vlogic*(floor(len_restart/512)-2*floor(len_restart/1024))})
VLEN8 len8 0 pwl(0 {vlogic*(floor(len/256)-2*floor(len/512))} {tlen} {vlogic*(floor(len/256)-2*floor(len/512))} {tlen+tedge} {vlogic*(floor(len_restart/256)-2*floor(len_restart/512))})
VLEN7 len7 0 pwl(0 {vlogic*(floor(len/128)-2*floor(len/256))} {tlen} {vlogic*(floor(len/128)-2*floor(len/256))} {tlen+tedge} {vlogic*(floor(len_restart/128)-2*floor(len_restart/256))})
VLEN6 len6 0 pwl(0 {vlogic*(floor(len/64)-2*floor(len/128))} {tlen} {vlogic*(floor(len/64)-2*floor(len/128))} {tlen+tedge} {vlogic*(floor(len_restart/64)-2*floor(len_restart/128))})
VLEN5 len5 0 pwl(0 {vlogic*(floor(len/32)-2*floor(len/64))} {tlen} {vlogic*(floor(len/32)-2*floor(len/64))} {tlen+tedge} {vlogic*(floor(len_restart/32)-2*floor(len_restart/64))})
VLEN4 len4 0 pwl(0 {vlogic*(floor(len/16)-2*floor(len/32))} {tlen} {vlogic*(floor(len/16)-2*floor(len/32))} {tlen+tedge} {vlogic*(floor(len_restart/16)-2*floor(len_restart/32))})
VLEN3 len3 0 pwl(0 {vlogic*(floor(len/8)-2*floor(len/16))} {tlen} {vlogic*(floor(len/8)-2*floor(len/16))} {tlen+tedge} {vlogic*(floor(len_restart/8)-2*floor(len_restart/16))})
VLEN2 len2 0 pwl(0 {vlogic*(floor(len/4)-2*floor(len/8))} {tlen} {vlogic*(floor(len/4)-2*floor(len/8))} {tlen+tedge} {vlogic*(floor(len_restart/4)-2*floor(len_restart/8))})
VLEN1 len1 0 pwl(0 {vlogic*(floor(len/2)-2*floor(len/4))} {tlen} {vlogic*(floor(len/2)-2*floor(len/4))} {tlen+tedge} {vlogic*(floor(len_restart/2)-2*floor(len_restart/4))})
VLEN0 len0 0 pwl(0 {vlogic*(floor(len/1)-2*floor(len/2))} {tlen} {vlogic*(floor(len/1)-2*floor(len/2))} {tlen+tedge} {vlogic*(floor(len_restart/1)-2*floor(len_restart/2))})

xdut clk rst_n en len9 len8 len7 len6 len5 len4 len3 len2 len1 len0 out vdd vlogic 0 robustbiaspump

* sensor load
CLOAD out 0 10p
ILOAD out 0 10n

.option method=gear

.control
set filetype=binary

* Save the stimuli, the supply current and every terminal of every kit device, for the stress
* scan. pump_core's inner nets are listed as extracted (xclock_w1) and as in the schematic
* (xclock.w1), since a name that a run lacks is passed over. A reset drops the list.
set saved = ( clk rst_n en out vdd vlogic i(vdd) )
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

* down run, to 11 periods after en rises
reset
save $saved
tran 10n 2262.5u 0 100n uic
write down.raw

* stop run: en falls 0.25 T into the high half of period 100 and the clock stays high
* from that period's rising edge, so no clock edge follows en's fall, then 250 us, so that an
* output still charged at the end reads longer than 200 us
alterparam pulses=101
alterparam rest=1
alterparam toff=503.75u
alterparam tlen=1
alterparam ton=1
reset
save $saved
tran 10n 753.75u 0 100n uic
write stop.raw
.endc
