# robustbiaspump

robustbiaspump is a microwatt Dickson charge pump on SKY130 that biases a capacitive MEMS sensor. It pumps the 3.3 V rail to a boost level of at least 6.8 V for a programmable number of clock periods, then drops to a hold level of about three quarters of that by shorting the first of its four stages. The chain's input is ground, so one NMOS at the first pump node (the stage bypass) clamps that node without shorting a supply, and stage 1's clock is stopped at the same time. A SystemVerilog counter sets the boost interval and runs inside the transistor-level ngspice run through d_cosim and Verilator.

Every analog block is hand-written SPICE on the kit's 5 V/10.5 V devices and MIM capacitors, with the reason for each size beside the device. The IP holds no 1.8 V device. pump_core is drawn by a klayout.db script (layout/pump_core.py), and every transistor row of the specification runs on its extraction. The two level shifters (ls_up) are not drawn and stay schematics.

The datasheet (doc/datasheet.md) gives the pins, the operating conditions, the electrical characteristics over the corners, the boost and hold timing, and the error budget of the boost level.

## Block diagram

```
 1.8 V domain                          3.3 V domain
                                     +------------------------------- pump_core --------------------------------+
 clk ---+--> ls_up (clock) ---ck---->| nocdrv --phi1--+------------------------------> C3, two units (n3)       |
        |                            |        --phi2--|------------------------------> C2 (n2), C4, three (n4)  |
        v                            |                +--> bypass: latch, gate drive --phi1s--> C1 (n1)         |
 rst_n --> counter (d_cosim)         |                        ^         switch from n1 to vss                   |
 len[9:0]   | hold                   |                        |                                                 |
            +--> ls_up (hold) -hold->|------------------------+                                                 |
                                     |  vss -D0-> n1 -D1-> n2 -D2-> n3 -D3-> n4 -D4-> out ----------------------|--> out
                                     +--------------------------------------------------------------------------+
```

D0 to D4 are transfer diodes, each the drain-to-body junction of an nfet_g5v0d10v5 in its own deep n-well. Odd nodes are pumped by phi1 and even nodes by phi2. In hold, node 1 is held at vss and its clock rests low, so three stages remain. C3 is two MIM units in series and C4 three, so no unit sees more than the kit's 5.0 V, and an off NMOS across every stacked unit (balance) gives the inner plates a DC path that sets their split.

| Block | File | Ports |
|---|---|---|
| ls_up | cells/ls_up.sp | in out outb vlogic vdd vss |
| nocdrv | cells/nocdrv.sp | ck phi1 phi2 vdd vss |
| bypass | cells/bypass.sp | phi1 hold node1 phi1s gate vdd vss |
| xfer_diode | cells/xfer_diode.sp | a k |
| balance | cells/balance.sp | hi lo |
| stack_two, stack_three | cells/mim_stack.sp | top bottom mid, top bottom low high |
| pump_core | cells/pump_core.sp, drawn by layout/pump_core.py | ck hold out n1 n2 n3 n4 c3mid c4low c4high vdd vss |
| dnw_junctions | cells/dnw_junctions.sp (simulation only) | n1 n2 n3 n4 c3mid c4low c4high vss |
| robustbiaspump | cells/robustbiaspump.sp | clk rst_n len9 ... len0 out vdd vlogic vss |
| counter | rtl/counter.sv | clk rst_n len[9:0] hold |

The counter's hold rises on the len-th falling clock edge after rst_n rises (len from 3 to 1023), and is high at all times when len = 0.

## Results

The figures below come from the run of `.ci/run` on commit 1a61ed0 (`signoff run signoff/robustbiaspump.toml`), on the extracted pump_core with ls_up as a schematic. signoff's table marks these rows "on the schematic" because ls_up has no layout. The corners are tt (3.3 V, 27 C), ss (3.0 V, -20 C, cap and res high) and ff (3.6 V, 85 C, cap and res low), with vlogic at 1.8 V, 1.60 V and 1.95 V.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Boost level | at least 6.8 V (7.5 V stretch) | 10.35 V | 8.81 V | 12.00 V |
| Boost level, 8 mismatch samples | at least 6.8 V | 10.34 to 10.36 V | | |
| Hold level over boost level | 0.65 to 0.85 | 0.729 | 0.723 | 0.735 |
| Settling to 90 % of boost | at most 300 periods | 89.8 | 83.8 | 97.8 |
| Ripple at boost, peak to peak | at most 20 mV | 2.91 mV | 2.90 mV | 2.92 mV |
| Current from the 3.3 V rail, boost | at most 1.5 uA (1.0 uA stretch) | 0.562 uA | | |
| Current from the 3.3 V rail, hold | at most 1.5 uA | 0.497 uA | | |
| Voltage stress over rating | at most 1.0 | | | 0.759 |
| Bypass engagement against the count | -1 to +1 periods | -0.249 | -0.249 | -0.249 |
| Model against transistors, boost (model bench) | within 0.3 V | 0.078 V | 0.081 V | 0.011 V |
| Counter bench failures, Icarus (one corner) | 0 | 0 | | |
| Counter outputs unknown after reset, Icarus (one corner) | 0 | 0 | | |
| Counter setup slack, slow and fast Liberty, 5 % derate (stock flow) | at least 0 | 1496.2 ns | | |
| Counter hold slack, slow and fast Liberty, 5 % derate (stock flow) | at least 0 | 0.126 ns | | |
| Counter routing and DRC violations (stock flow) | 0 | 0 | | |
| MIM stack balance (own row, stack bench, schematic) | at most 1.0 | | | 0.671, and 0.787 worst of 8 mismatch samples |
| ls_up at ss, vdd 3.6 V (own rows, schematic) | ratio at least 2, delay at most 200 ns | | 5.46, 3.3 ns | |
| nocdrv dead time at ss, vdd 3.6 V (own row, schematic, 8 mismatch samples) | at least 20 ns | | 31.2 ns worst | |
| nocdrv settled swing over vdd less 50 mV (own row, schematic) | at least 0 | 49.3 mV | 50.0 mV | 49.9 mV |

The extraction lowers the boost level by 0.17 V at tt, 0.16 V at ss and 0.19 V at ff from the schematic with its estimated wire loads (10.52 V, 8.97 V, 12.19 V), mostly through the inner plates of the MIM stacks, which carry 10 to 15 fF more than estimated (doc/design_notes.md). The boost current rose from 0.457 uA, because nocdrv's delay stage was mended (finding R9) and the clock nets carry their drawn load.

pump_core alone has its own configuration (signoff/pump_core.toml), which `.ci/run` signs off with SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match of 68 devices and 12 ports, the layout fault caught, and its dead time on the extraction.

| pump_core, extracted | tt | ss | ff |
|---|---|---|---|
| Dead time between phi1 and phi2, both orders (at least 20 ns) | 44.2 ns | 49.8 ns | 37.2 ns |
| Area | 23,381 um2 (237.7 um by 98.4 um) | | |

The pump bench also prints figures that no row bounds, from the same run:

| Figure | tt | ss | ff |
|---|---|---|---|
| Boost drift over the last 50 periods before the change (drift_mv) | 0.71 mV | 0.30 mV | 1.39 mV |
| Node 1's lowest level in boost (node1_low_v) | -0.39 V | -0.50 V | -0.26 V |
| Node 1's deep n-well junction, mean forward current (dnw1_na) | 3.4 nA | 1.4 nA | 6.5 nA |
| Node 1 in hold, highest level (hold_node1_v) | 10.7 mV | 8.1 mV | 13.6 mV |
| Bypass gate at the release of rst_n in the hold run (hold_gate_v) | 3.30 V | 3.00 V | 3.60 V |
| Node 1 when the switch closes (switch_node1_v) | -30 mV | -85 mV | -12 mV |
| Shortest phi1s high pulse, boost and reset runs (phi1s_min_pulse_periods) | 0.492 | 0.490 | 0.492 |
| Switch opening after phi1 falls, reset run (reset_open_lag_ns) | 1.2 ns | 1.3 ns | 1.0 ns |

The stress figure at ff is set by D4's deep n-well junction (12.4 V of its 16.3 V). Node 1 in hold rose from 0.9 mV on the schematic to 10.7 mV on the extraction: phi1 keeps running in hold, and its rising edge lifts the resting phi1s by 17 mV through their drawn coupling, which C1 carries onto node 1 until the switch pulls it back. The crossings of supply, temperature and passives that the corners leave out are in doc/crossings.md, and the layout is pictured below.

![pump_core layout](doc/pump_core_layout.png)

The MIM field (C1, C2, C4's three units and C3's two) sits on top, the row of ten deep n-well islands with the guard rings around D0 to D2 and the bypass switch below it, and the clock and bypass logic at the bottom right. The picture is made by layout/plot_core.py (`make layout-png`).

## Real-number model

model/pump.sv is a real-number SystemVerilog model of the pump for Icarus Verilog, built on Dickson's analysis as given in Z. Sisman, "Design, implementation, manufacturing and measurements of Dickson charge pump circuits for capacitive micromachined sensor biasing", M.S. thesis, Bilkent University, 2019, section 3.2. The node voltages are reals and start at 0 V. At every clock edge the nodes of the rising phase move up by a_k Vp and those of the falling phase move down by the same amount, where a_k = C/(C + Cs_k) is the stray ratio of node k. Every transfer diode that is then forward-biased beyond its drop shares charge between the capacitances on its two sides (C/a_k at node k, CL at out) until its drop is back to its own value, with the charge kept. This repeats until no diode is forward-biased beyond its drop. vss is an ideal source. The load takes Io T/2 from out at every edge, in one step for the half period just ended.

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

The ports are clk, hold and the real output vout. phi1 (nodes 1 and 3) is high while clk is high and phi2 (nodes 2 and 4) while clk is low, and the dead time between them is left out.

A bench that instantiates pump sets its parameters as usual. The testbench model/pump_tb.sv instead reads every value from a plusarg and writes it into the model's working copies at time 0, because parameters are fixed at compile time and one build must serve every run. Its run settings are `+periods=N` (default 1000), `+len=N` and `+csv=FILE`. hold rises on the len-th falling clock edge, as in the counter, `+len=0` holds from the start, and a negative or absent len never holds. The CSV holds time and vout in the middle of every half period. pump_tb stops with an error on a value that is not a number, and prints these lines:

| Line | Value |
|---|---|
| a1 ... len | every parameter and setting in use |
| boost_v | mean vout over the 10 periods before hold rises, or before the end, in V (left out when len = 0) |
| end_v | vout at the end of the run, in V |

model/run_model.py builds and runs the testbench for the scripts and the tests, and raises on a failed compile, a missing or unparsed line, or an echoed value that differs from the one sent. tests/test_model.py checks the boost and hold levels against the formulas within 5 mV at a_k = 1 and 0.9 with equal drops of 0.5 V, and with four different a_k and VD0 = 0.3 V.

`make model-fall` and `make model-sweep` take the parameters from the model bench at CORNER (default tt_27C_3v3), which prints a1 to a4, c_pf, vd0_v, vd_v, vp_v, cl_pf and io_na into build/model/CORNER/spec/model/CORNER/command.log.

| Target | Run | Output in build/model |
|---|---|---|
| model-fall | 500 periods of boost, then 2000 of hold | fall_CORNER.csv and .png, the boost and hold levels and the time until vout stays within 1 % of the hold level |
| model-sweep | vout after 500 periods of boost at 0 to 10 times Io, and at the end of the boost for len from 3 to 1023 | sweep_CORNER_load.csv, sweep_CORNER_len.csv and sweep_CORNER.png |

Note that the sweep over len gives vout as hold rises, which is below the settled boost level for short len. To run either script on parameters of your own, give it a file of such lines, for example `python3 -m model.fall --params tests/cases/model_params.log`.

## Tools

The project needs `signoff`, the sign-off command installed on this machine. It judges every row of the specification over corners and mismatch, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list (signoff/pending), which also names every part of the specification that is not built yet.

Besides signoff the project uses ngspice 45 with its d_cosim code model and `vlnggen` script, Verilator, Icarus Verilog 13 for the model and the counter's benches, g++, GNU make, Magic and netgen (through signoff), KLayout's Python module for the layout script (`$PYTHON_EXE`, or `LAYOUT_PYTHON=...`), and Python 3 with numpy, pytest and matplotlib. The counter is placed and routed by the stock OpenROAD-flow-scripts in `$FLOW_HOME` (Yosys, OpenROAD and KLayout). The kit is sky130A under `$PDK_ROOT`.

## Use

On a fresh machine these commands do the set-up and the work:

```
make gds          # draws pump_core into build/gds/pump_core.gds
make sim          # builds the counter model, then runs the pump bench at typical and prints its figures
make test         # installs numpy, pytest and matplotlib if needed, then runs the measurement and model tests
make model-fall   # runs the model bench at typical, then the model's fall from boost to hold
make model-sweep  # the same bench, then the model against load current and len
make crossings    # runs the block benches and the pump bench at the crossings (doc/crossings.md)
make layout-png   # redraws doc/pump_core_layout.png from the GDS
make flow         # takes the counter through the stock flow to a routed block and prints its slack and violations
```

`make signoff` runs the whole sign-off of the circuit (`signoff run signoff/robustbiaspump.toml`), and `signoff run signoff/pump_core.toml` that of the drawn core. `.ci/run` is what CI runs. The block benches are run one corner at a time while designing, for example `signoff sim signoff/robustbiaspump.toml nocdrv --corner ss_m20C_3v0 --at vdd=3.6`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block |
| rtl | the counter and its d_cosim wrapper |
| model | the real-number model, its testbench and the scripts that run it |
| benches | the pump bench, the block benches and pump_core's dead-time bench |
| layout | the klayout.db script of pump_core, one module a region, and the picture script |
| crossings | the configuration and script of the crossing runs |
| measure | Python measurements that .meas cannot make (voltage stress, phi1s pulse widths, bypass latch periods) |
| flow | the counter's flow configuration and SDC, the flow script, its per-corner timing script and report reader |
| signoff | the sign-off configurations (the circuit, and pump_core as drawn), the locked limits and the pending list |
| tests | measurement tests, their inputs (tests/cases) and the planted faults (tests/faults) |
| doc | design notes, the design review table, the crossing table and the layout picture |
