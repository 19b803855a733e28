# robustbiaspump datasheet

robustbiaspump is a bias generator for a capacitive MEMS sensor on SKY130. It pumps the 3.3 V supply to a boost level of 8.8 V to 12.0 V into the sensor (10 pF in parallel with 10 nA) for a programmable number of clock periods, then drops to a hold level of about 0.73 of that. It draws about 0.57 uA in boost and 0.51 uA in hold. You set the boost interval with the static len pins and start it by releasing rst_n. Pulling en low stops the pump and discharges the sensor to ground.

The pump is a four-stage Dickson chain with a grounded input. In hold, an NMOS clamps the first pump node to vss and the first stage's clock stops, so three stages remain. A counter in the 1.8 V domain sets the interval and gates the pump clock with en, and three level shifters carry the gated clock, the counter's hold output and its discharge output into the 3.3 V domain. A cascode switch from out to vss (discharge) drains the output and the chain while en is low. A presence latch in the 3.3 V domain holds the IP in power-down while vlogic is absent, so vdd may come up before vlogic (Supply order, below).

## Block diagram

```
 vlogic domain (1.8 V)                    vdd domain (3.3 V)
                                        +------------------------- pump_core ---------------------------+
 clk ----+                              | nocdrv --phi1/phi2--> C2, C3 (2 units), C4 (3 units)         |
 rst_n --+--> counter --pump_clk--> ls_up -ck->  --phi1--> bypass: latch, gate drive --phi1s--> C1    |
 en -----+           --hold-----> ls_up -hold->            switch from n1 to vss                       |
 len[9:0]            --discharge-> ls_up -pd-->  nocdrv's phases held low                              |
                                        |  vss -D0-> n1 -D1-> n2 -D2-> n3 -D3-> n4 -D4-> out -----------+--> out
                                        +---------------------------------------------------------------+
                                                  pd --> discharge: cascode switch from out to vss <-- out
 vlogic -------------------------> presence: latch set by the vdd ramp, cleared by vlogic --absent--> set of each ls_up
```
## Pins

| Pin | Direction | Domain | Allowed range | Function |
|---|---|---|---|---|
| clk | in | vlogic | 0 V to vlogic, 200 kHz | pump clock, also the counter's clock |
| rst_n | in | vlogic | 0 V to vlogic | low: boost with the interval held at its start; rising: the interval starts |
| en | in | vlogic | 0 V to vlogic | high: the pump runs; low: power-down, the pump clock stops and out is discharged to vss |
| len[9:0] | in | vlogic | 0 V to vlogic, static | boost interval in periods; 0 holds at all times |
| out | out | pump | 0 V to 12.2 V, with at least 10 nA of load | bias output to the sensor, pulled to vss while en is low |
| vdd | supply | | 3.0 V to 3.6 V | pump supply |
| vlogic | supply | | 1.60 V to 1.95 V | counter and input supply; may come up after vdd, and falls only after en (Supply order) |
| vss | supply | | 0 V | ground, the substrate |

## Operating conditions

| Condition | Minimum | Default | Maximum |
|---|---|---|---|
| vdd | 3.0 V | 3.3 V | 3.6 V |
| vlogic | 1.60 V | 1.8 V | 1.95 V |
| Temperature | -20 C | 27 C | 85 C |
| Clock | | 200 kHz | |
| Load capacitance | | 10 pF | |
| Load current | 10 nA | 10 nA | |

The corners below tie process, supply and temperature together: ss at 3.0 V and -20 C (vlogic 1.60 V, MIM and resistors high), tt at 3.3 V and 27 C, ff at 3.6 V and 85 C (vlogic 1.95 V, MIM and resistors low). The crossings that the corners leave out (ss at 3.6 V, ff at 3.0 V, passives against transistors) are in the crossing table (doc/crossings.md).

## Electrical characteristics

The transistor figures come from the extracted pump_core, the extracted level shifters, the extracted discharge switch and the extracted presence latch, in the run `signoff run signoff/robustbiaspump.toml` of `.ci/run` on commit d27b97c. The model figures come from the model bench in the same run (`signoff sim signoff/robustbiaspump.toml model --corner CORNER`).

| Parameter | ss | tt | ff | Limit | Source |
|---|---|---|---|---|---|
| Boost level | 8.81 V | 10.35 V | 12.00 V | at least 6.8 V | extracted |
| Boost level, 8 mismatch samples at tt | | 10.34 to 10.36 V | | at least 6.8 V | extracted |
| Hold level | 6.38 V | 7.55 V | 8.82 V | | extracted |
| Hold over boost | 0.723 | 0.729 | 0.735 | 0.65 to 0.85 | extracted |
| Settling from the release of rst_n to 90 % of boost | 85.8 periods | 91.8 periods | 98.9 periods | at most 300 | extracted |
| Ripple at boost, peak to peak | 2.89 mV | 2.91 mV | 2.92 mV | at most 20 mV | extracted |
| Supply current in boost | | 0.572 uA | | at most 1.5 uA | extracted |
| Supply current in hold | | 0.508 uA | | at most 1.5 uA | extracted |
| Worst device voltage over its rating | | | 0.800 | at most 1.0 | extracted |
| Bypass engagement against the count, en tied high | 0.752 periods | 0.752 periods | 0.752 periods | -1 to +1 | extracted |
| Boost level, model | 8.80 V | 10.34 V | 12.00 V | | model |
| Model against transistors, boost | 0.011 V | 0.011 V | 0.000 V | at most 0.3 V | model and extracted |

The model's transistor reference is the model bench's own boost run of pump_core alone (8.82 V, 10.35 V and 12.00 V), driven by an ideal ck source without the level shifters and the counter. It agrees with the whole circuit within 3 mV. The worst device voltage at ff is the off discharge switch's upper device in boost (8.40 V from drain to gate of its 10.5 V). The bypass engagement reads +0.75 periods because the pump bench releases rst_n before en has passed its synchroniser, as the restart timing below explains.

### Supply sensitivity

The boost and hold levels follow vdd through the clock swing. The pump bench at tt with vdd at 3.0 V, 3.3 V and 3.6 V (`signoff sim signoff/robustbiaspump.toml pump --corner tt_27C_3v3 --at vdd=3.0 --samples 0`, and so on, extracted, at 27 C with the tt process) gives these levels:

| vdd | 3.0 V | 3.3 V | 3.6 V | Sensitivity |
|---|---|---|---|---|
| Boost level | 9.203 V | 10.349 V | 11.496 V | 3.82 V/V |
| Hold level | 6.698 V | 7.549 V | 8.401 V | 2.84 V/V |
| Supply current in boost | 0.504 uA | 0.568 uA | 0.636 uA | |
| Supply current in hold | 0.446 uA | 0.504 uA | 0.566 uA | |

The error budget below gives 1.142 V of boost for 0.3 V of supply at tt, or 3.81 V/V, which is a1 + a2 + a3 + a4. The hold level's 2.84 V/V is a2 + a3 + a4 (2.84). Both levels are straight lines across the range to within 1 mV. A bias that must not follow the supply needs a regulated vdd or a later regulation loop.

### Clock stopped after a boost

If clk stops low while the pump boosts, phi2 rests at vdd and phi1 and phi1s at vss, and nothing drives charge into the output. The bench benches/stopped.sp boosts for 600 periods with len = 1023, stops the clock low, and measures over 20 periods from 20 periods after the stop (`make stopped`, which runs `signoff sim benches/datasheet.toml stopped` at two corners, extracted):

| Figure | tt, 3.3 V, 27 C | ff, 3.6 V, 85 C |
|---|---|---|
| Boost level before the stop | 10.35 V | 12.00 V |
| Current from vdd, clock stopped | 1.24 nA | 3.66 nA |
| Current from vlogic, clock stopped | 0.01 nA | 0.26 nA |
| Fall of the output | 0.90 V/ms | 0.93 V/ms |

The output falls at about the sensor's own Io/CL (10 nA on 10 pF, 1.0 V/ms), a little slower because the chain's stored charge follows it down through D4. At that rate the boost level is gone within about 10 ms, so the clock must run for as long as the sensor needs its bias. The supply current is leakage, since no stage switches. Stopping the clock is not a power-down mode. With en high the phase that rests high forward-biases the balance elements of its stack once the output has fallen below it (design review, R18), which these 60 periods of stopped clock do not reach. Use en to power down, as the next section describes.

### Block currents

The block benches drive each block with the cells that it drives in pump_core and give its own supply current (ls_up on its extraction, nocdrv on its schematic less the charge that its loads take), each at its corner's own supply (`signoff sim signoff/robustbiaspump.toml ls_up nocdrv --corner CORNER --at vdd=VDD --samples 0`):

| Block | ss, 3.0 V | tt, 3.3 V | ff, 3.6 V | Budget (tt) |
|---|---|---|---|---|
| ls_up, each instance (the clock shifter, the larger) | 26.8 nA | 31.3 nA | 38.8 nA | 50 nA |
| nocdrv | 101 nA | 148 nA | 210 nA | 150 nA |

The plan budgets both blocks at tt only. nocdrv at ff exceeds its tt budget by 40 %, which the whole circuit's boost current of 0.67 uA at ff still carries well inside 1.5 uA.

## Boost and hold timing

The counter's hold rises on the len-th falling clock edge after rst_n rises, so the boost lasts len periods (5 us each) for len from 3 to 1023. len 1 and 2 take three periods, because the reset synchroniser needs them. With len = 0 the pump holds from power-up and through reset. rst_n low keeps the pump in boost and restarts the interval at its release. hold stays set until rst_n falls. This needs en high for at least two falling clock edges before rst_n rises. Otherwise the interval lasts len periods of the gated pump clock, as the restart timing under Power-down describes.

![Pump output](pump_output.png)

The plot shows the pump bench at tt on the extracted core and level shifters (the pump bench's tt run in `.ci/run` on commit d27b97c, plotted by measure/plot_output.py as `make datasheet-plots` does from `signoff sim signoff/robustbiaspump.toml pump --corner tt_27C_3v3 --samples 0`). The boost run holds after 500 periods, and the hold run starts in hold.

After hold rises, the output falls toward the hold level more slowly than Io/CL (1 mV/us), because the charge stored in the chain keeps flowing into it through D4. At tt the model puts the fall from 10.34 V to within 1 % of the 7.56 V hold level at 721 periods (3.6 ms) after hold rises (`make model-fall CORNER=tt_27C_3v3`, model). If the boost interval is too short for the output to settle, the output at the change is lower, as the right-hand curve below shows.

![Model sweeps](model_sweep.png)

The curves come from `make model-sweep CORNER=tt_27C_3v3` (model/sweep.py, model parameters from the model bench at tt). The output after 500 periods falls by 0.187 V for every 10 nA of load, from 10.53 V unloaded to 8.65 V at 100 nA. The output at the end of the boost reaches 10.27 V at len = 209 and 10.34 V from len = 354 on. The model's settling now includes the balance elements' start-up current and agrees with its transistor run within 1.2 % at every corner (90.5 against 90.6 periods at tt).

## Power-down

Pulling en low puts robustbiaspump in power-down. The counter stops the pump clock and holds its interval in reset, every phase of pump_core rests low, and the discharge switch pulls out and the whole chain to vss. Raising en again restarts the boost for a full len periods.

| en | Pump clock and phases | Output | Counter |
|---|---|---|---|
| high | clk, as before | pumped, boost then hold as before | boost for len periods of the running pump clock, then hold |
| low | stopped, with phi1, phi2 and phi1s all resting low | pulled to vss by the discharge switch | held in reset |

en enters a synchroniser that en low clears at once, so discharge rises within a few nanoseconds of en falling even if clk stops in the same period. The pump clock is gated by the synchronised en, and the gate changes only while clk is low, so the gated clock has no runt pulse. If clk stops high in the period where en falls, the gated clock stays high, and pump_core holds its phases low from the shifted discharge signal (pd) instead. The discharge switch is a cascode of two nfet_g5v0d10v5 devices. The upper one has its gate on vdd and sits in its own deep n-well island on vdd, so that out's 12 V never reaches a 10.5 V junction, and the lower one is a long, weak sink of about 10 uA that keeps the middle node near vdd less a threshold while out falls.

### Power-down figures

The power-down bench (benches/powerdown.sp) boosts from zero with len = 500 for 400 periods, drops en for about 200 us with the clock running, changes len to 3 while en is low, and raises en 0.25 T after a falling clock edge. It runs until the bypass engages. Its second run drops en 0.25 T into a high clock half and stops clk high in the same period. The figures below come from the power-down bench in the run of `.ci/run` on commit d27b97c (`signoff run signoff/robustbiaspump.toml`), on the extracted pump_core, ls_up, discharge and presence latch; `signoff sim signoff/robustbiaspump.toml powerdown --corner CORNER --samples 0` runs one corner.

| Figure | ss | tt | ff | Limit |
|---|---|---|---|---|
| Output before en falls | 8.81 V | 10.35 V | 11.99 V | |
| en falling to out below 0.1 V, slower of the two runs | 17.9 us | 17.4 us | 17.7 us | at most 200 us |
| The same, clock stopped high as en falls | 16.7 us | 16.0 us | 16.2 us | |
| Mean current from vdd over 20 periods with en low and the clock running | 0.12 nA | 0.19 nA | 3.94 nA | at most 10 nA at ff |
| Worst device voltage over its rating, whole run | 0.6579 | 0.7635 | 0.8775 | at most 1.0 at ff |
| Bypass engagement after the restart, from the gated clock's first rise, less len | -0.500 periods | -0.501 periods | -0.501 periods | -1 to +1 |

The power-down current at ff was 3.18 nA before the presence latch (the run of `.ci/run` on commit 3f9f555): the latch and the shifters' set devices leak about 0.8 nA at 85 C. The worst stress at every corner is the upper discharge device's drain to source and to body as en falls (9.21 V of 10.5 V at ff). The off switch leaks 15.4 pA into out at 12.0 V at ff (signoff/discharge.toml in the run of `.ci/run` on commit d27b97c, extracted), 0.15 % of the sensor's 10 nA. With en low, pump_core's phases rest within 5.4 mV of vss and no transfer diode or balance element sees more than 11.6 mV of forward bias (benches/core_down.sp at ff in the same run, extracted, with ck stopped low, stopped high and running).

![Power-down](powerdown_output.png)

The plot shows the power-down bench's first run at tt in the run of `.ci/run` on commit d27b97c (extracted, plotted by measure/plot_powerdown.py as `make datasheet-plots` does). pd is high for the first two clock periods after power-up, while the synchroniser waits for its clock edges.

### Restart timing

After en rises, the synchroniser takes two falling edges of clk, and the gated clock then starts with its next rising edge. The boost lasts len falling edges of the gated clock from there, so the pump boosts for a full len periods however en's rise falls against clk. In the power-down bench en rises 0.25 T after a falling edge, the gated clock starts 2.25 periods later, and the bypass engages on its third falling edge, 2.5 periods after its first rise. The same rule applies at power-up. If rst_n is released before en has passed the synchroniser, the interval lasts len periods of the gated clock, which ends one period later than a count of falling clk edges from rst_n. The pump bench ties en high and releases rst_n 0.75 T after the first rising clock edge, so its bypass engagement reads +0.75 periods against the count.

### Model

The real-number model (model/pump.sv) takes en. While en is low its clock edges no longer move the nodes, and the switch drains the output at a constant ISINK (10 uA) above VKNEE (0.5 V) and as a resistor of VKNEE/ISINK below it, while the chain follows the output down through its forward-biased diodes. From the model's default boost level of 9.89 V this takes 11.5 us to 0.1 V (model, `model.run_model` with its default parameters). The transistors take longer, because their sink carries 6.5 uA at ss, 8.2 uA at tt and 9.4 uA at ff (benches/discharge_drain.sp, schematic) rather than the model's 10 uA.

## Supply order

vdd may come up before vlogic, with it or after it. While vlogic is absent, a presence latch in the vdd domain holds each level shifter in its resting state, so that ck, hold and pd sit at vdd: pump_core's phases rest low, the discharge switch holds out at vss, and the IP draws leakage only, as in power-down. The vdd ramp sets the latch, and vlogic clears it once it passes 0.90 V to 1.15 V, after which the counter drives the shifters. With en low the IP then stays in power-down, and raising en starts a boost of len periods as after any power-down.

**Rule: drop en before removing vlogic, and keep vlogic until out has discharged** (18 us at most at the three corners, Power-down figures). The shifters then keep pd at vdd after vlogic falls. The latch is set only by the vdd ramp, so it does not help when vlogic is removed while vdd stays up: with en still high, each shifter keeps its last state only on the charge of a floating node, the pump stops where the clock stood, and out is not discharged.

The figures of the first table come from benches/macro.sp's second run (vdd ramping in 1 us at 0, vlogic and every logic pin at 0 V for 200 us, then vlogic with en low, and en 16.25 us later), the macro deck in the run of `.ci/run` on commit d27b97c (`signoff run signoff/robustbiaspump.toml`), on the extracted blocks with the counter in d_cosim, whose outputs are at 0 V while vlogic is, as unpowered cells give.

| With vdd up and vlogic absent | ss | tt | ff | Limit |
|---|---|---|---|---|
| Highest out | 3.19 mV | 3.59 mV | 4.04 mV | at most 100 mV |
| Mean current from vdd, last 20 periods before vlogic arrives | 0.18 nA | 0.40 nA | 3.43 nA | at most 10 nA |
| Bypass engagement after en rises, len = 3, from the gated clock's first rise, less len | -0.499 periods | -0.499 periods | -0.499 periods | |

While vlogic rises after vdd and the latch is still set, the clock and hold shifters' pull-downs, driven from vlogic, fight their own pull-ups, whose gates the latch holds low, until the latch clears. vdd supplies a transient current for that time, which lasts in proportion to vlogic's ramp time. The presence latch's bench with its three shifters (`signoff sim signoff/presence.toml presence --corner CORNER -j 1` on commit a48f9b8, extracted latch, vlogic rising 200 us after vdd) gives:

| vlogic rising after vdd | ss | tt | ff |
|---|---|---|---|
| vlogic at which the latch clears, 500 us ramp | 1.087 V | 1.008 V | 0.898 V |
| The same, 8 mismatch samples, vdd 3.6 V | 1.119 to 1.146 V | 1.018 to 1.058 V | 0.917 to 0.952 V |
| Peak current from vdd, 1 us vlogic ramp, for about 0.1 us | 50 uA | 80 uA | 153 uA |
| Peak current from vdd, 500 us vlogic ramp | 76 uA | 104 uA | 111 uA |
| Time above 10 uA, 500 us vlogic ramp | 53 us | 62 us | 66 us |

The fight lasts about an eighth of the ramp, so by that proportion (an estimate, not a run) a vlogic that ramps over 5 ms draws about 100 uA from vdd for about 0.6 ms, once at start-up. After the clear, neither state of the latch leaves a static path from vdd.

With vdd absent and vlogic present, the counter runs on vlogic. On the vdd side only the shifters' input inverters sit on vlogic, in their own n-well, and they drive gates only; the latch's clearing device has its gate on vlogic. No bench runs this case, and this datasheet gives no figure for it; apply vdd before the sensor needs its bias, and drop en before removing vdd as before removing vlogic.

## Behavioural model of the whole IP

For your own mixed-signal testbench, model/robustbiaspump.sv models the whole IP with the macro's logic pins (clk, rst_n, en and len[9:0], as logic) and out as a real in volts. Compile it with rtl/counter.sv and model/pump.sv under Icarus Verilog (`iverilog -g2012`). Its parameters are the supply VDD (3.3 V), the load CL (10 pF) and Io (10 nA), and the clock period (5 us). The timing is the counter RTL's own, so the boost and hold timing, power-down and the restart timing above hold as written. The output follows the real-number model of the pump, with its default stray ratios and drops rather than a corner's, and the discharge at a constant 10 uA above 0.5 V. The model has no vlogic, presence latch or level shifters, so the supply order is outside it. The IP itself stays in power-down until vlogic is up and en rises (Supply order).

## Error budget of the boost level

The boost level follows Dickson's analysis with stray capacitance and load current, as given in Z. Sisman, "Design, implementation, manufacturing and measurements of Dickson charge pump circuits for capacitive micromachined sensor biasing", M.S. thesis, Bilkent University, 2019, section 3.2:

boost = (a1 + a2 + a3 + a4) Vp - (Io/f) (a1 + a2 + a3 + a4)/C - VD0 - 4 VD

Here a_k = C/(C + Cs_k) is node k's stray ratio, Vp the clock swing, C the pump capacitance, VD0 the first drop (D0 with node 1's deep n-well junction beside it), VD the drop of D1 to D4 at the end of a transfer, Io the load current and f the clock frequency. The model bench measures each parameter at the corner in block simulations of the extracted pump_core and its drawn devices:

| Parameter | ss | tt | ff |
|---|---|---|---|
| a1, a2, a3, a4 | 0.968, 0.972, 0.952, 0.925 | 0.967, 0.971, 0.949, 0.920 | 0.967, 0.971, 0.946, 0.914 |
| C | 1.144 pF | 1.017 pF | 0.898 pF |
| VD0 | 0.484 V | 0.368 V | 0.214 V |
| VD | 0.500 V | 0.418 V | 0.312 V |
| Vp | 3.000 V | 3.300 V | 3.600 V |

Each term of the budget, in volts, from those parameters. The table was generated by model/budget.py (`make budget`, which runs the model bench at the three corners first).

| Term | ss_m20C_3v0 | tt_27C_3v3 | ff_85C_3v6 |
|---|---|---|---|
| Four stages at the clock swing, 4 Vp | +12.000 V | +13.200 V | +14.400 V |
| Stray ratios, -(4 - a1 - a2 - a3 - a4) Vp | -0.544 V | -0.633 V | -0.728 V |
| Load current, -Io/f times the sum of a_k/C | -0.167 V | -0.187 V | -0.212 V |
| First drop, D0 with node 1's junction, -VD0 | -0.484 V | -0.368 V | -0.214 V |
| Drops of D1 to D4, -4 VD | -1.999 V | -1.673 V | -1.248 V |
| Boost level | +8.806 V | +10.340 V | +11.999 V |
| Hold level, stages 2 to 4 | +6.427 V | +7.562 V | +8.787 V |
| Supply at 3.0 V instead of the corner's | +0.000 V | -1.142 V | -2.279 V |
| Supply at 3.6 V instead of the corner's | +2.291 V | +1.142 V | +0.000 V |
| Ripple, -Io T/CL, peak to peak | -0.005 V | -0.005 V | -0.005 V |

The supply rows move the clock swing with vdd and keep the corner's stray ratios and drops. The drops carry the temperature: from -20 C to 85 C they fall from 2.48 V to 1.46 V in all, the largest term after the supply. The stray ratios cost 0.54 V to 0.73 V, and the load current 0.17 V to 0.21 V. The budget's ripple term is Io T/CL, 5 mV. The transistor runs show 2.9 mV, because D4 conducts through part of each period and the output discharges unfed only through the rest. The slowest case that the ranges allow, ss at 3.0 V and -20 C, keeps 2.0 V above the 6.8 V limit.

## The macro

You place robustbiaspump as one macro of 239.68 um by 192.37 um (46,107 um2), built by `make macro`: its GDS (build/gds/robustbiaspump.gds) from layout/robustbiaspump.py, and its LEF abstract (build/lef/robustbiaspump.lef), written by Magic, in which every pin is on its own metal and all other metal is an obstruction. The LVS netlist is cells/robustbiaspump_macro.sp with the counter's routed gates (build/flow/counter.cdl, written by `make flow`). The macro is clean in the kit's KLayout deck and in Magic's full rules, matches that netlist (1,871 devices and 17 ports), and passes signoff's LEF check (`signoff run signoff/robustbiaspump_macro.toml`).

![robustbiaspump macro layout](robustbiaspump_layout.png)

The logic pins are on the west edge, out on the east edge, and the supplies are straps along the south edge that reach both the west and the east edge. Positions are from the macro's lower left corner, and a pin's y is its centre.

| Pin | Edge | Layer | Position (um) | Width (um) |
|---|---|---|---|---|
| clk | west | met3 | y 72.00 | 0.30 |
| rst_n | west | met3 | y 67.92 | 0.30 |
| en | west | met3 | y 63.84 | 0.30 |
| len9 to len0 | west | met3 | y 59.76 down to 23.04, 4.08 apart | 0.30 |
| out | east | met4 | y 132.50 | 1.00 |
| vlogic | south, across the macro | met3 | y 1.00 to 3.50 | 2.50 |
| vdd | south, across the macro | met3 | y 4.50 to 7.00 | 2.50 |
| vss | south, across the macro | met3 | y 8.00 to 11.40 | 3.40 |

The pins len9 to len0 carry the bits len[9] to len[0] of the model's len[9:0]. vss is the substrate: the counter's taps, the analog taps and the guard rings all sit on it, so the macro has one ground.

With the clock running at 200 kHz the counter draws 210 nA from vlogic at tt, 207 nA at ss and 319 nA at ff in hold, and 200 nA, 198 nA and 309 nA with en low, since it keeps clocking its enable flip-flops (the macro's deck on the whole extraction, `signoff sim signoff/robustbiaspump_macro.toml macro` on commit 1504e5b). Stop the clock to save it. The other figures of this datasheet leave the counter's vlogic current out.

### Integration rules

- With at least 10 nA of load, out reaches 12.0 V at ff (3.6 V, 85 C). A lighter load boosts it higher, because the diode drops shrink as the current falls. Its pad and the pad's protection must stand 12.2 V.
- The route from out to the sensor adds its capacitance to the 10 pF load. Every figure of this datasheet is for 10 pF in parallel with 10 nA, so keep the route's capacitance small against it, or count it in the load.
- Drop en before you remove vlogic (Supply order). At power-up either supply may come first.
- The LEF leaves met5 open over the macro except over the counter. Keep your routes off the MIM field, the upper half of the macro, whose stray capacitance the boost level depends on, and away from out.

## Layout

pump_core is drawn by layout/pump_core.py (`make gds`) in 237.7 um by 98.9 um (23,499 um2), ls_up by layout/ls_up.py in 11.64 um by 7.41 um (86.2 um2), the discharge switch by layout/discharge.py in 21.20 um by 14.32 um (303.6 um2), and the vlogic presence latch by layout/presence.py in 13.89 um by 7.41 um (102.9 um2). Each is clean in the kit's KLayout DRC deck and in Magic's full rules, and matches its schematic in netgen LVS (`signoff run` of signoff/pump_core.toml, ls_up.toml, discharge.toml and presence.toml). The counter goes through the stock OpenROAD flow on sky130_fd_sc_hd on its own (`make flow`), and the macro places its routed block beside the drawn blocks (The macro, above).

![pump_core layout](pump_core_layout.png)

![ls_up layout](ls_up_layout.png)

![discharge layout](discharge_layout.png)

![presence layout](presence_layout.png)
