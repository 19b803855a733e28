* Robustbiaspump analog part

* Instance lines only, included inside the top level's .subckt by cells/robustbiaspump.sp and by
* cells/robustbiaspump_macro.sp. The counter's outputs arrive on clock_in, hold_in and discharge_in.

* vlogic presence latch, which sets every shifter while vlogic is absent
xpresence vlogic absent vdd vss presence

* level shifters
xshiftclock clock_in absent ck ckb vlogic vdd vss ls_up
xshifthold hold_in absent hold holdb vlogic vdd vss ls_up
xshiftdown discharge_in absent pd pdb vlogic vdd vss ls_up

* pump
xcore ck hold pd out n1 n2 n3 n4 c3mid c4low c4high vdd vss pump_core

* output discharge switch
xdischarge out dmid pd vdd vss discharge
