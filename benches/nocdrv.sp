* nocdrv block bench
.include cells/nocdrv.sp

.param period=5u

* supply
Vvdd vdd 0 {vdd}

* clock at vdd levels with the shifter's few-ns edges
Vclock ck 0 PULSE(0 {vdd} 1u 2n 2n {period/2-2n} {period})

* driver with its pump capacitor loads, as in pump_core
XDUT ck phi1 phi2 vdd 0 nocdrv
C1 phi1 0 1.1p
C2 phi2 0 2.1p

.tran 1n 26u 0 20n uic

* dead times around the fourth falling and fifth rising clock edges
.meas tran phi1_fall when v(phi1)={vdd/2} fall=1 td=15u
.meas tran phi2_rise when v(phi2)={vdd/2} rise=1 td=15u
.meas tran phi2_fall when v(phi2)={vdd/2} fall=1 td=20u
.meas tran phi1_rise when v(phi1)={vdd/2} rise=1 td=20u
.meas tran dead12_ns param='(phi2_rise-phi1_fall)*1e9'
.meas tran dead21_ns param='(phi1_rise-phi2_fall)*1e9'

* edges of the heavier phase, 10 % to 90 %
.meas tran rise_time trig v(phi2) val={0.1*vdd} rise=1 td=15u targ v(phi2) val={0.9*vdd} rise=1 td=15u
.meas tran fall_time trig v(phi2) val={0.9*vdd} fall=1 td=20u targ v(phi2) val={0.1*vdd} fall=1 td=20u
.meas tran rise_ns param='rise_time*1e9'
.meas tran fall_ns param='fall_time*1e9'

* feedback node undershoot
.meas tran feedback_low_v min v(xdut.fb1) from=5u to=26u

* driver current less the charge of the two ideal loads
.meas tran vdd_current avg i(Vvdd) from=6u to=26u
.meas tran idriver_na param='(-vdd_current-(1.1p+2.1p)*vdd/period)*1e9'

.end
