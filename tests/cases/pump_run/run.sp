robustbiaspump pump bench, reduced run folder for the measure tests
.include /opt/pdk/sky130A/libs.tech/ngspice/corners/tt.spice
.param vdd=3.3 vlogic=1.8
.option method=gear
.temp 85
* the corner supply comes last and wins
.PARAM VDD = 3.6
.include cells.spice

* top level of the IP
.SUBCKT RobustBiasPump VDD VSS OUT EN params: stages=4
Xcore VDD VSS OUT c3mid c4low c4high pump_core
Xls EN enh VDD VSS ls_up
Rleak OUT VSS 1G ; leakage estimate
.ends robustbiaspump

.subckt dnw_junctions sub dnw
D1 sub dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=120 perim=44
.ends

xdut vdd 0 vout en robustbiaspump stages=4
xjunctions 0 vout dnw_junctions
Vdd vdd 0 {vdd}
Ven en gnd 0
aclock [en] [en_d] bridge
.model bridge adc_bridge

.control
set filetype=binary
tran 50n 100u
write boost.raw
.include notread.sp
.endc
.end
