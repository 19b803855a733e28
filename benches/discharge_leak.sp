* Discharge switch off-state leakage at the boost level
.include cells/discharge.sp
.include cells/dnw_junctions.sp

.option method=gear

Vvdd vdd 0 pwl(0 0 10u {vdd})
Vpd pd 0 0

* out raised to 12.0 V as the pump would, then held
* The hold is long, so mid settles above vdd through the upper device's channel, and the
* current is read once mid has stopped moving.
Vout out 0 pwl(0 0 500u 12.0)
XDUT out mid pd vdd 0 discharge
xjunctions mid vdd 0 discharge_junctions

.tran 1u 20m 0 10u uic

* mean current into out over the last millisecond
.meas tran leak_avg avg i(Vout) from=19m to=20m
.meas tran leak_pa param='-leak_avg*1e12'
.meas tran mid_v find v(mid) at=20m
.meas tran mid_early find v(mid) at=18m
.meas tran mid_drift_mv param='(mid_v-mid_early)*1e3'

.end
