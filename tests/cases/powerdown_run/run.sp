* Power-down run for the measure tests
.param vdd=3.6 vlogic=1.8 period=5u len_restart=3
xdut clk rst_n en out vdd 0 robustbiaspump
.end
