* ls_up block bench
.include cells/ls_up.sp

.param cload=50f period=5u

* supplies
Vvdd vdd 0 {vdd}
Vvlogic vlogic 0 {vlogic}

* clock through the driving cell's resistance
Vclock clock 0 PULSE(0 {vlogic} 1u 5n 5n {period/2-5n} {period})
Rclock clock in 2k

* shifter with its loads
XDUT in out outb vlogic vdd 0 ls_up
Cout out 0 {cload}
Coutb outb 0 {cload}

* flip-point copies of XMN1 and XMP1
* These run from their own sources to keep their current out of ivdd_na and ivlogic_na.
Vflip_vdd flip_vdd 0 {vdd}
Vflip_gate flip_gate 0 {vlogic}
Vflip_mid flip_mid 0 {vdd/2}
Vsense_pulldown flip_mid pulldown_drain 0
XMN_FLIP pulldown_drain flip_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsense_pullup pullup_drain flip_mid 0
XMP_FLIP pullup_drain 0 flip_vdd flip_vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* four periods
* Cap the step at 0.2 ns, because coarser steps miss part of the switching
* charge in the current averages (6 % low at 2 ns).
.tran 0.1n 20u 0 0.2n uic

* delays in the third period, out and outb
.meas tran out_rise trig v(in) val={vlogic/2} rise=1 td=10u targ v(out) val={vdd/2} rise=1 td=10u
.meas tran out_fall trig v(in) val={vlogic/2} fall=1 td=10u targ v(out) val={vdd/2} fall=1 td=10u
.meas tran outb_rise trig v(in) val={vlogic/2} fall=1 td=10u targ v(outb) val={vdd/2} rise=1 td=10u
.meas tran outb_fall trig v(in) val={vlogic/2} rise=1 td=10u targ v(outb) val={vdd/2} fall=1 td=10u
.meas tran delay_ns param='max(max(out_rise, out_fall), max(outb_rise, outb_fall))*1e9'

* supply currents over the third and fourth periods
.meas tran vdd_current avg i(Vvdd) from=10u to=20u
.meas tran vlogic_current avg i(Vvlogic) from=10u to=20u
.meas tran ivdd_na param='-vdd_current*1e9'
.meas tran ivlogic_na param='-vlogic_current*1e9'

* cell current less the charge that the two loads take from vdd
.meas tran icell_na param='(-vdd_current-vlogic_current-2*cload*vdd/period)*1e9'

* pull-down to pull-up ratio at the flip point
.meas tran pulldown_current avg i(Vsense_pulldown) from=10u to=20u
.meas tran pullup_current avg i(Vsense_pullup) from=10u to=20u
.meas tran ratio param='pulldown_current/pullup_current'

.end
