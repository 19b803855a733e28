* pump_core dead time on its own MIM loads
.include cells/dnw_junctions.sp

.param period=5u

* supply and inputs, ck with the shifter's few-ns edges
Vvdd vdd 0 {vdd}
Vclock ck 0 PULSE(0 {vdd} 1u 3n 3n {period/2-3n} {period})
Vhold hold 0 0

* core from zero with the sensor's load
XDUT ck hold 0 out n1 n2 n3 n4 c3mid c4low c4high vdd 0 pump_core
xjunctions n1 n2 n3 n4 c3mid c4low c4high 0 dnw_junctions
Cload out 0 10p
Iload out 0 10n

* eight periods, the last two measured
.option method=gear
.tran 1n 42u 0 1n uic

* dead times in both orders
.meas tran phi1_fall when v(xdut.phi1)={vdd/2} fall=1 td=33u
.meas tran phi2_rise when v(xdut.phi2)={vdd/2} rise=1 td=33u
.meas tran phi2_fall when v(xdut.phi2)={vdd/2} fall=1 td=35.8u
.meas tran phi1_rise when v(xdut.phi1)={vdd/2} rise=1 td=35.8u
.meas tran dead12_ns param='(phi2_rise-phi1_fall)*1e9'
.meas tran dead21_ns param='(phi1_rise-phi2_fall)*1e9'
.meas tran dead_ns param='min(dead12_ns, dead21_ns)'

.end
