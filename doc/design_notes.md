# Design notes

Each entry is a failure met while the first transistor-level cut was brought up, with its cause and the fix that went in. Figures come from `signoff sim signoff/robustbiaspump.toml pump` on the schematic unless a note says otherwise.

## Two counter instances in one ngspice run

The first pump bench held the boost run and the hold run as two copies of the top level in one transient, each with its own d_cosim counter. ngspice stopped at the first step. The Verilator shim that ngspice compiles into the counter library keeps its last reported outputs in static storage, so two instances of one library share that state, and the second one crashed the run.

The bench now runs its cases one after another in one ngspice process, with `alterparam` and `reset` between them. A reset re-creates the counter.

## Stale counter output after a reset

The shim's static output table also outlives a `reset`, while the re-created d_cosim output starts low. A len = 0 run that followed a run ending in hold never reported its high level, and hold stayed low for the whole run.

The hold run (len = 0) is the first run of the pump bench, before any run has set hold. The counter wrapper stays a plain pin map, so the model in the run is exactly `rtl/counter.sv`. A masking workaround inside the wrapper was tried and taken out again, because it delayed hold from power-up.

## Feedback kick in the non-overlap clock driver

With the feedback inverters of nocdrv drawn with an 8 um pull-down, the output of each NOR gate coupled its 3.3 V swing into the weakly held feedback node through the gate capacitance of the NOR's input devices. fb1 fell to -0.69 V at every clock edge, and with the counter's XSPICE elements in the deck ngspice stopped with a timestep too small at the NOR output a2.

The feedback gate now sits at the rail end of each NOR's PMOS stack, and the feedback inverters use 0.42/1 devices. In the nocdrv block bench (`signoff sim signoff/robustbiaspump.toml nocdrv`, ideal loads of 1.1 pF and 2.1 pF) the undershoot is now 9 to 26 mV, and the dead time, in both orders, is 35 to 40 ns at tt, ss and ff, 31 to 32 ns at ss with 3.6 V, and 42 to 46 ns at ff with 3.0 V.

## Timestep too small at the slow corner

After the driver fix, the pump bench still stopped at ss, 3.0 V, -20 C, at the first phi1 edge. A reduced deck without the counter but with ngspice's trtol set to 1 (which the XSPICE elements force) showed the same. Removing the deep n-well junctions cured it, and so did giving them no perimeter, so the cause is the sidewall charge of the kit's `diode_ps2dn` model in that condition.

Each deep n-well junction is now given as an equivalent area with no perimeter. The area is chosen to keep the forward current of the drawn 6 um by 6 um well exact (36 um2 plus 24 um times jsw/js), and 4 fF per node is added back for the sidewall capacitance that the equivalent area leaves out between 3 V and 10 V of reverse bias. ngspice's `xtrtol=7` also let the run finish, but then an 11 ns step across phi1's rising edge flipped the bypass latch in the simulation and the switch closed 48 periods early, so that option was not kept.

## Bypass gate pulse during the supply ramp

At ss and -20 C the bypass gate rose above vdd/2 for a moment while the supplies ramped, before the level shifters had resolved, and the first-rise measurement read a switch error of -501 periods. Node 1 sits at vss at that time, so the pulse does no harm. switch_error_periods is now taken at the gate's last rise in the boost run, and the gate's level at the release of rst_n is printed beside it (boost_gate_v).

## Floating MIM stack plates

The inner plates of the C3 and C4 stacks had no DC path, so their split was set by charge at power-up and then by MIM leakage, which the kit's model does not have. A transient of the bare stacks with femtoampere leakage sources could not show this either, because the floating plates drift by ngspice's charge tolerance from step to step, which is far larger than the leakage. The hazard rests on the hand calculation: 1 fA on about 4 pF moves a plate by 0.25 mV/s.

A first balancing path put eight diode-connected 0.42/20 NMOS in series across each unit, in one shared p-well on the unit's lower plate. The body bias of the upper devices shut the string off, and in the stack bench at ff, 3.6 V and 85 C a unit started at 5.1 V fell only to 4.80 V in 200 ms. Each unit now has one off 1/0.5 NMOS across it in its own isolated p-well (cells/balance.sp). Its drain-induced barrier lowering gives about 65 pA/V of restoring slope at 220 pA, and the stack bench shows a unit started at 5.1 V back under 4.0 V in 39 ms, settling at 3.06 V. Device mismatch sets the split to within about 0.4 V (one sigma), and the worst unit of eight mismatch samples settles at 3.95 V, a stress ratio of 0.79.

## Budgets not met by the first cut

The level shifter draws 81 nA from vdd at typical in its block bench, with 50 fF on each output, against 50 nA in its budget. The loads alone take 66 nA at 200 kHz, and the cell itself about 17 nA. nocdrv draws 163 nA at typical in its block bench against 150 nA. Both are blocks inside the 1.5 uA row, which the whole circuit meets with 0.46 uA at typical. Both stay on the pending list.
