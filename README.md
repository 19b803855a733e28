# robustbiaspump

robustbiaspump is a microwatt Dickson charge pump on SKY130 that biases a capacitive MEMS sensor. It pumps the 3.3 V rail to a boost level of at least 6.8 V for a programmable number of clock periods, then drops to a hold level of about three quarters of that by shorting the first of its four stages. The chain's input is ground, so one NMOS at the first pump node (the stage bypass) clamps that node without shorting a supply, and stage 1's clock is stopped at the same time. A SystemVerilog counter sets the boost interval and runs inside the transistor-level ngspice run through d_cosim and Verilator.

Every analog block is hand-written SPICE on the kit's 5 V/10.5 V devices and MIM capacitors, with the reason for each size beside the device. The IP holds no 1.8 V device. The core is not drawn yet, so every figure below comes from the schematic, with estimated wire loads.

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
| bypass | cells/bypass.sp | phi1 hold node1 phi1s vdd vss |
| xfer_diode | cells/xfer_diode.sp | a k |
| balance | cells/balance.sp | hi lo |
| pump_core | cells/pump_core.sp | ck hold out n1 n2 n3 n4 vdd vss |
| dnw_junctions | cells/dnw_junctions.sp (simulation only) | n1 n2 n3 n4 vss |
| robustbiaspump | cells/robustbiaspump.sp | clk rst_n len9 ... len0 out vdd vlogic vss |
| counter | rtl/counter.sv | clk rst_n len[9:0] hold |

The counter's hold rises on the len-th falling clock edge after rst_n rises (len from 3 to 1023), and is high at all times when len = 0.

## Results

All figures below come from the schematic, with estimated wire loads, in the run `signoff run signoff/robustbiaspump.toml` that `.ci/run` makes. The corners are tt (3.3 V, 27 C), ss (3.0 V, -20 C, cap and res high) and ff (3.6 V, 85 C, cap and res low), with vlogic at 1.8 V, 1.60 V and 1.95 V.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Boost level | at least 6.8 V (7.5 V stretch) | 10.52 V | 8.97 V | 12.19 V |
| Boost level, 8 mismatch samples | at least 6.8 V | 10.50 to 10.53 V | | |
| Hold level over boost level | 0.65 to 0.85 | 0.734 | 0.729 | 0.740 |
| Settling to 90 % of boost | at most 300 periods | 94.8 | 87.2 | 102.8 |
| Ripple at boost, peak to peak | at most 20 mV | 2.77 mV | 2.76 mV | 2.77 mV |
| Current from the 3.3 V rail, boost | at most 1.5 uA (1.0 uA stretch) | 0.457 uA | | |
| Current from the 3.3 V rail, hold | at most 1.5 uA | 0.405 uA | | |
| Voltage stress over rating | at most 1.0 | | | 0.771 |
| Bypass engagement against the count | -1 to +1 periods | -0.249 | -0.249 | -0.249 |
| Model against transistors | within 0.3 V | not built | | |
| Counter bench, reset test and flow | no failure, no negative slack | not built | | |
| MIM stack balance (own row) | at most 1.0 | | | 0.615, and 0.791 worst of 8 mismatch samples |

The pump bench also prints figures that no row bounds. They come from the same run.

| Figure | tt | ss | ff |
|---|---|---|---|
| Boost drift over the last 50 periods before the change (drift_mv) | 0.89 mV | 0.37 mV | 1.83 mV |
| Node 1's lowest level in boost (node1_low_v) | -0.39 V | -0.50 V | -0.26 V |
| Node 1's deep n-well junction, mean forward current (dnw1_na) | 3.5 nA | 1.3 nA | 6.4 nA |
| Node 1 in hold, highest level (hold_node1_v) | 0.86 mV | 0.88 mV | 0.88 mV |
| Bypass gate at the release of rst_n in the hold run (hold_gate_v) | 3.30 V | 3.00 V | 3.60 V |
| Node 1 when the switch closes (switch_node1_v) | -15 mV | -45 mV | -6 mV |
| Shortest phi1s high pulse, boost and reset runs (phi1s_min_pulse_periods) | 0.494 | 0.493 | 0.494 |
| Switch opening after phi1 falls, reset run (reset_open_lag_ns) | 0.6 ns | 0.6 ns | 0.5 ns |

The stress figure at ff is set by D4's deep n-well junction (12.6 V of its 16.3 V). At tt and ss the worst pair is the gate of a delay PMOS in nocdrv, whose drain is kicked below ground by the phi1 edge (3.9 V of 5.5 V at tt).

## Tools

The project needs `signoff`, the sign-off command installed on this machine. It judges every row of the specification over corners and mismatch, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list (signoff/pending), which also names every part of the specification that is not built yet.

Besides signoff the project uses ngspice 45 with its d_cosim code model and `vlnggen` script, Verilator, g++, GNU make, and Python 3 with numpy and pytest. The kit is sky130A under `$PDK_ROOT`.

## Use

On a fresh machine these two commands do the set-up and the work:

```
make sim     # builds the counter model, then runs the pump bench at typical and prints its figures
make test    # installs numpy and pytest if needed, then runs the measurement tests
```

`make signoff` runs the whole sign-off (`signoff run signoff/robustbiaspump.toml`), and `.ci/run` is what CI runs. The block benches of ls_up and nocdrv are run by hand, for example `signoff sim signoff/robustbiaspump.toml ls_up --corner ss_m20C_3v0 --at vdd=3.6`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block |
| rtl | the counter and its d_cosim wrapper |
| benches | the pump bench and the block benches |
| measure | Python measurements that .meas cannot make (voltage stress, phi1s pulse widths) |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | measurement tests, their inputs (tests/cases) and the planted faults (tests/faults) |
| doc | design notes and the design review table |
