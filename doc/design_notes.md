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

## Block currents against their budgets

The first cut's level shifter drew 81 nA at typical in its block bench against 50 nA in its budget, and nocdrv 163 nA against 150 nA. Both benches then drove ideal capacitors (50 fF on each shifter output, 1.1 pF and 2.1 pF on the clocks), and 66 nA of the shifter's figure was its two 50 fF loads.

Each block bench now drives what the block drives in pump_core. The clock shifter drives nocdrv's ck input and the hold shifter bypass's hold input, each load on a supply of its own. nocdrv drives its MIM units as pump_core wires them (C1 through the bypass block, C2, the C3 and C4 stacks with their balance devices), with each top plate fed from its mean level through 100 Mohm and 30 fF, so that the plates float through the clock edges as they do in the pump. With the loads as wired, each shifter draws 26 nA at typical (`signoff sim signoff/robustbiaspump.toml ls_up --corner tt_27C_3v3 --samples 0`, schematic), and nocdrv 149.9 nA (`signoff sim signoff/robustbiaspump.toml nocdrv --corner tt_27C_3v3 --samples 0`, schematic). Both budgets are met at typical. nocdrv draws 212 nA at ff, 3.6 V and 85 C, which the plan does not budget.

## Delay-node kick in the non-overlap clock driver (R9)

In the first cut each delay stage of nocdrv charged its node na1 through a 0.42/20 PMOS whose gate was phi1. The gate's 8.4 um2 coupled every phi1 edge into na1, which swung from -0.65 V to 4.14 V at ss, -20 C and 3.6 V. XMP8 then saw 4.25 V from gate to source, a stress ratio of 0.774, the worst of the IP at that crossing.

The long PMOS now has its gate on vss and acts as a resistor, fed from vdd by a small switch (XMP7). Three versions were run before the one that went in:

| Version | na1 range, pump at ss, -20 C, 3.6 V | Dead time | Why it was left |
|---|---|---|---|
| Switch gated by phi1, resistor below it | -0.59 V to 3.61 V | 31 ns | The resistor's channel re-forms as p7 jumps from about 1.4 V to vdd, and the model draws part of that charge from na1. |
| Resistor split into four 0.42/5 sections | -0.11 V on na1, but -3.39 V on the first inner node | 35 ns | The inner nodes hold almost no capacitance, so each section's share drove them far below vss (stress ratio 1.22 in the pump at tt). |
| Resistor above the switch, always on | -0.17 V | 13 to 20 ns | The resistor's channel, charged to vdd, dumps into na1 as the switch closes and cuts the delay to below the 20 ns row. |

The first version's nocdrv bench showed only -0.2 V, because its MIM top plates sat on stiff sources and slowed phi1's fall to 10 ns. In the pump a top plate floats while no diode conducts, and phi1 falls in about 1 ns. The bench now feeds each top plate through 100 Mohm, and prints how far each delay node (na, and the switch node p) goes beyond the rails.

The switch now takes the NOR output a1, two stages ahead of phi1, so the resistor's channel forms while XMN7 still holds na1. The delay cap went from 3 um to 3.1 um square, which keeps the dead time at the worst crossing above 27 ns under mismatch for 149.9 nA at typical. In the pump at ss, -20 C, 3.6 V on the schematic (`signoff sim signoff/robustbiaspump.toml pump --corner ss_m20C_3v0 --at vdd=3.6 --samples 0 --schematic`), na1 now stays between -0.39 V and 3.61 V and p7 reaches 4.0 V. The worst stress ratio there is 0.756 (0.774 before), set by the bypass block's phi1 inverter, gate to source 4.16 V, while phi1 undershoots to -0.56 V in the first two periods from zero. XMN7's drain junction is forward-biased by at most 0.39 V, where its current is negligible.

## Probed nets on the extraction

The pump bench measured the bypass switch's gate as v(xdut.xcore.xbypass.gate). On the extracted netlist that net is flat (xbypass_gate), and the bench's `meas` commands in its control block are not renamed, so the first extracted run stopped with "no such vector". The gate is now a port of bypass, named switch_gate in pump_core, and carries that label in the layout, so one name serves the schematic, the extraction and a run under a layout fault.

## Extracted capacitances against the estimates

pump_core.sp carried estimated wire loads until the core was drawn. The extraction (`signoff extract signoff/robustbiaspump.toml pump_core`, Magic, capacitance only) gives these capacitances to vss:

| Net | Estimate | Extracted | Note |
|---|---|---|---|
| phi1 | 42.2 fF | 36.2 fF | C3's lower bottom plate, B3A's deep n-well, the riser past the diode row |
| phi2 | 59.7 fF | 49.6 fF | C2's and C4's bottom plates, B4A's deep n-well |
| phi1s | 15.1 fF | 21.2 fF | C1's bottom plate and its track |
| c3mid | 17.7 fF | 32.7 fF | the upper unit's met3 plate, its strap and track, and B3B's deep n-well |
| c4low, c4high | 25.1 fF | 35.9 fF, 36.1 fF | as c3mid |
| n1, n2 | 8 fF | 12.4 fF, 11.3 fF | includes the deep n-well's 4.3 fF, which dnw_junctions.sp also holds |
| n3, n4 | 8 fF | 18.3 fF, 16.0 fF | longer tracks, and a balance island's drain |
| out | 8 fF | 1.0 fF | D4's drain pad only, since the port is not routed |

Magic also places about 84 aF/um2 between the met4 and met3 of every MIM unit, outside the kit's model (43.5 fF on C1, 99.8 fF on C3's upper unit, 134 fF on each C4 unit), about 4 % of each unit. That capacitance is in every extracted run. The inner plates carry 10 to 15 fF more than estimated, which lowers a3 and a4 slightly. The stack bench now uses the extracted inner-plate figures.

## A schematic fault on a drawn core

The planted bypass fault patched only cells/bypass.sp. Once pump_core ran on its extraction, the patched schematic no longer reached the simulation, and in the first CI run of the drawn core the function row stayed met under the fault. The patch now feeds the gate inverter from the latch's true output in the schematic and in the clock region's drawing alike, as a designer who drew a wrong schematic faithfully would, so LVS still matches and the function row on the extraction fails.

## Drawing the core

layout/pump_core.py places three regions and wires them on met2, met3 and met4 through two channels: the MIM field (layout/mim_field.py), the diode row with its islands, guard rings and the bypass switch (layout/diode_row.py), and the clock and bypass logic (layout/clock_region.py). Each region module holds the functions for its own device kinds (the MIM unit with its via3 array, the deep n-well island with its ring and tap, the tap rings, the thick-oxide transistor with its contacts), and each kind was drawn alone and passed through `signoff extract` on a scratch configuration before its region was assembled. Those scratch runs are not part of the repository. The regions keep met3 and met4 free, except the MIM field, so that the channels can cross them. nocdrv's two phase paths are one drawn cell placed twice, the second mirrored, and the five balance islands are one function drawn alike in one orientation.

## The model bench's block simulations

The model bench measures each stray ratio from the steps of a node and of its clock across a rising and a falling edge of ck, with the measured nodes floating through 1 Gohm near their levels and their neighbours held so that no diode conducts. The first version started the floating nodes at their mean levels, while every clock starts low, and node 1 then sat half a swing too high. The nodes now start half a swing below their levels. Node 1 still settles about 0.1 V below vss in the first periods, because the bypass switch closes while its latch resolves from zero, so a1 is read with D0 forward-biased by about 0.12 V, well short of conduction.

The make targets of the model first looked for the bench's figures in a run.log. A command bench writes its output to command.log, so `make model-fall` stopped on a fresh run, and the targets now read command.log.

## A circuit fault that moves a figure of the model

The planted driver fault takes each clock driver's pull-down gate from the NOR output instead of the pre-driver, in the schematic and the drawn phase block alike, so LVS still matches. In the nocdrv bench at tt the settled swing falls to nothing (swing_margin_mv -3251 against a row of at least 0), and in a copy of the project under the fault the model bench stops on Vp, because the clocks hardly move across the edges.

## Trapezoidal ringing at the bypass latch

A block simulation of the extracted pump_core at ss, -20 C and 3.6 V, with trapezoidal integration and a 20 ns step limit, showed phi1 ringing from step to step after each rise, phi1b alternating around vss, and the bypass latch flipping in phi1's high half, so phi1s gave runts. The latch's storage node (holdb) floats only while phi1 and phi1b are apart, so a step that spans a phi1 edge, followed by ringing on phi1b, opens the clocked inverter and the keeper together in the simulation.

The bypass bench (benches/bypass.sp, `signoff sim signoff/robustbiaspump.toml bypass`) runs the extracted pump_core with ck edges of 1, 5 and 20 ns. hold is low or high for three or four periods at a time and changes in the middle of phi1's high half and of its low half, each way, with 3 ns edges. The post script (measure/bypass_post.py) counts the periods in which phi1s does not follow phi1 with hold low (no pulse, two pulses, or one under half of phi1's width) or rises above a tenth of vdd with hold high. The period in which hold changes is left out. The bench uses gear with a 1 ns step limit, which keeps every step shorter than a phi1 edge.

The same bench at ss, -20 C and 3.6 V without mismatch gives these figures for each integration method and step limit. Ringing is read in the first 200 ns of each phi1 high half.

| Method | Step limit | Ringing | latch_errors | Shortest phi1s pulse, hold low | Highest phi1s, hold high | Run time |
|---|---|---|---|---|---|---|
| trapezoidal | 20 ns | phi1 alternates between 3.43 V and 3.73 V, phi1b between -0.033 V and 0.036 V | 21 of 45 | 0 | 3.64 V | 16 s |
| trapezoidal | 1 ns | phi1b alternates by up to 0.09 V after each phi1 rise and decays within about 20 ns, phi1 does not overshoot | 0 | 0.4922 periods | 13.1 mV | 91 s |
| gear | 20 ns | none | 0 | 0.4927 periods | 10.7 mV | 13 s |
| gear | 1 ns | none | 0 | 0.4926 periods | 15.1 mV | 83 s |

With trapezoidal integration and the 20 ns limit, one 8 ns step crossed phi1's rising edge and holdb fell from 3.6 V to 0.35 V in it. Under gear, holdb moves about 0.1 V from its rail at most while phi1 switches (3.495 V lowest with hold low, 35 mV highest with hold high) at every ck edge rate. phi1's own edges come from nocdrv's drivers and hardly change with ck's edge (1.6 to 4 ns rising, 0.8 to 1.2 ns falling, 10 % to 90 %), so the latch floats for a few nanoseconds only.

## Integration method of every bench (R15)

Every bench now sets its integration method and step limit in the deck. Each was run at one corner with trapezoidal integration and with gear, and, where the two differed, at a finer step limit with both as a reference. The chosen setting is the one whose figures match the reference and that rings nowhere. Each figure below was printed by `signoff sim` of the bench named, on the extracted pump_core.

| Bench, corner | Setting before | Trapezoidal | Gear | Reference | Setting now |
|---|---|---|---|---|---|
| pump, tt (ls_up a schematic in these two runs) | trapezoidal, 100 ns | boost 10.349 V, hold 7.5486 V, 0.562 uA and 0.497 uA, settling 89.83 periods, stress 0.687 | boost 10.349 V, hold 7.5492 V, 0.560 uA and 0.496 uA, settling 89.81 periods, stress 0.690 | gear at 20 ns against 100 ns, both with ls_up drawn: every figure within 0.1 % | gear, 100 ns |
| nocdrv, tt | trapezoidal, 20 ns | phi1 overshoots to 3.393 V, phi1 rise 10.1 ns, dead time 29.7 ns | phi1 3.323 V, rise 2.97 ns, dead time 33.9 ns | 0.2 ns, either method: phi1 3.30 to 3.32 V, rise 1.05 ns, dead time 34.8 ns | gear, 1 ns (3.305 V, 1.11 ns, 34.8 ns) |
| core_dead (pump_core alone), tt | trapezoidal, 5 ns | 46.1 ns and 44.2 ns | 44.5 ns and 40.9 ns | 0.2 ns, either method: 45.6 ns and 43.5 ns | gear, 1 ns (45.4 ns and 43.3 ns) |
| ls_up, tt | trapezoidal, 0.2 ns | delay 3.075 ns, 31.26 nA | delay 3.056 ns, 31.32 nA | | gear, 0.2 ns |
| ls_up_flip, ss at 3.6 V | | ratio 5.427 | ratio 5.463 | | gear, 0.5 ns |
| stack, ff | trapezoidal, 1 ms | worst unit 0.6706, recovery 33.5 ms | worst unit 0.6706, recovery 33.5 ms | | gear, 1 ms |
| model, tt | trapezoidal, 20 ns and 100 ns | transistor boost 10.421 V, Vp 3.3013 V, error 0.078 V | transistor boost 10.350 V, Vp 3.3000 V, error 0.011 V | the pump bench's own 10.349 V | gear, same limits |
| model, ss at 3.6 V | trapezoidal | stopped with "the clock hardly moved" in the review's run, not rerun here | error 0.040 V | | gear |
| bypass, ss at 3.6 V | | 21 latch errors at 20 ns, none at 1 ns | none | | gear, 1 ns |

Trapezoidal integration with a step limit of a few ns or more rings on the fast clock edges into the extracted core. In the nocdrv bench the ringing read as a 10 ns rise and a 0.07 V overshoot. In the model bench's pump_core boost run it pumped an extra 0.07 V into the output, so the model's agreement row read 0.078 V where the run without ringing gives 0.011 V. The pump bench is hardly touched, because its figures are averages over many periods and its latch held under both methods.

## Stack bench started with uic

The stack bench started its offset split with `.ic` and uic. uic starts every node without an initial condition at 0 V, among them the inner body nodes of the balance devices, whose p-wells sit on the inner plates, and the first steps moved the plates by volts. A start written as 2.258 V, 2.329 V and 6.263 V began at 5.29 V, 4.20 V and 10.04 V. The cold crossings of the stack bench (1.014, 1.116 and 0.976 of the rating) came from such a start, not from the 5.1 V that they were meant to test.

The bench now holds its start in an operating point through `.ic` without uic and prints the worst unit at the start (start_unit_v), which reads back the value asked for. At ff the settled split hardly moved (0.6708 against 0.6706), and the recovery below 4.0 V now takes 17 ms and 23 ms (25 ms and 34 ms before). At ss, -20 C and 3.6 V, the unit started at 5.1 V stands at 0.909 of its rating after 300 ms.

## The cold stacks (R16)

At -20 C the balance devices leak 5 to 10 pA, so a stack keeps the split that it had when it got cold. Two splits can occur there. Power-up gives the first, and the pump bench's stress scan at ss, -20 C prints the worst unit of each stack: 0.430 of the rating on C3 and 0.445 on C4 (`signoff sim signoff/robustbiaspump.toml pump --corner ss_m20C_3v0 --samples 0`). A hot, settled stack carried into the cold gives the second. The stack bench at ff, 3.6 V and 85 C settles under mismatch to at most 3.86 V on a unit of C3 (sample 5) and 3.93 V on a unit of C4 (sample 2). Started from those splits at ss, -20 C with vdd at 3.6 V, the worst unit stands at 0.780 of its rating after 300 ms in every one of eight samples. Both cases are now rows of the project's own configuration (stack3_cold_powerup, stack4_cold_powerup and stack_cold_from_hot).

## Settling of the model against the transistors (R17)

The model bench ran the model and pump_core alone from zero for 500 periods and printed 99.5 periods to 90 % of the boost level for the model and 90.5 for the transistors, both counted from the first rising edge of ck, a 10 % difference. The transistor run's output was already at 1.35 V after the first period, where the model's was at 0.24 V. With the clock resting high, the phase forward-biases the balance elements of its stack, each one's p-well being on its lower plate, so phi1 feeds node 3 through two junctions and phi2 feeds node 4 through three, and D3 and D4 carry that on to the output while the nodes are still low. Started from the transistors' levels at the first edge, the model still took 95.5 periods, because the strings keep feeding the chain through the first few tens of periods.

The balance elements are the same device as the transfer diodes, so the model now holds node 3 at Vp - 2 VD or above while phi1 is high, and node 4 at Vp - 3 VD or above while phi2 is high, with no new parameter. In steady state both nodes lie far above those floors, so the boost and hold levels and their known-answer tests are unchanged. The model bench now prints model_settle_periods 90.5 against transistor_settle_periods 90.55 at tt, and 82.5 against 83.5 at ss with vdd at 3.6 V.

## Raw files of the pump bench

The pump bench wrote every vector of its three runs, about 1.0 GB a run under gear, 76 % of it the inner body nodes of the kit's transistor models. It now saves the terminals of every kit device, the stimuli and the supply currents, 52 vectors instead of 322, and writes 162 MB a run at tt (770 MB under trapezoidal integration before). That is a sixth of the size, short of the tenth aimed at, because every device terminal must be kept at every time step for the stress scan. The first attempt saved the list once at the top of the control block, and a `reset` dropped it, so the hold run saved everything and the boost run lost the junction current. The list is now saved again after each reset.

Every figure of the pump bench at tt, with both level shifters drawn, is the same to its printed digits with the list as with every vector saved (`signoff sim signoff/robustbiaspump.toml pump --corner tt_27C_3v3 --samples 0` against the same deck saving everything): boost 10.349 V, hold 7.5492 V, hold ratio 0.72943, settling 89.805 periods, ripple 2.9073 mV, 0.5683 uA in boost, 0.50416 uA in hold, drift 0.69 mV, node 1 at -0.39446 V and 10.661 mV in hold, switch error -0.2489 periods, stress 0.6742, shortest phi1s pulse 0.4916 periods.

## Drawing the level shifter

layout/ls_up.py draws ls_up in 11.64 um by 7.405 um (86.2 um2). The vlogic n-well of the input inverter's PMOS stands 2.0 um from the vdd n-well of the pull-ups (nwell.8). The pull-downs share one diffusion as mirror images, and so do the pull-ups. Each pull-up's gate contact sits 0.515 um off the gate centre towards its own drain, because at the centre the gate stubs would have met the pull-down drain stubs whatever the track order. DRC and LVS were clean on the first drawing.

On the extraction each shifter draws 31.3 nA at tt, against 22.6 nA on the schematic with the drawn junction areas. The wiring on q and qb slows the flip, so the pull-up and pull-down fight for longer. The first track order put q beside qb (1.0 fF between them) and gave 32.6 nA; q and qb now run on the outer tracks (0.59 fF). The pull-down to pull-up ratio is now measured on the drawn latch itself (benches/ls_up_flip.sp, q forced to 0 V and qb to vdd/2 through the extraction's own nets) and equals the figure that separate copies of the two devices gave (5.46 at ss, -20 C, 3.6 V).

## Discharge switch transient stalls on its middle node

The first leakage bench of the discharge switch held out at 12.0 V with pd low, and at ff, 3.6 V and 85 C it read 2.06 uA into out while mid sat at 2.90 V and did not move. No element carried that current away from mid. The kit's pw2dn diode on mid has 0.9 nohm in series, and that conductance hides microamps of error in the current balance of so weak a node in double precision. With the diode behind a series resistor the transient stopped instead with a timestep too small, and a ps2dn in its place did the same.

The p-well to deep n-well junction of the island is now a plain diode with the kit's pw2dn saturation current, emission coefficient, temperature terms, zero-bias capacitance and breakdown, and no series resistance. mid then rises above vdd until that junction carries what the upper device leaks, and the bench settles (4.63 V on mid at ff, with 15.4 pA into out on the schematic).

## Phases resting high in power-down (R18)

Before pump_core had a power-down input, a stopped clock left one phase at vdd: phi2 with ck low, phi1 and phi1s with ck high. Each balance element's p-well sits on its unit's lower plate, so with out discharged the resting phase forward-biases the balance elements of its stack and D3 and D4 in a string to out. The power-down bench (benches/core_down.sp, 100 kohm from out to vss) shows it on the extraction of the core as it was drawn before: at ff, 85 C and 3.6 V the junctions carry up to 0.60 V each and the core draws 12.0 uA from vdd with ck stopped low, and 2.0 uA at ss, -20 C and 3.0 V.

nocdrv now takes pd, which makes each of its two NOR gates a NOR3: a series PMOS at the rail end and a parallel NMOS hold both phase gates low while pd is high. phi1s is phi1 ANDed with the latched hold, so it rests low with phi1 in either state of the bypass latch, and the bypass block is unchanged. With pd high, every phase rests within 5.4 mV of vss and no junction sees more than 11.6 mV of forward bias at ff (`signoff sim signoff/robustbiaspump.toml core_down --corner ff_85C_3v6 --samples 0`). The core then draws 1.5 nA with ck stopped either way. If ck keeps running, the core's clock inverter still switches and the core draws 23.6 nA at ff, so the 10 nA power-down budget relies on the counter stopping the pump clock.

## Counter bench hung on en rising under reset

The first run of the counter bench with en never finished and printed nothing. The cases that raise en while rst_n is low release rst_n up to a third of a period ahead of en, and the bench counted both times from the rising edge that it had just waited for, so the release fell in the past. Icarus reads a negative delay as a huge unsigned one, so the case waited forever, and the output sat in the unflushed buffer of a redirected `vvp`.

Those cases now count their offsets from the following rising edge, so every delay is positive, and the whole bench runs in about a minute. A bench that ends by time-out still fails, because the runner treats its exit as an error.

## One more boost period at power-up with en tied high

After the counter took en, the pump bench's bypass engagement moved from -0.25 to +0.75 periods at tt, and its settling from 89.8 to 91.8 periods. The bench ties en to vlogic and releases rst_n 0.75 T after the first rising clock edge, before the enable synchroniser has seen its two falling edges. The reset synchroniser advances only while the synchronised en is high, and the gated clock starts only then, so the interval lasts len periods of the gated clock, which ends one clk period later than a count from rst_n. This is the rule that the restart after power-down needs (review finding R21), and the engagement stays within the function row's one period. The datasheet states it under the restart timing.

## The stress scan and the island's junction

The first power-down and pump runs with the discharge block stopped in their post scripts, because the discharge island's p-well junction is a plain diode of the simulation-only include and the netlist reader took every diode inside the circuit for a kit device. The reader now knows that one model by name, and the rating table gives it the kit pw2dn's 16.38 V breakdown.

## A discharge that never finishes must still give a figure

The power-down post script first stopped with an error when out never fell below 0.1 V while en was low. Under the planted fault that drops the enable synchroniser's asynchronous clear, the discharge row then had no value at any corner, and signoff does not count a row without a value as caught. The post script now gives the whole time that en was low as the discharge time, a lower bound, with a line that says so. Both of the bench's windows are longer than the 200 us limit (202.5 us and 250 us), so such a run always fails the row, and the fault reads 250 us at tt.

## Shifters mid-rail with vlogic absent (R24)

With vdd up and vlogic absent, every ls_up has in = inb = 0 V, so neither pull-down conducts, q rises to vdd through its pull-up and qb floats. The shifted signals and everything that they drive then sit mid-rail, phi2 rests at vdd and out climbs through R18's string of junctions. benches/macro.sp's second run measures it: its run folders from `signoff sim signoff/robustbiaspump.toml macro --corner CORNER -j 1` on commit a48f9b8, with the presence latch's line replaced by a 0 V source on the shifters' set input and run by hand with ngspice (extracted blocks, counter in d_cosim), give out at 1.48 V (tt), 1.64 V (ss) and 1.74 V (ff) while vlogic is absent, and 116.5 uA (tt) and 59.9 uA (ss) from vdd over the last 20 periods before vlogic arrives. At ff the floating nodes leak low within that time and the current falls to 3.0 nA.

The fix is a presence latch in the vdd domain (cells/presence.sp). The vdd ramp sets it, so that absent goes to vdd, and an NMOS whose gate is vlogic clears it. While absent is high, a minimum NMOS in each ls_up (its set device) pulls qb low, the shifter's own resting state, so ck, hold and pd rest at vdd: pd high holds the phases low and keeps the discharge switch on, which is power-down. Both states of the latch are static CMOS states with no path from vdd. The counter's bridges in the top level now give 0 V while the vlogic node is at 0 V, because the models configuration had driven them at the corner's vlogic whatever that node did. The same runs with the latch give 3.59 mV, 3.19 mV and 4.04 mV on out and 0.404 nA, 0.184 nA and 3.43 nA from vdd at tt, ss and ff (rows vlogic_absent_out and vlogic_absent_current).

## Start-up of the presence latch

The latch must set on any vdd ramp with vlogic absent, and clear on vlogic whatever the order. XMP2 outdrives XMP1 seven times and XMN1 outdrives XMN2 forty times, so absent rises first on a fast ramp, where the nodes' charging currents decide, and on a slow one, where their leakage does; XMP1's 10 um gate also couples absent up with vdd. The clearing device is 2/0.5, so that at 1.60 V less 10 % it still outdrives XMP2 slow and cold with vdd at 3.6 V.

benches/presence.sp runs the latch with the three shifters, their inputs as the counter leaves them with en low, over a 1 us and a 500 us vdd ramp: with vlogic absent, up in 1 us 10 us before vdd starts, rising with vdd on the same ramp, and rising over vdd's ramp time 200 us after vdd starts. Each run ends 300 us after its last ramp. `signoff sim signoff/presence.toml presence --corner CORNER -j 1` on commit a48f9b8, on the latch's extraction:

| Run | tt | ss | ff |
|---|---|---|---|
| 1 us ramp, vlogic absent: absent and ck, hold, pd below vdd; seen's peak; current from vdd | 0.0005 mV; 250 mV; 0.131 nA | 0.0003 mV; 328 mV; 0.068 nA | 0.013 mV; 154 mV; 1.92 nA |
| 500 us ramp, vlogic absent: the same | 0.0005 mV; 78 mV; 0.122 nA | 0.0003 mV; 188 mV; 0.065 nA | 0.013 mV; 9.5 mV; 1.92 nA |
| vlogic before vdd, either ramp: cleared levels; current | within 0.0001 mV; 0.090 nA | within 0.0001 mV; 0.048 nA | within 0.004 mV; 2.38 nA |
| vlogic with vdd, either ramp: the same | within 0.0001 mV; 0.090 nA | within 0.0001 mV; 0.048 nA | within 0.004 mV; 2.38 nA |
| vlogic 200 us after vdd, 1 us ramp: cleared levels; vlogic at the clear | within 0.0001 mV; 1.012 V | within 0.0001 mV; 1.084 V | within 0.004 mV; 0.941 V |
| vlogic 200 us after vdd, 500 us ramp: the same | within 0.0001 mV; 1.008 V | within 0.0001 mV; 1.087 V | within 0.004 mV; 0.898 V |

seen, the latch's inner node, peaks higher on the fast ramp at every corner, at most 328 mV (ss), far below the level at which it could flip the latch, so the fast ramp is the one that favours the latch least; row startup_absent runs both. The eight mismatch samples of row startup_absent give 0.0005 to 0.0006 mV at tt, 0.0003 mV at ss and 0.011 to 0.016 mV at ff, and those of row clear_threshold, vlogic rising over 500 us with vdd at 3.6 V, clear the latch at 1.119 V to 1.146 V at ss, against 1.44 V.

While vlogic rises after vdd and the latch is still set, the clock and hold shifters' XMN2, whose gate follows vlogic through the input inverter, pull q against their own pull-up, whose gate the set device holds low. vdd supplies that fight until the latch clears. From the same runs (i(vvdd) read from the raw files): on the 1 us vlogic ramp it peaks at 80 uA (tt), 50 uA (ss) and 153 uA (ff) for about 0.1 us; on the 500 us ramp at 104 uA, 76 uA and 111 uA, above 10 uA for 62 us, 53 us and 66 us, about an eighth of the ramp. It lasts in proportion to vlogic's ramp time and ends with the clear; the datasheet states it under the supply order.

## The latch's decision and the step limit

On the 500 us vdd ramp the latch decides near vdd = 0.9 V. The first cut of the presence bench let the solver take steps of up to 25 us there, and it jumped past the decision and could land in either state. The slow-ramp runs now take at most 1 us, which gives the same levels as 0.25 us.

## Figures that signoff took for a missing prefix

The latch sets absent and the shifted signals to within 0.016 mV of vdd at ff, and signoff would not judge row startup_absent there: it reported that set_drop_mv "seems not to be printed in mV" against its 50 mV limit. The figures are in mV, so the bench lists set_drop_mv and clear_level_mv as printed; the limit and the measurement are unchanged.

## The stress scan and the latch's nets

After the latch was wired into the top level, the power-down bench's post script stopped at ss and ff with "node xdut.absent is not among the 62 vectors", because the stress scan reads every terminal of every kit device and the bench saved only the nets that it had before. The pump and power-down benches now save absent and the latch's inner node. With the latch, the power-down current at ff rose from 3.18 nA to 3.94 nA: the latch and the set devices leak about 0.8 nA at 85 C (`signoff sim signoff/robustbiaspump.toml powerdown --corner ff_85C_3v6 -j 1` on commit a48f9b8, extracted), within the 10 nA budget. The planted fault enable_sync_clear, applied to a copy of that commit, still reads 250 us at tt and fails row powerdown_discharge.

## Removing vlogic before en

The latch is set only by the vdd ramp, so it does not help when vlogic is removed while vdd stays up. Two runs of the macro deck's first run at tt by hand (the run folder of the runs above, with vlogic falling in 1 us and the clock and rst_n sources scaled by the vlogic node): with en dropped first at 73.75 us and vlogic removed at 100 us, every shifter keeps its power-down state, pd stays at vdd, out stays at -1 mV and vdd supplies 0.18 nA to the end at 200 us. With vlogic removed at 50 us in hold with en high, each shifter keeps its last state only on the charge of its floating node: the pump stops with ck low, pd stays low, and out falls with the load, from 2.97 V to 2.85 V in 150 us, with nothing to discharge it; vdd supplies 1.3 to 3.6 nA. No run has followed that state for longer, over which the floating nodes can drift towards R24's mid-rail state. The datasheet therefore asks for en to fall before vlogic is removed.

## Drawing the latch and the set device

layout/presence.py draws the latch in 13.89 um by 7.41 um (102.9 um2), with ls_up's rows, rails and channel, and so at ls_up's height; a shared vss or vdd diffusion is split in half between its two devices in the schematic's junction areas, as the extraction splits it. ls_up's set device sits beside its pull-downs within the old outline (still 86.2 um2), and the cell now has 11 devices and 7 ports. `signoff run signoff/presence.toml` on commit 3c96e3d gave SIGNOFF PASS, with zero DRC errors in both decks and an LVS match.

## Kit cells that fail Magic's full rules

In the review's trial, Magic's full rules found 30 licon.8a errors ("poly overlap of poly contact") in the routed counter, two in each of the 15 clkdlybuf4s15_1 cells that hold repair had chosen, while the kit's KLayout deck passed them. To find every such cell rather than that one, Magic (the kit's magicrc, `drc style drc(full)`) read the sky130_fd_sc_hd GDS that the flow streams, the platform's copy in $FLOW_HOME/platforms/sky130hd/gds, and checked each of its 437 cells alone, in a scratch Tcl script run by hand and not kept. A tapless cell out of its row fails nwell.4, LU.2 and LU.3, which its row's taps clear, and those were set aside. Four cells fail licon.8a inside their own layout: clkdlybuf4s15_1, clkdlybuf4s18_1, buf_16 and a2111oi_0. tapvgnd_1 and tapvgnd2_1 fail met1.6 alone, and the flow never places them. The same scan of the kit's own GDS under $PDK_ROOT (446 cells) finds no licon.8a: a layer-by-layer comparison of the two files, also by hand, shows that the platform's copy differs in the poly (66/20) of exactly these four cells and in clkdlybuf4s15_1's licon (66/44), and elsewhere only in and2_0 (95/20) and a2111o_1 (122/16), which the flow does not use and which pass. So the failures are in the older copy that the flow streams, not in the kit's current cells. flow/config.mk adds the four to DONT_USE_CELLS, which synthesis, placement repair, clock tree synthesis and hold repair all read. Streaming the kit's GDS instead would also clear them. Keeping the cells out holds whichever GDS is streamed and leaves the stock platform as it is. Hold repair now uses 15 clkdlybuf4s25_1 cells, and the worst hold slack over the slow and fast corners rose from 0.099 ns to 0.123 ns (the flow bench in `.ci/run` on commit 76c6241).

The routed block was then signed off alone in a scratch configuration of kind analog, which is not committed, with one cell:

```
kind = "analog"
kit = "sky130"

[[cell]]
name = "counter"
layout = "build/flow/counter.gds"
schematic = ["build/flow/counter.cdl"]
```

`signoff run /tmp/routed/counter_routed.toml --out /tmp/routed/run -j 2`, from the project's root after `make flow` on commit 76c6241, passed drc with zero errors in the kit's KLayout deck and in Magic's full rules. The same configuration with the layout of the earlier flow run (the routed block of `.ci/run` on commit 8e2042a) failed drc with the 30 licon.8a errors. The run has no spec row, so signoff reported an error on spec, and lvs failed as the next note describes.

## The routed counter's ports

In the same scratch run, LVS of the routed block against its powered netlist failed on its ports as drawn, with 832 nets in the layout against 816 in the schematic ("port clk lacks 2 nfet_01v8 gate, 2 pfet_01v8_hvt gate", and so on for every signal port). The 16 extra nets are the 16 signal pins. The flow draws a pin as a met3 box on the pin purpose (70/16) with its label (70/5), and signoff extracts drawing metal only, so each label names a net of its own, apart from the routed wire that reaches the pin. A copy of the GDS with a met3 drawing box (70/20) over each signal pin's box, the 0.8 um by 0.3 um box that counter.def gives, made by a scratch klayout.db script, passed drc and matched in lvs (`signoff run /tmp/routed/counter_drawn.toml --only drc,lvs`, the configuration above with that layout). The macro's layout script must therefore draw each top-level wire on met3's drawing purpose over the whole of the pin's box, which it reads from build/flow/counter.def. VDD and VSS need nothing more: their labels sit on the met5 straps, which are drawing metal.

## The macro's floorplan and wiring

layout/robustbiaspump.py places the blocks' GDS and draws every top-level wire itself. The counter's routed block sits 5 um from the west edge, above the three supply straps, so its west pins reach the logic pins in 5 um of met3. The three shifters and the presence latch stand in one row to the right of it, under pump_core's control pads, and the row is placed so that the hold shifter's output lies exactly under the hold pad. The clock and discharge shifters' outputs each make one jog in met3 to their pads. pump_core sits 10 um above the counter, and the discharge switch beside the latch. Inside the row every connection is a met2 column, drawn at a fixed offset in each cell, and the wires between the cells and the counter run in met3 above the row, so no two nets share a layer where they cross. vdd, vss and vlogic are met3 straps along the south edge. The counter's met4 supply stripes are extended down onto them, pump_core's vss pad is reached by a met3 riser and its vdd pad by a met4 one, and out leaves pump_core's out pad on met4 below the MIM field, takes the discharge switch's riser on the way, and ends at the east edge.

The script stops before it draws anything if the routed counter's pins are not as flow/pins.txt plans them (the same check as the flow's own), or if a pin is on another metal. Every cut that lands on a block's metal is checked against that block's own merged metal, so a port that moves in its block stops the script with the port's name rather than leaving an open for LVS to find (tests/test_macro_layout.py).

The first macro had the shifters 1.0 um apart. Magic's full rules found six nwell.8 errors ("Spacing of HV nwell to HV nwell < 2.0um"): each shifter's vdd well ends 0.35 um inside its right edge and the next one's vlogic well starts 0.35 um inside its left edge, 1.7 um apart, and thick-oxide wells of different nets need 2.0 um. The cells are now 1.5 um apart. The KLayout deck had passed the 1.0 um row.

## The routed counter's flip-flops on the wrong edge

The first run of the macro's deck on the whole extraction (ff) engaged the bypass 2.5 and 3.0 periods early. The routed counter's negative-edge flip-flops (sky130_fd_sc_hd__dfrtn_1) took their new value at the rising edge of clk: sync_en rose at 2.5 us, the clock's first rising edge, and at the falling edge of 10 us sync_rst_n and hold_reg both rose, so hold came two falling edges early. Inside sync_en's flip-flop the slave's transmission gate, which the rising edge should open only after the master has closed, still passed the master's new value. With ngspice's default reltol of 1e-3 and the deck's 100 ns step limit, the solver stepped over the cell's internal clock inverters and both latches were open within one step. The first 12 us of the same run, by hand with ngspice: with `trtol=1` sync_en still rose on the rising edge; with `reltol=1e-4` every flip-flop changed on the falling edge, as in the RTL and in d_cosim, at 1062 time points against 562. With the default reltol and `chgtol` at 1e-16, sync_en still changed on the rising edge, and at 1e-15 hold_reg rose at 10 us, two falling edges early. benches/macro.sp now sets `reltol=1e-4`. In the models configuration, where the counter is d_cosim, the tighter tolerance moved the deck's figures at tt by at most 0.7 mV on out, 0.4 % on the currents in hold and 1.1 % on the current with vlogic absent (0.404 nA to 0.400 nA) (`signoff sim signoff/robustbiaspump.toml macro --corner tt_27C_3v3`, against the same run before the change).

## Deep n-well junctions on the whole extraction

cells/robustbiaspump.sp attaches the simulation-only junctions of cells/dnw_junctions.sp to pump_core's inner nets and to the discharge switch's island. In the macro's configuration signoff replaces that top level with the flat extraction of the whole macro, so the macro's deck runs without them. The extraction keeps each deep n-well's area capacitance to the substrate, about 4 fF for a 6 um square island, and loses the junction's leakage and the rest of its capacitance, beside stage capacitors of picofarads. The deck's figures on the whole extraction therefore differ from the models configuration's twins by that much as well as by the counter's transistors.

## The stress scan on the whole extraction

The project's netlist reader knew only the kit devices of the analog blocks, so on the whole extraction it stopped at the counter's cells: their latches use sky130_fd_pr__special_nfet_01v8, and the tie cells hold a short sky130_fd_pr__res_generic_po, neither a subcircuit of the netlist nor a device that it knew. The reader now gives special_nfet_ devices the FET terminals, and the stress table rates sky130_fd_pr__special_nfet_01v8 as the other 1.8 V FETs (1.95 V). The poly resistor has no voltage rating of its own and is listed with the ideal elements (tests/test_netlist.py, tests/test_stress.py).

## The enable flip-flops at power-up

On the whole extraction the macro's deck boosts earlier at power-up than with the counter in d_cosim: 0.49 V more on out at 5 periods at ss and 0.27 V at ff, while tt agrees within 16 mV and every corner agrees within 18 mV after the restart. The deck holds en high from the start. The counter's two enable flip-flops (en_stage and sync_en) are cleared only by en low, so at power-up each holds whatever its latches settle to as vlogic ramps, and d_cosim starts them at 0 (Verilator's `--x-initial 0`). On the extraction both settle high at ss, so the gated clock runs from the first clock edge at 2.5 us, and en_stage alone settles high at ff, so it starts at 7.5 us; at tt both settle low, and it starts at 12.5 us as in d_cosim (the sequence runs of `signoff sim signoff/robustbiaspump_macro.toml macro` at each corner). The boost interval counts from rst_n through sync_rst_n, which rst_n clears, so hold still rises on the len-th falling edge after rst_n rises, and the engagement agrees within 0.002 periods. What moves is only how many clock periods the pump runs before rst_n is released, at most two more when en is high at power-up. The datasheet's timing already lets the pump run while rst_n is low, and holding en low until vlogic is up clears both flip-flops.

## A looser reltol for CI's time

The first run of `.ci/run` with the macro's configuration (commit a1ec113) took 2430 s on eight cores, well over the 30 minutes that R23 aims at: the macro's three corners took 1552 s on three cores, and the models configuration, on the five others, 1515 s for its rows and 653 s for its planted faults, against 809 s and 379 s on all eight. To shorten the macro's corners the deck was run with reltol at 3e-4, which had kept every flip-flop on its falling edge over the first 12 us at ff, in 748 time points against 1062 at 1e-4 (`signoff sim signoff/robustbiaspump_macro.toml macro` at each corner, the deck changed in the working tree only). The whole runs took 17.4 to 18.4 minutes a corner, and the flip-flops took wrong edges again later in the runs: macro_engagement read -2 periods at tt and -1.5 at ff, and only ss stayed at -0.499. The deck keeps 1e-4, at which all three corners engage at -0.499 in two separate runs, and so has a factor of three of margin in reltol and no more. CI now runs the other configurations at a lower priority on every core, so that they take whatever the macro's corners leave and all eight cores once those end. The next runs of `.ci/run`, on commits 34fd5b4, 1e20c9a and 90b9886, took 1727 s, 1790 s and 1936 s with the same tables: 1638 s, 1713 s and 1860 s for the macro's rows, and 1136 s to 1210 s for the models configuration's rows and 319 s to 329 s for its planted faults beside them. The macro's corners set CI's time, and it lies within a few minutes of the 30-minute aim, on either side.
