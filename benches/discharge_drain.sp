* Discharge of the output from the boost level
.include cells/discharge.sp
.include cells/xfer_diode.sp
.include cells/dnw_junctions.sp

.option method=gear

Vvdd vdd 0 {vdd}

* pd rises 20 us in, after mid has settled with the switch off
Vpd pd 0 pwl(0 0 20u 0 20.01u {vdd})

* load: 10 pF and the sensor's 10 nA at 12 V, with 2.5 pF of chain behind a transfer diode
Cout out 0 10p
Rsensor out 0 1.2g
Cchain chain 0 2.5p
XD4 chain out xfer_diode
.ic v(out)=12.0 v(chain)=12.0

* sink current read through the switch's own vss
Vsink sink 0 0
XDUT out mid pd vdd sink discharge
xjunctions mid vdd 0 discharge_junctions

* upper device's drain to source (and body) and drain to gate
Bvds vds 0 v=v(out)-v(mid)
Bvdg vdg 0 v=v(out)-v(vdd)

.tran 10n 250u 0 20n uic

.meas tran mid_before find v(mid) at=19.9u
.meas tran sink_avg avg i(Vsink) from=22u to=24u
.meas tran sink_ua param='sink_avg*1e6'
.meas tran vds_max max v(vds) from=20u to=250u
.meas tran vdg_max max v(vdg) from=20u to=250u
.meas tran out_low when v(out)=0.1 fall=1
.meas tran discharge_us param='(out_low-20u)*1e6'
.meas tran out_end find v(out) at=250u

.end
