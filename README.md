# robustbiaspump

robustbiaspump is a microwatt Dickson charge pump on SKY130 that biases a capacitive MEMS sensor. It pumps the 3.3 V rail to a boost level of at least 6.8 V for a programmable number of clock periods, then drops to a hold level of about three quarters of that by shorting the first of its four stages. The chain's input is ground, so one NMOS at the first pump node (the stage bypass) clamps that node without shorting a supply, and stage 1's clock is stopped at the same time. A SystemVerilog counter sets the boost interval and runs inside the transistor-level ngspice run through d_cosim and Verilator.

Every analog block is hand-written SPICE on the kit's 5 V/10.5 V devices and MIM capacitors, with the reason for each size beside the device. The IP holds no 1.8 V device. The core is not drawn yet, so every figure below comes from the schematic, with estimated wire loads.

## Block diagram

```
  1.8 V domain                              3.3 V domain
                                  +------------------------- pump_core ----------------------------+
  clk --+--> ls_up (clock) --ck-->| nocdrv --phi1--+---------------------------> C3 (2 units) n3    |
        |                         |        --phi2--|---------------------------> C2 n2, C4 (3 units) n4
        |                         |                +--> bypass: latch, gate drive, phi1s --> C1 n1 |
        v                         |                          ^            switch n1 to vss         |
  rst_n --> counter (d_cosim) ----|--> ls_up (hold) ---------+                                     |
  len[9:0]     hold               |  vss -D0-> n1 -D1-> n2 -D2-> n3 -D3-> n4 -D4-> out ------------+--> out
                                  +--------------------------------------------------------------------+
```

D0 to D4 are transfer diodes, each the drain-to-body junction of an nfet_g5v0d10v5 in its own deep n-well. Odd nodes are pumped by phi1 and even nodes by phi2. In hold, node 1 is held at vss and its clock rests low, so three stages remain.

| Block | File | Ports |
|---|---|---|
| ls_up | cells/ls_up.sp | in out outb vlogic vdd vss |
| nocdrv | cells/nocdrv.sp | ck phi1 phi2 vdd vss |
| bypass | cells/bypass.sp | phi1 hold node1 phi1s vdd vss |
| xfer_diode | cells/xfer_diode.sp | a k |
| pump_core | cells/pump_core.sp | ck hold out n1 n2 n3 n4 vdd vss |
| dnw_junctions | cells/dnw_junctions.sp (simulation only) | n1 n2 n3 n4 vss |
| robustbiaspump | cells/robustbiaspump.sp | clk rst_n len9 ... len0 out vdd vlogic vss |
| counter | rtl/counter.sv | clk rst_n len[9:0] hold |

The counter's hold rises on the len-th falling clock edge after rst_n rises (len from 3 to 1023), and is high at all times when len = 0.

## Results

RESULTS_TABLE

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
