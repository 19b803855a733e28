* Robustbiaspump macro

* The macro as drawn, for its LVS: the counter is the routed block's gate netlist (counter in
* build/flow/counter.cdl, written by make flow), its cells on vlogic and vss. The deep n-well
* junctions of cells/robustbiaspump.sp are simulation-only and stay out.

.subckt robustbiaspump clk rst_n en len9 len8 len7 len6 len5 len4 len3 len2 len1 len0 out vdd vlogic vss

* boost-duration counter with the pump clock gate, in the routed block's port order
xcounter clk discharge_in en hold_in len0 len1 len2 len3 len4 len5 len6 len7 len8 len9 clock_in rst_n
+ vss vlogic counter

* presence latch, shifters, pump and discharge switch
.include robustbiaspump_analog.sp

.ends robustbiaspump
