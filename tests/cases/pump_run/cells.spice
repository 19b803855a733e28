* cells of the reduced pump run folder

.subckt ls_up in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.ends

.subckt pump_core vdd vss out c3mid c4low c4high
xdrv phi1s vdd vss nocdrv
XC1 n1 phi1s sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XC3A c3mid phi1s sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC3B n1 c3mid sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC4A c4low phi1s sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
XC4B c4high c4low sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
XC4C n1 c4high sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
xd1 n1 out xfer_diode
D1 vss n1 sky130_fd_pr__model__parasitic__diode_ps2dn area=120
+ perim=44
Cwire out vss 5f
.ends

.subckt nocdrv out vdd vss
XM1 out vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58
* layout estimate
+ pd=4.58 ps=4.58
.ends

.subckt xfer_diode a c
XM1 a a c c sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
.ends
