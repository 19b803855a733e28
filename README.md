# robustbiaspump

robustbiaspump is a microwatt Dickson charge pump on SKY130 that biases a capacitive MEMS sensor. It pumps the 3.3 V rail to a boost level of at least 6.8 V for a programmable number of clock periods, then drops to a hold level of about three quarters of that by shorting the first of its four stages. The chain's input is ground, so one NMOS at the first pump node (the stage bypass) clamps that node without shorting a supply, and stage 1's clock is stopped at the same time. A SystemVerilog counter sets the boost interval and runs inside the transistor-level ngspice run through d_cosim and Verilator. A presence latch in the 3.3 V domain holds the IP in power-down while the 1.8 V logic supply vlogic is absent, so either supply may come up first.

## The macro

You place robustbiaspump as one macro of 239.68 um by 192.37 um (46,107 um2). `make macro` draws its GDS with layout/robustbiaspump.py, which places the drawn blocks and the counter's routed block and draws every top-level wire, and has Magic write its LEF. Its LVS netlist, cells/robustbiaspump_macro.sp, has the counter as the routed block's gates and shares the analog part of the top level (cells/robustbiaspump_analog.sp) with the models configuration's top. signoff/robustbiaspump_macro.toml judges the macro alone at the three corners: zero errors in the kit's KLayout deck and in Magic's full rules, an LVS match of 1,871 devices and 17 ports, and the LEF check (`signoff run signoff/robustbiaspump_macro.toml --only drc,lvs,lef` on commit 1504e5b). The datasheet gives the pin table and the integration rules.

```
 y (um)
 192 +--------------------------------------------------------------------------+
     | pump_core: MIM field, C1 to C4                                           |
     |            deep n-well diode row and bypass switch        out (met4) ----+--> out
  92 |            clock and bypass logic, pads ck hold pd vdd vss               |
     +--------------------------------------------------------------------------+
                                           ck, hold, pd (met3) up to the pads
  82 +--------------+                             ^     ^     ^
     |   counter,   |  pump_clk, hold, discharge  |     |     |
 clk, rst_n, en --> routed     |---------------> ls_up ls_up ls_up  presence  discharge
 len9 ... len0 ---> block,     |     (met3)
     |   70 x 70 um |
  12 +--------------+
   0 vlogic, vdd and vss: met3 straps along the south edge, from the west edge to the east edge
     0                                                                     239.68 um
```

![robustbiaspump macro layout](doc/robustbiaspump_layout.png)

The counter sits at the logic pins' edge, and the three level shifters and the presence latch stand in a row under pump_core's control pads, so the 1.8 V wires run only from the counter's east pins to the shifters. out leaves pump_core on met4 below the MIM field and runs alone to the east edge, where the discharge switch joins it. No top-level wire crosses the MIM field. Every n-well off its deep n-well's net keeps at least 4.5 um from every deep n-well, and the counter's wells keep 10 um from pump_core. The counter's taps, the analog taps and the guard rings all sit on vss, the substrate.

### The macro beside the models configuration

benches/macro.sp runs unchanged in both configurations: on the whole extraction of the macro, with the counter as its 1,757 transistors (signoff/robustbiaspump_macro.toml), and on the extracted blocks with the counter in d_cosim (signoff/robustbiaspump.toml). The macro's figures come from `signoff sim signoff/robustbiaspump_macro.toml macro --corner CORNER` on commit 1504e5b (extracted, the whole macro), and their twins from `signoff sim signoff/robustbiaspump.toml macro --corner CORNER` on the same commit (extracted blocks, the counter in d_cosim).

| Figure | Limit | tt macro | tt models | ss macro | ss models | ff macro | ff models |
|---|---|---|---|---|---|---|---|
| out at 5, 10 and 14 periods (V) | | 1.702, 2.815, 3.426 | 1.696, 2.799, 3.412 | 1.605, 2.492, 3.030 | 1.116, 2.178, 2.771 | 2.661, 3.695, 4.289 | 2.387, 3.508, 4.133 |
| out at 20, 30 and 40 periods (V) | | -0.001, 1.701, 3.561 | -0.001, 1.696, 3.546 | -0.001, 1.128, 2.912 | -0.001, 1.121, 2.902 | -0.001, 2.392, 4.289 | -0.001, 2.387, 4.271 |
| en falling to out below 0.1 V | | 7.08 us | 7.07 us | 7.38 us | 6.96 us | 7.73 us | 7.57 us |
| Current from vdd in hold, periods 8 to 14 | | 1417 nA | 1432 nA | 1251 nA | 1337 nA | 1481 nA | 1538 nA |
| Current from vlogic in hold | | 210 nA | 2.47 nA | 207 nA | 2.21 nA | 319 nA | 2.97 nA |
| Current from vdd with en low, clock running | | 0.188 nA | 0.195 nA | 0.114 nA | 0.120 nA | 3.92 nA | 3.94 nA |
| Current from vlogic with en low, clock running | | 200 nA | 0.010 nA | 198 nA | 0.005 nA | 309 nA | 0.269 nA |
| Highest out, vlogic at 0 V for 200 us (rows macro_absent_out, vlogic_absent_out) | at most 100 mV | 3.21 mV | 3.59 mV | 2.84 mV | 3.19 mV | 3.62 mV | 4.04 mV |
| Current from vdd, last 20 periods before vlogic (rows macro_absent_current, vlogic_absent_current) | at most 10 nA | 0.110 nA | 0.400 nA | 0.702 nA | 0.184 nA | 3.27 nA | 3.37 nA |
| Highest out after the late vlogic (V) | | 3.427 | 3.413 | 2.780 | 2.772 | 4.152 | 4.135 |
| Bypass engagement, farthest of three, less len (row macro_engagement on the macro) | -1 to +1 periods | -0.4991 | -0.5005 | -0.4989 | -0.5002 | -0.4993 | -0.5006 |
| Worst device voltage over its rating, both runs (row macro_stress at ff on the macro) | at most 1.0 at ff | 1.126 | 0.676 | 1.056 | 0.614 | 1.146, pending | 0.736 |

After the restart the output agrees within 18 mV at every corner. At power-up it agrees within 16 mV at tt, but the macro boosts earlier at ss and ff, by 0.49 V at 5 periods at ss. The deck holds en high from the start, and the counter's two enable flip-flops are reset only by en low, so at power-up each takes whatever state its latches settle to. On the extraction both settle high at ss and the first at ff, and the gated clock starts at 2.5 us and 7.5 us where d_cosim, whose flip-flops start at 0, starts it at 12.5 us. The boost interval counts from rst_n and is not moved: the engagement agrees within 0.002 periods at every corner (design notes, "The enable flip-flops at power-up").

The counter draws about 200 to 320 nA from vlogic with the clock running, in hold and with en low alike, where the models configuration's bridges draw nothing and only the shifters' inputs load vlogic. The vdd currents in hold and with en low agree within 7 %, and the discharge time within 0.42 us. With vlogic absent, the presence latch holds out within 3.7 mV of 0 V and the supply within 3.3 nA on the whole extraction too.

The macro's stress row is not met and stands in signoff/pending. With vlogic at 1.95 V, floating stack nodes inside the kit's clock-gate and flip-flop cells are pushed past the rails by the cells' own input edges: at ff the worst is 2.234 V from drain to source in the clock gate (sky130_fd_sc_hd__dlclkp_1, one node at -0.28 V and the other at 2.06 V, for up to 1.1 us after a clock edge), 1.146 of the 1.8 V devices' 1.95 V. The kit's own netlist of the counter's gates, simulated alone at ff, takes the same nodes to -0.36 V and 2.33 V (1.18), so the excess comes from the cells and not from the layout. The analog devices on the whole extraction stay within 0.749 of their ratings at ff (the 5 V PMOS gate on phi1), and nothing in the design is changed to pass the row.

On the whole extraction benches/macro.sp runs without the deep n-well junctions of cells/dnw_junctions.sp, which the models configuration's top attaches to pump_core's inner nets: the extraction keeps each well's area capacitance and loses the junctions' leakage. The deck sets reltol to 1e-4, since at ngspice's default the routed flip-flops changed on the wrong clock edge (design notes). Each corner of the macro's deck takes 22 to 24 minutes on one core.

## The design

Every analog block is hand-written SPICE on the kit's 5 V/10.5 V devices and MIM capacitors, with the reason for each size beside the device. The analog part holds no 1.8 V device; the counter's standard cells on vlogic are the only ones. pump_core, the level shifter ls_up, the discharge switch and the vlogic presence latch are drawn by klayout.db scripts (layout/pump_core.py, layout/ls_up.py, layout/discharge.py, layout/presence.py), so every transistor row of the specification runs on extracted netlists with no schematic left in the analog path.

The datasheet (doc/datasheet.md) gives the pins, the operating conditions, the electrical characteristics over the corners, the boost and hold timing, and the error budget of the boost level.

## Block diagram

```
 1.8 V domain                          3.3 V domain
                                     +------------------------------- pump_core --------------------------------+
 clk ---+                            | nocdrv --phi1--+------------------------------> C3, two units (n3)       |
 rst_n -+--> counter (d_cosim)       |        --phi2--|------------------------------> C2 (n2), C4, three (n4)  |
 en ----+     | pump_clk --> ls_up --ck--->           +--> bypass: latch, gate drive --phi1s--> C1 (n1)         |
 len[9:0]     | hold ----> ls_up --hold--------------------> ^       switch from n1 to vss                   |
              | discharge -> ls_up --pd--> nocdrv's phases held low                                         |
                                     |  vss -D0-> n1 -D1-> n2 -D2-> n3 -D3-> n4 -D4-> out ----------------------|--> out
                                     +--------------------------------------------------------------------------+
                                          pd --> discharge: cascode switch from out to vss <------------------------ out
 vlogic -----------------------------> presence: latch set by the vdd ramp, cleared by vlogic --absent--> set of each ls_up
```
While en is low the counter stops the pump clock, every phase rests low, and the discharge switch pulls out and the chain to vss. D0 to D4 are transfer diodes, each the drain-to-body junction of an nfet_g5v0d10v5 in its own deep n-well. Odd nodes are pumped by phi1 and even nodes by phi2. In hold, node 1 is held at vss and its clock rests low, so three stages remain. While vlogic is absent, the presence latch holds absent at vdd and a minimum NMOS in each ls_up pulls its qb low, the shifter's own resting state: ck, hold and pd then rest at vdd, pd holds the phases low and keeps the discharge switch on, and the IP is in power-down whatever the unpowered counter leaves on its outputs. vlogic clears the latch once it passes 0.9 V to 1.15 V, and neither state of the latch leaves a static path from vdd. C3 is two MIM units in series and C4 three, so no unit sees more than the kit's 5.0 V, and an off NMOS across every stacked unit (balance) gives the inner plates a DC path that sets their split.

| Block | File | Ports |
|---|---|---|
| ls_up | cells/ls_up.sp, drawn by layout/ls_up.py | in set out outb vlogic vdd vss |
| presence | cells/presence.sp, drawn by layout/presence.py | vlogic absent vdd vss |
| nocdrv | cells/nocdrv.sp | ck pd phi1 phi2 vdd vss |
| bypass | cells/bypass.sp | phi1 hold node1 phi1s gate vdd vss |
| xfer_diode | cells/xfer_diode.sp | a k |
| balance | cells/balance.sp | hi lo |
| stack_two, stack_three | cells/mim_stack.sp | top bottom mid, top bottom low high |
| pump_core | cells/pump_core.sp, drawn by layout/pump_core.py | ck hold pd out n1 n2 n3 n4 c3mid c4low c4high vdd vss |
| discharge | cells/discharge.sp, drawn by layout/discharge.py | out mid pd vdd vss |
| dnw_junctions, discharge_junctions | cells/dnw_junctions.sp (simulation only) | n1 n2 n3 n4 c3mid c4low c4high vss, mid vdd vss |
| robustbiaspump, models configuration | cells/robustbiaspump.sp, the counter in d_cosim | clk rst_n en len9 ... len0 out vdd vlogic vss |
| robustbiaspump, the macro | cells/robustbiaspump_macro.sp, the counter's routed gates; drawn by layout/robustbiaspump.py | clk rst_n en len9 ... len0 out vdd vlogic vss |
| the analog part of both | cells/robustbiaspump_analog.sp, instance lines included inside both tops | |
| counter | rtl/counter.sv | clk rst_n en len[9:0] hold pump_clk discharge |

The counter's hold rises on the len-th falling clock edge after rst_n rises (len from 3 to 1023), and is high at all times when len = 0. en low clears the counter's enable synchroniser at once and raises discharge, and the counter gates the pump clock while clk is low, so the gated clock has no runt pulse. After en rises, the boost lasts len falling edges of the gated clock.

## Results

The figures below come from the run of `.ci/run` on commit d27b97c (`signoff run signoff/robustbiaspump.toml`), on the extracted pump_core, the extracted ls_up, the extracted discharge switch and the extracted presence latch. No row of the specification runs on a schematic, and signoff's table marks none of them so. The corners are tt (3.3 V, 27 C), ss (3.0 V, -20 C, cap and res high) and ff (3.6 V, 85 C, cap and res low), with vlogic at 1.8 V, 1.60 V and 1.95 V. That run of `.ci/run` took 1502 s (25.0 minutes) on eight cores. The counter's slack and violation rows come from the run of `.ci/run` on commit 76c6241, after the flow fixed the counter's pins and kept four cells out (The counter's routed block). That run took 1351 s (22.5 minutes) and gave every other row of this table to the printed digits.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Boost level | at least 6.8 V (7.5 V stretch) | 10.35 V | 8.81 V | 12.00 V |
| Boost level, 8 mismatch samples | at least 6.8 V | 10.34 to 10.36 V | | |
| Hold level over boost level | 0.65 to 0.85 | 0.729 | 0.723 | 0.735 |
| Settling to 90 % of boost | at most 300 periods | 91.8 | 85.8 | 98.9 |
| Ripple at boost, peak to peak | at most 20 mV | 2.91 mV | 2.89 mV | 2.92 mV |
| Current from the 3.3 V rail, boost | at most 1.5 uA (1.0 uA stretch) | 0.572 uA | | |
| Current from the 3.3 V rail, hold | at most 1.5 uA | 0.508 uA | | |
| Voltage stress over rating | at most 1.0 | | | 0.800 |
| Bypass engagement against the count | -1 to +1 periods | 0.752 | 0.752 | 0.752 |
| Model against transistors, boost (model bench) | within 0.3 V | 0.011 V | 0.011 V | 0.000 V |
| Counter bench failures, Icarus (one corner) | 0 | 0 | | |
| Counter outputs unknown after reset, Icarus (one corner) | 0 | 0 | | |
| Counter setup slack, slow and fast Liberty, 5 % derate (stock flow) | at least 0 | 1497.1 ns | | |
| Counter hold slack, slow and fast Liberty, 5 % derate (stock flow) | at least 0 | 0.123 ns | | |
| Counter routing and DRC violations (stock flow) | 0 | 0 | | |
| MIM stack balance, 5.1 V start (own rows, stack bench) | at most 1.0 | | | 0.671, and 0.787 worst of 8 mismatch samples |
| MIM stacks cold, from the worst hot split, vdd 3.6 V (own row, stack bench, 8 mismatch samples) | at most 1.0 | | 0.780 | |
| MIM stacks cold, from power-up (own rows, pump bench) | at most 1.0 | | C3 0.430, C4 0.445 | |
| ls_up at ss, vdd 3.6 V (own rows) | ratio at least 2, delay at most 200 ns | | 5.46, 4.3 ns | |
| nocdrv dead time at ss, vdd 3.6 V (own row, 8 mismatch samples) | at least 20 ns | | 29.4 ns worst | |
| nocdrv settled swing over vdd less 50 mV (own row) | at least 0 | 49.96 mV | 49.96 mV | 49.94 mV |
| Bypass latch errors at ss, vdd 3.6 V, ck edges of 1, 5 and 20 ns (own row, bypass bench, 8 mismatch samples) | 0 | | 0 | |
| Power-down: en falling to out below 0.1 V, slower of the two runs (own row, power-down bench) | at most 200 us | 17.4 us | 17.9 us | 17.7 us |
| Power-down: current from vdd, en low, clock running (own row) | at most 10 nA at ff | | | 3.94 nA |
| Power-down: stress over rating through boost, discharge and restart (own row) | at most 1.0 at ff | | | 0.8775 |
| Power-down: bypass engagement after en rises, len = 3, from the gated clock's restart (own row) | -1 to +1 periods | -0.501 | -0.500 | -0.501 |
| Power-down: highest phase, ck stopped low, stopped high or running (own row, core_down bench) | at most 50 mV | | | 5.4 mV |
| Power-down: largest junction forward bias with out discharged (own row, core_down bench) | at most 100 mV | | | 11.6 mV |
| vlogic absent: highest out, vdd up and vlogic at 0 V for 200 us (own row, macro deck) | at most 100 mV | 3.59 mV | 3.19 mV | 4.04 mV |
| vlogic absent: mean current from vdd, last 20 periods before vlogic (own row, macro deck) | at most 10 nA | 0.404 nA | 0.184 nA | 3.43 nA |
| Macro deck: bypass engagement, len = 3, farthest of power-up, restart and late vlogic (own row) | -1 to +1 periods | -0.5005 | -0.5002 | -0.5006 |

The bypass engagement reads +0.75 periods where it read -0.25 before the counter took en. The pump bench ties en high and releases rst_n before the enable synchroniser has seen its two clock edges, so the interval lasts len periods of the gated pump clock, one clk period more than a count from rst_n (datasheet, restart timing). The stress at ff is now set by the off discharge switch's upper device (8.40 V drain to gate of its 10.5 V in boost), where it was set by D4's deep n-well junction (12.4 V of 16.3 V, unchanged). The settling counts from the release of rst_n, and the gated clock starts two periods after power-up, so it reads about 2 periods more than before.

The rows of the stack bench and of nocdrv run on the schematics of those blocks, which are drawn only as parts of pump_core, and ls_up's rows run on its extraction. Every bench sets gear integration and a step limit, after a comparison with trapezoidal integration that the design notes record. Against the previous landing (b12998d, ls_up a schematic, trapezoidal integration) the boost current rose from 0.562 uA to 0.568 uA and the hold current from 0.497 uA to 0.504 uA, because the drawn shifters carry the wiring of their latch nodes. The model's error fell from 0.078 V to 0.011 V at tt, because trapezoidal ringing had lifted the model bench's own transistor run by 0.07 V. Against the run of `.ci/run` on commit 3f9f555, before the presence latch, the boost current rose from 0.571 uA to 0.572 uA and the hold current from 0.507 uA to 0.508 uA, the power-down current at ff from 3.18 nA to 3.94 nA (the latch and the shifters' set devices leak about 0.8 nA at 85 C), and the boost under mismatch reads 10.34 to 10.36 V where it read 10.34 to 10.39 V; of the other rows, only ls_up's delay (4.2 ns to 4.3 ns) and nocdrv's swing at ss (49.97 mV to 49.96 mV) moved at the table's digits.

The drawn blocks have their own configurations, which `.ci/run` signs off with SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and one row on the extraction of each.

| Drawn block | Area | LVS | Own row | tt | ss | ff |
|---|---|---|---|---|---|---|
| pump_core (signoff/pump_core.toml) | 23,499 um2 (237.7 um by 98.9 um) | 85 devices and 13 ports, layout fault caught | dead time between phi1 and phi2, both orders, at least 20 ns | 43.9 ns | 52.0 ns | 39.3 ns |
| ls_up (signoff/ls_up.toml) | 86.2 um2 (11.64 um by 7.41 um) | 11 devices and 7 ports | pull-down to pull-up ratio at ss with vdd 3.6 V, at least 2 | | 5.46 | |
| discharge (signoff/discharge.toml) | 303.6 um2 (21.20 um by 14.32 um) | match, 5 ports | leakage of the off switch into out at 12.0 V, at most 100 pA at ff | | | 15.4 pA |
| presence (signoff/presence.toml) | 102.9 um2 (13.89 um by 7.41 um) | 5 devices and 4 ports | shortfall of absent and the three shifted signals from vdd with vlogic absent, 1 us and 500 us vdd ramps, 8 mismatch samples, at most 50 mV (startup_absent) | 0.0006 mV | 0.0003 mV | 0.0164 mV |
| | | | departure from the cleared levels, vlogic before, with and 200 us after vdd, both ramps, at most 50 mV (startup_present) | 0.0001 mV | 0.0001 mV | 0.0038 mV |
| | | | vlogic that clears the latch on a 500 us ramp, vdd 3.6 V, 8 mismatch samples, at most 1.44 V (clear_threshold) | | 1.146 V | |

The figures of the four drawn blocks come from the same run of `.ci/run` on commit d27b97c, ls_up's with its set device. The CI run on d27b97c ran row startup_absent's 8 mismatch samples at tt only (0.0005 to 0.0006 mV); its figures at ss and ff come from `signoff run signoff/presence.toml` on commit 58f0be1, which runs them at all three corners and gave the same figures as that CI run for every other row of the latch. The latch is extracted and the three shifters are schematics in its bench. The latch sets absent to within microvolts of vdd: its figures are in mV, far below their limits, and the bench lists them as printed so.

### The macro's deck

benches/macro.sp is the short deck that runs in both configurations (The macro, above). Its first run powers up with len = 3 (both supplies ramp in 1 us, rst_n is released 0.75 T into the first period), lets the bypass engage, drops en 0.25 T into the high half of period 14, raises it 0.25 T after the falling edge that ends period 24, and ends after 40 periods. Its second run ramps vdd while vlogic and every logic pin stay at 0 V for 200 us, then raises vlogic with en low, and en 16.25 us later. In the models configuration it runs on the extracted pump_core, ls_up, discharge and presence latch with the counter in d_cosim, whose bridges give 0 V while the vlogic node is at 0 V, as unpowered cells do. Its rows there are vlogic_absent_out, vlogic_absent_current and macro_engagement, and their figures on commit 1504e5b, after the deck's reltol went to 1e-4, are the "models" columns of the table above. The run of `.ci/run` on commit d27b97c, before that change, gave the same figures within 1.2 mV on out and 1.7 % on the currents.

Without the latch (the same run folders with the shifters' set input tied to vss, run by hand with ngspice), out reaches 1.48 V at tt, 1.64 V at ss and 1.74 V at ff while vlogic is absent, and vdd supplies 116.5 uA at tt and 59.9 uA at ss over the same 20 periods; at ff the floating latch nodes leak low and the current falls to 3.0 nA by then (design notes, "Shifters mid-rail with vlogic absent"). The current in hold is about three times the settled hold current because the chain and the load are still charging, 14 periods after a start from 0 V. The engagement reads -0.5 periods, as the power-down bench's restart does: both count from the gated clock's first rise.

The pump bench also prints figures that no row bounds, from the same run:

| Figure | tt | ss | ff |
|---|---|---|---|
| Boost drift over the last 50 periods before the change (drift_mv) | 0.71 mV | 0.30 mV | 1.42 mV |
| Node 1's lowest level in boost (node1_low_v) | -0.39 V | -0.50 V | -0.26 V |
| Node 1's deep n-well junction, mean forward current (dnw1_na) | 3.5 nA | 1.4 nA | 6.5 nA |
| Node 1 in hold, highest level (hold_node1_v) | 10.7 mV | 8.1 mV | 13.4 mV |
| Bypass gate at the release of rst_n in the hold run (hold_gate_v) | 3.30 V | 3.00 V | 3.60 V |
| Node 1 when the switch closes (switch_node1_v) | -190 mV | -258 mV | -114 mV |
| Shortest phi1s high pulse, boost and reset runs (phi1s_min_pulse_periods) | 0.490 | 0.489 | 0.491 |
| Switch opening after phi1 falls, reset run (reset_open_lag_ns) | 1.1 ns | 1.4 ns | 1.0 ns |
| Worst unit of C3 and of C4 over the rating (stack3_unit_ratio, stack4_unit_ratio) | 0.514, 0.526 | 0.430, 0.445 | 0.605, 0.616 |

The stress figure at ff is set by the off discharge switch's upper device (8.40 V from drain to gate of its 10.5 V), and D4's deep n-well junction follows it (12.4 V of its 16.3 V). Node 1 when the switch closes is now read at the switch gate's crossing itself, where the bench had read it at a time rounded to six digits, which put it 0.7 ns early on node 1's falling edge at tt (2.29 V). Node 1 in hold reaches 10.7 mV at tt: phi1 keeps running in hold, and its rising edge lifts the resting phi1s by about 17 mV through their drawn coupling, which C1 carries onto node 1 until the switch pulls it back. The crossings of supply, temperature and passives that the corners leave out are in doc/crossings.md, and the layouts are pictured below.

![pump_core layout](doc/pump_core_layout.png)

The MIM field (C1, C2, C4's three units and C3's two) sits on top, the row of ten deep n-well islands with the guard rings around D0 to D2 and the bypass switch below it, and the clock and bypass logic at the bottom right.

![ls_up layout](doc/ls_up_layout.png)

In ls_up the input inverter's PMOS sits in its own n-well on vlogic at the top left, the cross-coupled pull-ups and the output inverters' PMOS in the vdd n-well beside it, and the two pull-downs, drawn as mirror images in one diffusion, at the bottom.

![discharge layout](doc/discharge_layout.png)

In the discharge switch the upper device sits in its own deep n-well island at the top right, inside the n-well ring on vdd, and the long lower device (0.42 um by 12 um) runs along the bottom, the whole block inside the thick-oxide layer.

![presence layout](doc/presence_layout.png)

In the presence latch the two PMOS sit in the vdd n-well at the top, XMP1's 10 um gate across most of the width, and the NMOS below: XMN1 and the clearing device XMN3 share their vss diffusion at the bottom left, and XMN2's 4 um gate lies at the bottom right. The four pictures are made by layout/plot_core.py (`make layout-png`).

## The counter's routed block

`make flow` takes rtl/counter.sv through the stock OpenROAD flow on sky130hd (flow/config.mk and flow/counter.sdc) once, and leaves in build/flow the routed block that the macro places: counter.gds, counter.def and counter.cdl. The CDL is the block's powered netlist, written by OpenROAD's write_cdl with the kit's sky130_fd_sc_hd CDL as masters, with one X line a cell, tap cells included, and the power pins VDD and VSS. The block is 70 um square. Its cells sit on VDD and VSS, which the macro connects to vlogic and vss. The flow bench of the circuit's configuration runs `make flow` first, so a stale block is rebuilt, and then times the block at the slow and fast Liberty corners with the 5 % derate and counts the router's and the KLayout deck's violations (flow/time_flow.sh).

flow/pins.txt lists each edge's pins in order, and flow/pins.tcl places them fixed on met3 tracks before placement. The inputs face the macro's logic pins on the west edge and the outputs face the level shifters on the east edge. After the flow, flow/def_pins.py reads the routed DEF, and the flow stops if a pin is not FIXED, lies off its edge, is out of the listed order or is not in the list. Every signal pin is a met3 box of 0.8 um by 0.3 um against the die edge. VDD and VSS are the power grid's met5 straps.

| Pin | Edge | Layer | Centre (um) |
|---|---|---|---|
| clk | west | met3 | 0.4, 59.50 |
| rst_n | west | met3 | 0.4, 55.42 |
| en | west | met3 | 0.4, 51.34 |
| len[9] to len[0] | west | met3 | 0.4, 47.26 down to 10.54, 4.08 um apart |
| pump_clk | east | met3 | 69.6, 43.18 |
| hold | east | met3 | 69.6, 35.02 |
| discharge | east | met3 | 69.6, 26.86 |
| VDD, VSS | | met5 | straps 1.6 um wide across the core |

In the flow's GDS a pin is a shape on met3's pin purpose (70/16) with its label, and there may be no drawing metal at the label, so an extraction sees the port open. A wire that connects to the block must be drawn on met3's drawing purpose (70/20) over the pin's box, which the DEF gives. With such a box drawn over every signal pin, the routed block alone matches its powered netlist (design notes, "The routed counter's ports").

The flow streams its cells from the platform's copy of the sky130_fd_sc_hd GDS in $FLOW_HOME, not from the kit's. Magic's full rules were run on each of its 437 cells alone. Apart from the tap and latch-up rules that a tapless cell fails outside its row, four cells fail licon.8a inside their own layout: clkdlybuf4s15_1, clkdlybuf4s18_1, buf_16 and a2111oi_0. In the kit's own GDS under $PDK_ROOT the poly of these four has been mended and they pass. flow/config.mk adds them to DONT_USE_CELLS, so hold repair uses clkdlybuf4s25_1 instead. The routed block passes the kit's KLayout deck and Magic's full rules with zero errors (design notes, "Kit cells that fail Magic's full rules").

## Real-number model

model/pump.sv is a real-number SystemVerilog model of the pump for Icarus Verilog, built on Dickson's analysis as given in Z. Sisman, "Design, implementation, manufacturing and measurements of Dickson charge pump circuits for capacitive micromachined sensor biasing", M.S. thesis, Bilkent University, 2019, section 3.2. The node voltages are reals and start at 0 V. At every clock edge the nodes of the rising phase move up by a_k Vp and those of the falling phase move down by the same amount, where a_k = C/(C + Cs_k) is the stray ratio of node k. Every transfer diode that is then forward-biased beyond its drop shares charge between the capacitances on its two sides (C/a_k at node k, CL at out) until its drop is back to its own value, with the charge kept. This repeats until no diode is forward-biased beyond its drop. vss is an ideal source. The balance elements across the units of C3 and C4 are the same device as the transfer diodes, so while phi1 is high node 3 cannot fall below Vp - 2 VD, and while phi2 is high node 4 cannot fall below Vp - 3 VD: the phase then feeds the node through its stack's string of junctions. This acts only while the chain is still low after power-up, where it shortens the settling by about 9 periods at tt, and leaves the steady levels unchanged. The load takes Io T/2 from out at every edge, in one step for the half period just ended.

While hold is high, node 1 is held at 0 V as a second ideal source and its clock no longer moves it. In steady state the model settles to Dickson's levels, with f = 200 kHz and D0's drop as its own parameter VD0:

```
boost = (a1 + a2 + a3 + a4) Vp - 4 Io/(f(C + Cs)) - VD0 - 4 VD
hold  = (a2 + a3 + a4) Vp - 3 Io/(f(C + Cs)) - 4 VD
```

These are the peaks of vout, reached as D4 conducts. Its mean lies Io T/(4 CL) lower (1.25 mV at 10 nA and 10 pF). Each Io/(f(C + Cs)) term is taken with its own node's C/a_k.

| Parameter | Meaning | Default | Plusarg of pump_tb |
|---|---|---|---|
| A1 to A4 | stray ratio of nodes 1 to 4 | 0.94 | a1 to a4 |
| C | pump capacitance | 1 pF | c (F) |
| VD0 | drop of D0 | 0.37 V | vd0 |
| VD | drop of D1 to D4 | 0.49 V | vd |
| VP | clock swing | 3.3 V | vp |
| CL | load capacitance | 10 pF | cl (F) |
| IO | load current | 10 nA | io (A) |
| PERIOD | clock period | 5 us | set to 5 us by pump_tb |
| ISINK | discharge switch current above VKNEE | 10 uA | isink (A) |
| VKNEE | output level below which the switch acts as a resistor of VKNEE/ISINK | 0.5 V | vknee |

The ports are clk, hold, en and the real output vout. phi1 (nodes 1 and 3) is high while clk is high and phi2 (nodes 2 and 4) while clk is low, and the dead time between them is left out. When en falls, the phases that stand high step down and the clock edges no longer move the nodes. Every 5 ns the switch and the load then take (ISINK + Io) times 5 ns of charge from CL while the output is above VKNEE, and below it the output decays with the time constant CL VKNEE/ISINK. After each step the pump nodes share charge with the output through every diode that is forward-biased, so the chain follows the output down. When en rises, the phases step back to where the clock stands.

A bench that instantiates pump sets its parameters as usual. The testbench model/pump_tb.sv instead reads every value from a plusarg and writes it into the model's working copies at time 0, because parameters are fixed at compile time and one build must serve every run. Its run settings are `+periods=N` (default 1000), `+len=N`, `+off=N` and `+on=N` (en falls at the start of period off and rises at the start of period on, counting len again from there), `+vout0=V` (the output's start) and `+csv=FILE`. hold rises on the len-th falling clock edge, as in the counter, `+len=0` holds from the start, and a negative or absent len never holds. The CSV holds time and vout in the middle of every half period. pump_tb stops with an error on a value that is not a number, and prints these lines:

| Line | Value |
|---|---|
| a1 ... len | every parameter and setting in use |
| boost_v | mean vout over the 10 periods before hold rises, or before the end, in V (left out when len = 0) |
| end_v | vout at the end of the run, in V |
| discharge_us | time from en falling to vout below 0.1 V, in us (printed when en falls) |

model/run_model.py builds and runs the testbench for the scripts and the tests, and raises on a failed compile, a missing or unparsed line, or an echoed value that differs from the one sent. tests/test_model.py checks the boost and hold levels against the formulas within 5 mV at a_k = 1 and 0.9 with equal drops of 0.5 V, and with four different a_k and VD0 = 0.3 V.

The model bench also runs the model and its own pump_core boost run from the same start, ck's first rising edge with every node at 0 V, and prints the periods that each takes to reach 90 % of its boost level (model_settle_periods, transistor_settle_periods). In the run of `.ci/run` on commit d27b97c they are 83.5 and 84.5 at ss, 90.5 and 90.6 at tt, and 98.5 and 97.8 at ff.

`make model-fall` and `make model-sweep` take the parameters from the model bench at CORNER (default tt_27C_3v3), which prints a1 to a4, c_pf, vd0_v, vd_v, vp_v, cl_pf and io_na into build/model/CORNER/spec/model/CORNER/command.log.

| Target | Run | Output in build/model |
|---|---|---|
| model-fall | 500 periods of boost, then 2000 of hold | fall_CORNER.csv and .png, the boost and hold levels and the time until vout stays within 1 % of the hold level |
| model-sweep | vout after 500 periods of boost at 0 to 10 times Io, and at the end of the boost for len from 3 to 1023 | sweep_CORNER_load.csv, sweep_CORNER_len.csv and sweep_CORNER.png |

Note that the sweep over len gives vout as hold rises, which is below the settled boost level for short len. To run either script on parameters of your own, give it a file of such lines, for example `python3 -m model.fall --params tests/cases/model_params.log`.

### The whole IP as a model

model/robustbiaspump.sv is a behavioural model of the whole IP with the macro's pins, for your own mixed-signal testbench. It wires the counter of rtl/counter.sv to model/pump.sv as the IP does: pump_clk clocks the pump, hold clamps node 1, and discharge stops the phases and drains the output. Compile the three files with your testbench, for example `iverilog -g2012 -o sim.vvp my_tb.sv rtl/counter.sv model/pump.sv model/robustbiaspump.sv`.

| Port or parameter | Type | Meaning |
|---|---|---|
| clk, rst_n, en | logic input | as the macro's pins |
| len[9:0] | logic input | boost interval in periods |
| out | real output | output voltage in V, connected to a real variable |
| VDD | real parameter | supply, the pump's clock swing (3.3 V) |
| CL, IO, PERIOD | real parameters | load capacitance (10 pF), load current (10 nA) and clock period (5 us) |

The boost and hold timing, power-down and restart are the counter RTL's own, and the output follows the real-number model above with its default stray ratios and drops. The counter's outputs can be reached as INSTANCE.control.hold, INSTANCE.control.pump_clk and INSTANCE.control.discharge. The level shifters are taken as ideal, and the model has no vlogic, no presence latch and no supply order, so it cannot show the IP with vlogic absent. The counter bench (tb/counter_tb.sv) drives its load through this model. tb/robustbiaspump_tb.sv, run by tests/test_robustbiaspump_model.py, runs it at len = 3 and len = 0 with en falling in boost. At len = 3, with rst_n released 1.25 periods after a rising edge, hold rises at 100 us on the third falling edge after the release, and at len = 0 hold is high from reset on. After en falls, out slews at 1.001 V/us, which is (ISINK + Io)/CL, and crosses 1 V and 0.25 V within 10 ns of the times that the model's equations give, 0.25 V on the exponential below VKNEE (model, `make test`).

## Tools

The project needs `signoff`, the sign-off command installed on this machine. It judges every row of the specification over corners and mismatch, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list (signoff/pending), which also names every part of the specification that is not built yet.

Besides signoff the project uses ngspice 45 with its d_cosim code model and `vlnggen` script, Verilator, Icarus Verilog 13 for the model and the counter's benches, g++, GNU make, Magic and netgen (through signoff, and Magic for the macro's LEF), KLayout's Python module for the layout script (`$PYTHON_EXE`, or `LAYOUT_PYTHON=...`), and Python 3 with numpy, pytest and matplotlib. The counter is placed and routed by the stock OpenROAD-flow-scripts in `$FLOW_HOME` (Yosys, OpenROAD and KLayout). The kit is sky130A under `$PDK_ROOT`.

## Use

On a fresh machine these commands do the set-up and the work:

```
make gds          # draws pump_core, ls_up, discharge and the presence latch into build/gds
make sim          # builds the counter model and both layouts, then runs the pump bench at typical and prints its figures
make test         # installs numpy, pytest and matplotlib if needed, then runs the measurement and model tests
make model-fall   # runs the model bench at typical, then the model's fall from boost to hold
make model-sweep  # the same bench, then the model against load current and len
make crossings    # runs the block benches and the pump bench at the crossings (doc/crossings.md)
make stopped      # stops the clock after a boost, at typical and at fast and hot, for the datasheet
make layout-png   # redraws the layout pictures of the four blocks and the macro in doc from the GDS
make flow         # takes the counter through the stock flow to its routed block in build/flow (GDS, DEF, powered netlist)
make macro        # draws the macro with the routed counter into build/gds/robustbiaspump.gds and writes its LEF in build/lef
```

`make signoff` runs the whole sign-off of the circuit (`signoff run signoff/robustbiaspump.toml`), and `signoff run signoff/pump_core.toml`, `signoff/ls_up.toml`, `signoff/discharge.toml` and `signoff/presence.toml` those of the drawn blocks. `signoff run signoff/robustbiaspump_macro.toml` signs off the macro (after `make macro`), and its deck runs one corner at a time on the whole extraction with `signoff sim signoff/robustbiaspump_macro.toml macro --corner tt_27C_3v3`, or with the counter in d_cosim with `signoff sim signoff/robustbiaspump.toml macro --corner tt_27C_3v3`. `.ci/run` is what CI runs. The block benches are run one corner at a time while designing, for example `signoff sim signoff/robustbiaspump.toml nocdrv --corner ss_m20C_3v0 --at vdd=3.6`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block |
| rtl | the counter and its d_cosim wrapper |
| tb | the counter's testbenches and their runner, the whole-IP model's known-answer testbench, and the d_cosim pin-order deck |
| model | the real-number model, the model of the whole IP, the model's testbench and the scripts that run it |
| benches | the pump bench, the power-down bench, the macro's deck, the block benches (the presence latch's start-up among them), pump_core's dead-time bench, and the stopped-clock bench with its configuration (benches/datasheet.toml) |
| layout | the klayout.db scripts of pump_core (one module a region), ls_up, discharge, the presence latch and the macro, the macro's LEF script for Magic, and the picture script |
| crossings | the configuration and script of the crossing runs |
| measure | Python measurements that .meas cannot make (voltage stress, phi1s pulse widths, bypass latch periods, the power-down bench's and the macro deck's times and currents, the presence latch's start-up levels) |
| flow | the counter's flow configuration, SDC and pin plan, the flow script, the DEF pin reader, the per-corner timing script and the report reader |
| signoff | the sign-off configurations (the circuit, the macro, and pump_core, ls_up, discharge and the presence latch as drawn), the locked limits and the pending list |
| tests | measurement tests, their inputs (tests/cases) and the planted faults (tests/faults) |
| doc | the datasheet, design notes, the design review table, the crossing table, and the plots and layout pictures |
