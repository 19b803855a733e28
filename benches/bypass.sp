* Stage-1 bypass latch across hold changes
.include cells/dnw_junctions.sp

.param period=5u tedge_ns=1 tedge={tedge_ns*1n} thold=3n

* change hold in the middle of phi1's high half and of its low half, each way
* phi1 is high while ck is, less nocdrv's dead time after ck rises at 1 us.
.param high_half={1u + 0.25*period} low_half={1u + 0.75*period}
.param rise1={high_half + 4*period} fall1={low_half + 8*period}
.param rise2={low_half + 12*period} fall2={high_half + 16*period}

* drive ck at vdd levels
Vvdd vdd 0 {vdd}
Vclock ck 0 PULSE(0 {vdd} 1u {tedge} {tedge} {period/2-tedge} {period})

* drive hold with the level shifter's few-ns edges
Vhold hold 0 PWL(0 0 {rise1} 0 {rise1+thold} {vdd} {fall1} {vdd} {fall1+thold} 0
+ {rise2} 0 {rise2+thold} {vdd} {fall2} {vdd} {fall2+thold} 0)

* start the core from zero with the sensor's load
XDUT ck hold 0 out n1 n2 n3 n4 c3mid c4low c4high vdd 0 pump_core
xjunctions n1 n2 n3 n4 c3mid c4low c4high 0 dnw_junctions
Cload out 0 10p
Iload out 0 10n

* Use gear, and a 1 ns step limit so that no step spans a phi1 edge. Trapezoidal integration rings on
* phi1 and phi1b from step to step, and with a 20 ns limit it flips the latch in the simulation alone.
.option method=gear

.control
set filetype=binary
save v(hold) v(xdut.phi1) v(xdut.phi1s)

* run once for each ck edge
foreach edge 1 5 20
  alterparam tedge_ns=$edge
  reset
  tran 0.1n 96u 0 1n uic
  write edge_{$edge}.raw v(hold) v(xdut.phi1) v(xdut.phi1s)
  echo wrote edge_{$edge}.raw
  destroy all
end
.endc

.end
