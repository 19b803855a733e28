* Stack balancing element

.subckt balance hi lo
* An off device across each MIM unit of a stack, the same in every unit, so that its leakage and
* not the units' own sets the split. Gate, source, p-well and deep n-well sit on lo, as in xfer_diode.
* w=1 l=0.5: short, so drain-induced barrier lowering gives a slope of about 65 pA/V at ff and 85 C
* for 220 pA at 3 V, well above MIM leakage and about 2 % of the 10 nA load; 7 pA at tt
XM1 hi lo lo lo sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends balance
