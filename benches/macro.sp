* Macro bench, a boost, discharge and restart with len = 3, and a start-up with vlogic late

.include ../cells/robustbiaspump.sp

* defaults for a run by hand, the corner's own values follow these
.param vdd=3.3 vlogic=1.8

* clock period and edges
.param period=5u tedge=5n tstart=2.5u

* sequence run: both supplies ramp at 0, rst_n is released 0.75 T into the first period,
* en falls 0.25 T into the high half of period 14 and rises 0.25 T after the falling edge
* that ends period 24, len = 3 throughout
.param len=3
.param tlogic=0 trel=6.25u ten=1n en_first=1 toff=73.75u ton=126.25u

* Supplies ramp in 1 us, vdd at 0 and vlogic at tlogic.
VDD vdd 0 pulse(0 {vdd} 0 1u 1u 1 2)
VLOGIC vlogic 0 pulse(0 {vlogic} {tlogic} 1u 1u 1 2)

* Drive every logic pin from the vlogic node, so that the pins rest at 0 V while it is absent,
* as the integrator's unpowered logic leaves them.
VCLK clock_source 0 pulse(0 {vlogic} {tlogic + tstart} {tedge} {tedge} {period/2-tedge} {period})
RCLK clock_source clk 1k
VRST reset_source 0 pwl(0 0 {tlogic + trel} 0 {tlogic + trel + tedge} {vlogic})
RRST reset_source rst_n 1k
VENBIT enable_bit 0 pwl(0 {en_first} {ten} {en_first} {ten+tedge} 1 {toff} 1 {toff+tedge} 0 {ton} 0 {ton+tedge} 1)
BEN enable_source 0 v=v(enable_bit)*v(vlogic)
REN enable_source en 1k

* length pins, each bit of len times the vlogic node
ELEN9 len9 0 vlogic 0 {floor(len/512)-2*floor(len/1024)}
ELEN8 len8 0 vlogic 0 {floor(len/256)-2*floor(len/512)}
ELEN7 len7 0 vlogic 0 {floor(len/128)-2*floor(len/256)}
ELEN6 len6 0 vlogic 0 {floor(len/64)-2*floor(len/128)}
ELEN5 len5 0 vlogic 0 {floor(len/32)-2*floor(len/64)}
ELEN4 len4 0 vlogic 0 {floor(len/16)-2*floor(len/32)}
ELEN3 len3 0 vlogic 0 {floor(len/8)-2*floor(len/16)}
ELEN2 len2 0 vlogic 0 {floor(len/4)-2*floor(len/8)}
ELEN1 len1 0 vlogic 0 {floor(len/2)-2*floor(len/4)}
ELEN0 len0 0 vlogic 0 {floor(len/1)-2*floor(len/2)}

* In the models configuration the top level scales the counter's outputs by the vlogic node, so
* that with vlogic at 0 V they are at 0 V, as unpowered cells give, and the shifters see no input
* at all. In the macro's configuration signoff puts the whole macro's extraction in its place,
* with the counter's cells on vlogic, and the deep n-well junctions that the models top attaches
* to pump_core's inner nets are left out of that run.
xdut clk rst_n en len9 len8 len7 len6 len5 len4 len3 len2 len1 len0 out vdd vlogic 0 robustbiaspump

* sensor load
CLOAD out 0 10p
ILOAD out 0 10n

* With the default reltol of 1e-3 the routed counter's flip-flops, on the whole extraction, let the
* master's new value through the still open slave at the clock's rising edge, so they change on the
* wrong edge. At 1e-4 every flip-flop changes on the falling edge, as the RTL does.
.option method=gear reltol=1e-4

.control
set filetype=binary

* Save every net and both supply currents, since the stress scan reads every terminal of every
* kit device, but not the devices' internal body nodes, which are five in six of all the nodes on
* the whole extraction. A reset drops the list.

* sequence run: power-up, bypass engaging, discharge and restart, 40 periods
reset
save nointernals
tran 10n 200u 0 100n uic
write sequence.raw

* absent run: vdd ramps at 0 and vlogic 200 us later, the logic pins follow vlogic, rst_n
* is released 0.75 T into the first period after it and en rises 0.25 T after the falling
* edge that ends the third, then 13 periods of boost and hold
alterparam tlogic=200u
alterparam en_first=0
alterparam ten=216.25u
alterparam toff=1
alterparam ton=2
reset
save nointernals
tran 10n 281.25u 0 100n uic
write absent.raw
.endc
