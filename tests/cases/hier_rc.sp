hierarchical resistor deck for the raw file tests
* Kit-free, so it runs without the PDK. The measure tests run it with ngspice
* and compare the vectors of hier_rc.raw with the flattened netlist.

.subckt divider top bottom
R1 top mid 1k
R2 mid bottom 1k
.ends

.subckt stage in
Xcore in 0 divider
Vsense in sense 0
Rload sense 0 2k
.ends

V1 vin 0 PULSE(0 1 1u 10n 10n 2u 5u)
Xdut vin stage

.control
set filetype=binary
tran 10n 20u
write hier_rc.raw
.endc
.end
