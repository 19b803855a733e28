* Robustbiaspump top level

.include dnw_junctions.sp

.subckt robustbiaspump clk rst_n en len9 len8 len7 len6 len5 len4 len3 len2 len1 len0 out vdd vlogic vss

* counter inputs from the 1.8 V pins
ain [clk rst_n en len9 len8 len7 len6 len5 len4 len3 len2 len1 len0]
+ [dclk drst_n den dlen9 dlen8 dlen7 dlen6 dlen5 dlen4 dlen3 dlen2 dlen1 dlen0] counter_in
.model counter_in adc_bridge in_low={0.5*vlogic} in_high={0.5*vlogic}

* boost-duration counter with the pump clock gate, rtl/counter.sv built by Verilator
acount [dclk drst_n den dlen9 dlen8 dlen7 dlen6 dlen5 dlen4 dlen3 dlen2 dlen1 dlen0]
+ [dhold dclock ddischarge] counter_model
.model counter_model d_cosim simulation="$ROOT/build/cosim/counter_cosim.so"

* counter outputs, each through its driving cell's output resistance
* The bridges give 0 or 1, and each output is that times the vlogic node, so an output is at
* 0 V while vlogic is absent, as an unpowered cell gives, though the counter itself keeps
* running on its last inputs and drives discharge high while en is low.
aout [dhold dclock ddischarge] [hold_bit clock_bit discharge_bit] counter_out
.model counter_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
BHOLD hold_cell vss v=v(hold_bit)*v(vlogic,vss)
BCLOCK clock_cell vss v=v(clock_bit)*v(vlogic,vss)
BDOWN discharge_cell vss v=v(discharge_bit)*v(vlogic,vss)
RDRIVE hold_cell hold_in 3k
RCLOCK clock_cell clock_in 3k
RDOWN discharge_cell discharge_in 3k

* presence latch, shifters, pump and discharge switch
.include robustbiaspump_analog.sp

* deep n-well junctions of the pump's islands and of the discharge switch's island
xjunctions n1 n2 n3 n4 c3mid c4low c4high vss dnw_junctions
xdischarge_junctions dmid vdd vss discharge_junctions

.ends robustbiaspump
