Design review
=============

The plan was reviewed before any design work by readers who had no part in it. They worked concrete cases through it by hand and reported only faults that they could show. The table keeps each finding, what was changed, and the test or run that now covers it. The first eight findings were quoted on the schematic with estimated wire loads. Since pump_core was drawn, the pump bench runs on its extraction (``signoff run signoff/robustbiaspump.toml``, or ``signoff sim`` of one bench where a corner is named), and each row says which it quotes. The findings from R9 come from the review of the first cut and of the plan for the layout. R22 to R28 come from the review of the plan for the macro, two of them from trial runs of the routed counter.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - The counter counted from the end of its reset synchroniser and set hold half a period later. With len = 500 and rst_n released at 10.25 T the bypass gate crossed vdd/2 at 512.53 T, a switch error of +2.28 periods.
     - serious
     - The synchroniser's edges count as boost periods. hold rises on the len-th falling clock edge after rst_n rises.
     - Rows function_typical and function of the pump bench: -0.25 periods at tt, ss and ff, and +0.75 periods since the counter took en, because the bench releases rst_n before en has passed its synchroniser (R21). The counter's own bench at len = 0, 1, 2, 3, 500 and 1023, with en high before the release, holds hold to the len-th falling edge after rst_n rises.
   * - R2
     - rst_n low cleared hold, so a len = 0 run boosted through reset. After a 100-period reset the hold run ended at a ratio of 0.756, and a long reset gave the sensor the full boost.
     - serious
     - hold is the register ORed with len = 0. The benches release rst_n at 0.75 T into the first period and count settling from there.
     - The pump bench's hold run starts in hold. It prints hold_gate_v, the bypass gate at the release of rst_n (3.3 V at tt), and hold_node1_v (below 0.9 mV at every corner). Rows hold_ratio and settling.
   * - R3
     - Kit 1.8 V buffers sat on vlogic inside the IP. At the fast corner vlogic is 1.95 V, the 1.8 V devices' own limit, and any overshoot exceeds it.
     - serious
     - No 1.8 V device in the IP. The counter's bridge drives ls_up's thick-oxide input through a series resistance.
     - Row stress at ff, 3.6 V, 85 C. The post script scans every kit device of the IP against one rating table and prints the rating that it used for each model. The worst is 0.77, set by D4's deep n-well junction (12.6 V of 16.3 V).
   * - R4
     - hold reached the bypass switch ahead of phi1's falling edge, so the switch could close on node 1 at 2.7 V, and a reset late in phi1's high half gave phi1s a runt pulse.
     - moderate
     - The bypass block latches hold while phi1 is low, so the switch and phi1s change only in phi1's low half.
     - The pump bench prints phi1s_min_pulse_periods over its boost and reset runs (0.49 at every corner), switch_node1_v, node 1 when the switch closes (-15 mV at tt), and, from its reset run with rst_n falling 0.25 T into a phi1 high half, reset_open_lag_ns, the time from phi1 falling through vdd/2 to the switch opening, which is positive when the switch waits for phi1's low half (0.6 ns at tt).
   * - R5
     - Node 1 swings to -VD, so D1's deep n-well junction to the substrate conducts every phi1-low half and injects its charge into the substrate.
     - moderate
     - An n-well guard ring on vdd and a p+ ring on vss around D0 to D2 and the bypass switch, with up to Io of collected current in the budget. The junctions stay in every bench.
     - The pump bench prints node1_low_v and dnw1_na, the junction's mean forward current, on the extracted core (-0.39 V and 3.4 nA at tt in ``signoff sim signoff/robustbiaspump.toml pump --corner tt_27C_3v3 --samples 0``, inside the budget's 10 nA). The drawn core (layout/diode_row.py) holds a vdd n-well ring with its n+ tap and a vss p+ ring around D0, D1, D2 and the bypass switch, and LVS of pump_core (signoff/pump_core.toml) matches with the rings on vdd and vss.
   * - R6
     - Magic extracts diode_ps2dn only under the photodiode marker, so transfer diodes that carried their deep n-well junction as a device would fail LVS.
     - moderate
     - The junctions sit in a simulation-only include (cells/dnw_junctions.sp) attached at pump_core's ports n1 to n4.
     - LVS of pump_core matches its schematic, which holds no junction device (signoff/pump_core.toml), and every transistor row of signoff/robustbiaspump.toml runs on the extraction with the include attached at the ports. Every island is drawn 6 um square, the size that the include assumes. Note that the include gives each well as an equivalent area (see the design notes) because the kit's sidewall model stops ngspice.
   * - R7
     - One shared stray ratio was wrong. The inner plates of the MIM stacks load nodes 3 and 4, and the fast corner's cap-low unit is smaller.
     - moderate
     - A stray ratio for each node, with the cap corner and the stack plates, taken by the model from block simulations.
     - The model bench (measure/model_bench.py) measures a1 to a4 at each corner on the extracted pump_core, with the stack plates and the deep n-well junctions: 0.967, 0.971, 0.949, 0.920 at tt, so a3 and a4 are the lowest as found. The model takes them one by one, and the row model_agreement holds it to the transistors: 0.078 V at tt, 0.081 V at ss and 0.011 V at ff (``signoff sim signoff/robustbiaspump.toml model --corner CORNER``).
   * - R8
     - At ss, -20 C, vdd 3.6 V and vlogic 1.60 V the cross-coupled PMOS of ls_up is strongest against the weakest pull-down, and a shifter sized below a ratio of 1.75 never flips.
     - moderate
     - The pull-down to pull-up ratio is at least 2 at that crossing.
     - Rows ls_up_crossing_ratio and ls_up_crossing_delay of the project's own configuration, the ls_up bench at ss with vdd at 3.6 V, loaded by nocdrv's and bypass's inputs: ratio 5.46 and delay 3.3 ns. The crossing table (doc/crossings.md) holds the other crossings.
   * - S1
     - The inner nodes of the C3 and C4 stacks have no DC path. At ff, 3.6 V and 85 C with the pump left in boost, leakage sets the split between units, and a 5:1 leakage ratio puts 5.1 V across one unit. The pump bench starts every inner node at zero and uses a capacitor model without leakage, so it cannot see this.
     - moderate
     - One off NMOS across every stacked unit, each in its own isolated p-well (cells/balance.sp). Its leakage, about 220 pA at ff and 7 pA at tt, is far above MIM leakage and at most 2 % of the load.
     - The stack bench starts each stack with 5.1 V on one unit and 5:1 leakage sources, at ff, 3.6 V and 85 C. Rows stack_balance (0.61 after 300 ms) and stack_balance_mismatch (0.79, worst of eight samples) of the project's own configuration.
   * - R9
     - nocdrv's delay node na1 was kicked by phi1's own edge through the gate of the 0.42/20 PMOS that charged it, from -0.65 V to 4.14 V at ss, -20 C, 3.6 V. XMP8 saw 4.25 V gate to source (0.774), and XMN7's drain junction was forward-biased every period.
     - moderate
     - The long PMOS is a resistor with its gate on vss, fed from vdd by a switch on the NOR output, two stages ahead of phi1, so its channel forms while XMN7 holds na1. Three other versions were run and left (design notes).
     - The nocdrv bench prints how far na and the switch node go beyond the rails (delay_over_mv, delay_under_mv), with its MIM top plates floating through the edges as in the pump. At ss, -20 C, 3.6 V the pump on the extracted core keeps na1 between -0.19 V and 3.60 V, and the worst stress there is 0.744 (0.756 on the schematic, 0.774 before), set by ls_up's pull-up at power-up.
   * - R10
     - The block benches drove ideal loads (ls_up 50 fF, nocdrv 1.1 pF and 2.1 pF), so their currents (81 nA and 163 nA) were measured on loads that the circuit does not have.
     - moderate
     - Each block bench drives the cells that it drives in pump_core: the clock shifter nocdrv's ck input, the hold shifter bypass's hold input, and nocdrv its MIM units and bypass as pump_core wires them.
     - The ls_up and nocdrv benches at tt: 26 nA against 50 nA, and 149.9 nA against 150 nA, both met (design notes).
   * - R11
     - The balance islands on the stacks' inner plates leak one-sided into the substrate, and no run held that leak.
     - moderate
     - Every island's junction is in the simulation-only include with its drawn size, and the three inner plates are ports of pump_core. The islands on phi1 and phi2 are driven, so only their capacitance is kept, by the extraction.
     - The stack bench holds the three junctions and the extracted inner-plate strays. Rows stack_balance and stack_balance_mismatch (8 samples) at ff, 3.6 V, 85 C.
   * - R12
     - A vdd n-well ring that crosses the diode row needs 9.84 um between islands (nwell.7), where the plan gave 6.3 um.
     - serious as written
     - Islands 6.3 um apart within a group and 9.84 um where the ring passes (between D2 and B3A). The clock logic's n-wells sit at least 9 um from every deep n-well.
     - DRC of pump_core in signoff/pump_core.toml (the kit's KLayout deck and Magic's full rules), zero errors.
   * - R13
     - The benches probe inner nets of pump_core, and a run under a layout fault sees only labelled nets.
     - moderate
     - Labels in the top cell on phi1, phi2, phi1s and switch_gate (the bypass gate, now a port of bypass so that the schematic and the extraction share its name), and on every port, the inner plates among them.
     - The rows of the pump bench on the extraction, which probe phi1 and switch_gate, and the layout fault's LVS run in signoff/pump_core.toml.
   * - R14
     - The model's VD was to be the diode drop at the stage's mean current, where Dickson's formula needs the drop left at the end of the transfer half period, about 0.1 V smaller. The model then missed the transistors by 0.33 V at tt.
     - moderate
     - VD and the first drop are measured at the end of a clocked transfer between two pump capacitors through the drawn diodes, carrying 10 nA each period. A known-answer test holds the model to the voltage budget's formula with fixed ideal drops.
     - The model bench prints vd0_v and vd_v (0.368 V and 0.418 V at tt) and boost_error_v at three corners, all within the 0.3 V row. tests/test_model.py runs the model with drops of 0.5 V and stray ratios of 1 and 0.9 and checks boost and hold against the formula within 5 mV.
   * - R15
     - The model bench's stray simulation at ss, -20 C with vdd at 3.6 V stopped with "the clock hardly moved". Trapezoidal integration with a 20 ns step limit rang on phi1's edge, and the ringing flipped the bypass latch in every phi1 high half. No bench set its integration method.
     - moderate
     - Every deck sets its method and step limit: gear everywhere, with 1 ns on nocdrv's and core_dead's edges, chosen against trapezoidal and a 0.2 ns reference at one corner (design notes). Under trapezoidal ringing the model bench's own pump_core run had read 0.07 V high at tt.
     - The comparison of every bench in the design notes. The bypass bench (benches/bypass.sp, ck edges of 1, 5 and 20 ns, hold changing in each half of phi1) with the row bypass_latch_crossing at ss with vdd at 3.6 V under eight mismatch samples: no latch error. The model bench at both supply crossings in ``make crossings`` (doc/crossings.md): 0.040 V and 0.001 V.
   * - R16
     - The stack bench at -20 C started one unit at 5.1 V, a state with no cause there, and no run judged the states that can occur cold. The uic start also left the balance devices' inner body nodes at 0 V, so the plates did not start where the deck said.
     - moderate
     - The stack bench starts from an operating point held at the asked split. The pump bench's stress scan prints the worst unit of each stack. The split that a hot stack settles to is carried into the cold as a row's start.
     - Rows stack3_cold_powerup and stack4_cold_powerup (pump bench at ss: 0.430 and 0.445), and stack_cold_from_hot (stack bench at ss, -20 C, 3.6 V from the worst ff mismatch split, eight samples: 0.780).
   * - R17
     - The model settled to 90 % about 10 % later than the transistors from the same start (99.5 against 90.5 periods at tt), because the balance elements conduct from the high phase into nodes 3 and 4 while the chain is still low, which the model left out.
     - moderate
     - The model holds node 3 at Vp - 2 VD or above while phi1 is high and node 4 at Vp - 3 VD or above while phi2 is high, the balance elements being the same device as the transfer diodes.
     - The model bench prints model_settle_periods and transistor_settle_periods: 90.5 against 90.55 at tt. tests/test_model.py checks the string's known answer in the first period.
   * - R18
     - With the clock stopped low, nocdrv held phi2 at vdd. Each balance element's p-well is on its lower plate, so with out discharged phi2 forward-biased B4A, B4B, B4C and D4 in a string into out. A clock stopped high did the same through phi1, B3A, B3B, D3 and D4.
     - serious
     - pump_core takes the shifted discharge signal as its port pd. Each of nocdrv's phase gates is a three-input NOR with pd, so both phases rest low, and phi1s, phi1 ANDed with the latched hold, rests low with phi1 in either state of the bypass latch. pump_core is redrawn with pd.
     - benches/core_down.sp on the extracted core, with ck stopped low, stopped high, running, and stopped low with hold high: rows powerdown_phases (5.4 mV at ff) and powerdown_forward_bias (11.6 mV at ff). The core as drawn before drew 12.0 uA at ff with ck stopped low, with 0.60 V on each junction. Row powerdown_current of the power-down bench, from a transient with the clock running: 3.94 nA at ff, 85 C, 3.6 V (``.ci/run`` on commit d27b97c; 3.18 nA on commit 3f9f555, before the presence latch).
   * - R19
     - At ff, 85 C, 3.6 V with en falling in steady boost at 12.0 V, a strong lower device would pull the cascode's middle node to about 0.9 V, leaving 11.1 V on the upper device (1.06 of its 10.5 V).
     - serious
     - The lower device is 0.42/12, a sink of 9.4 uA at ff and 6.5 uA at ss, so the middle node stays near vdd less a threshold. The power-down bench discharges from a settled boost with len = 500.
     - Row powerdown_stress at ff over the power-down bench's two runs: 0.877, set by the upper discharge device's drain at 9.21 V as en falls (``.ci/run`` on commit d27b97c, as on commit 3f9f555). Row powerdown_discharge: 17.9, 17.4 and 17.7 us at ss, tt and ff against 200 us. Row off_leakage of signoff/discharge.toml: 15.4 pA at ff.
   * - R20
     - The host drops en and stops clk within one period. A synchroniser on clk alone never sees en low, discharge never rises, and the output stalls.
     - serious
     - en's synchroniser is cleared asynchronously when en falls and released on clk. If clk stops high the gated clock stays high, and pd holds the phases low.
     - The power-down bench's second run, en falling 0.25 T into a high clock half with clk stopping high: out below 0.1 V in 16.0 us at tt (row powerdown_discharge). The planted fault enable_sync_clear (the synchroniser without its asynchronous clear) leaves out at 9.2 V when the stop run ends 250 us after en falls, so that run reads 250 us at tt and fails that row. The counter bench's en cases, clock stopping included: 0 failures.
   * - R21
     - With len = 3 and en rising 0.25 T after a falling edge, a count from the raw en boosts one period instead of three, and a count from the synchronised en sets hold 1.75 periods late against a row held to one period.
     - moderate
     - The boost after en rises counts len falling edges of the gated pump clock, and the restart row is measured from the gated clock's first rise.
     - Row powerdown_restart: -0.50 periods at ss, tt and ff, the bypass engaging on the gated clock's third falling edge. The counter bench with en rising at eight phases, under reset and out of it, and the gated clock's pulse widths: 0 failures and 0 runt pulses. At power-up with en tied high, the pump bench's engagement reads +0.75 periods, because its rst_n is released before en has passed the synchroniser (datasheet, restart timing).
   * - R22
     - The flow placed the counter's pins where its pin placer liked, on three edges and out of bit order, every pin PLACED and not FIXED. Top-level wires drawn at fixed coordinates would open or land on the wrong bit the next time the RTL, the constraints or the flow change.
     - serious
     - flow/pins.txt lists each edge's pins in order, and flow/pins.tcl places them fixed on met3 before placement: clk, rst_n, en and len[9] to len[0] from north to south on the west edge, which faces the macro's logic pins, and pump_clk, hold and discharge on the east edge, which faces the shifters. After the flow, flow/def_pins.py reads the routed DEF and the flow stops on a pin that is not FIXED, lies off its edge, is out of order or is not listed. The macro's layout script reads the pin boxes from the same DEF and stops on a pin off its edge.
     - ``make flow`` in ``.ci/run`` on commit 76c6241 printed "pins fixed on their edges: 18", every pin FIXED on its planned edge (README, "The counter's routed block"). tests/test_def_pins.py checks the reader on the routed DEF's pins, with a pin moved off its edge, an output on the wrong edge, a pin left PLACED, two bits swapped in both orders, two outputs swapped, and a garbled DEF or plan. layout/robustbiaspump.py runs the same check on build/flow/counter.def before it draws, stops on a pin off its plan or off met3, and checks every cut onto a block's metal against that metal; tests/test_macro_layout.py moves clk off its edge, hold to the west edge, len[0] to PLACED and en to met2, and moves a block's port from under its column. The macro's LVS matches 1,871 devices and 17 ports (``signoff run signoff/robustbiaspump_macro.toml --only drc,lvs,lef`` on commit 1504e5b).
   * - R23
     - The macro adds the flow, a fifth configuration and transients whose counter has 1,726 transistors against about 120 analog devices. At about 15 times the devices a period, a 130-period run would cost about 8 minutes a corner, and CI would pass 30 minutes.
     - serious
     - benches/macro.sp is short: 40 periods of boost, discharge and restart, and a second run of 16 periods after a 200 us wait for vlogic, in which the chain does not switch. The flow runs once, and the macro's configuration runs beside the models configuration.
     - The macro's configuration runs the deck on the whole extraction, 1,757 counter transistors beside 105 analog transistors and 7 MIM capacitors, in 22 to 24 minutes a corner on one core each (``signoff sim signoff/robustbiaspump_macro.toml macro`` on commit 1504e5b, three corners side by side); reltol 1e-4, which the routed flip-flops need, costs about 1.5 times the time points. ``make flow`` runs once in the build, and ``.ci/run`` starts the macro's configuration in the background as soon as ``make macro`` has built its views, beside the others. The first run of ``.ci/run`` with the macro, on commit a1ec113, took 2430 s, over the 30-minute aim, and a looser reltol that would have shortened the macro's corners put its flip-flops on wrong edges again (design notes, "A looser reltol for CI's time"). CI now gives the other configurations every core at a lower priority. Three runs of it on fresh clones with eight cores, on commits 34fd5b4, 1e20c9a and 90b9886, gave the same tables and took 1727 s, 1790 s and 1936 s: the 30-minute aim was met in two and missed by 2.3 minutes in the third, since the macro's rows alone took 1638 s, 1713 s and 1860 s.
   * - R24
     - vdd up and vlogic absent. Runs of the power-down deck with vlogic at 0 and the counter's outputs at 0 V showed each shifter's q at vdd and qb floating at 1.3 to 1.5 V at tt and ss, the supply drawing 31 uA at ss and 56 to 104 uA at tt, phi2 at vdd and out at 1.0 V (ss) and 1.55 to 1.65 V (tt) through R18's string, for as long as vlogic is absent; at ff qb leaked to 0 within 50 us, after 100 uA and 1.9 V on out.
     - serious (measured)
     - A vlogic presence latch in the vdd domain (cells/presence.sp, drawn by layout/presence.py), set by the vdd ramp and cleared by an NMOS whose gate is vlogic. While it is set, one minimum NMOS in each ls_up pulls qb low, the shifters' own resting state, which gives pd high and so power-down. Neither state leaves a static path. The counter's bridges in the top level give 0 V while the vlogic node is at 0 V, as unpowered cells do. The datasheet says to drop en before removing vlogic.
     - Rows macro_absent_out and macro_absent_current on the whole extraction (3.6 mV and 3.3 nA at most) and vlogic_absent_out and vlogic_absent_current in the models configuration (4.0 mV and 3.4 nA at most), each at every corner with vdd up at 0 and vlogic at 0 V for 200 us (``signoff sim`` of both configurations' macro bench on commit 1504e5b, README, "The macro beside the models configuration"). Rows startup_absent, startup_present and clear_threshold of signoff/presence.toml on the latch's extraction, with the three shifters, over a 1 us and a 500 us vdd ramp with vlogic absent, before, with and 200 us after vdd.
   * - R25
     - The macro puts the counter's 1.8 V cells in the IP. At ff, vlogic = 1.95 V is exactly their rating, and the stress row runs only where the counter is d_cosim, so no run judges those devices.
     - serious
     - The macro's configuration judges the stress of every device of the whole extraction at ff, a miss standing in signoff/pending with its figure.
     - Row macro_stress of signoff/robustbiaspump_macro.toml at ff scans every device of the whole extraction, the counter's 1,757 transistors included: 1.146, pending. Floating stack nodes inside the kit's clock-gate and flip-flop cells swing past the rails at their own input edges (2.234 V drain to source in sky130_fd_sc_hd__dlclkp_1), and the kit's own netlist of the counter's gates does the same (1.18), so nothing in the design is changed; signoff/pending holds the figure, the node and the analysis. The analog devices stay within 0.749 of their ratings on the whole extraction at ff.
   * - R26
     - The plan compared the macro run with the models configuration's figures at the same instants, but no such run existed: the pump bench boosts with len = 500 and its hold run starts in hold, so every side-by-side figure would differ by volts by construction.
     - serious
     - benches/macro.sp is the one deck for both configurations: the output at six fixed instants, the three engagements, the discharge time, the supply currents in hold and in power-down, and out and the supply current while vlogic is absent, each printed by measure/macro_post.py. It takes the top level's pins only, so the macro's extraction can stand in for the top level unchanged.
     - benches/macro.sp runs unchanged in both configurations, and the README sets every figure beside its twin (``signoff sim`` of both on commit 1504e5b): after the restart out agrees within 18 mV at every corner, the engagement within 0.002 periods, and at power-up out agrees within 16 mV at tt; at ss and ff the extraction's enable flip-flops power up high and the pump starts one or two periods earlier (design notes, "The enable flip-flops at power-up"). Row macro_engagement is met on the macro at every corner (-0.499 periods).
   * - R27
     - Magic's full rules find 30 licon.8a errors inside the 15 clkdlybuf4s15_1 cells that the flow's hold repair inserted; the kit's KLayout deck passes them. The macro's DRC would fail inside a kit cell.
     - serious (trial)
     - Magic's full rules, run on each of the 437 cells alone in the platform's copy of the library that the flow streams, find licon.8a inside four: clkdlybuf4s15_1, clkdlybuf4s18_1, buf_16 and a2111oi_0. The kit's own GDS has these four mended. flow/config.mk keeps all four out (DONT_USE_CELLS), and hold repair uses clkdlybuf4s25_1.
     - The macro's drc, with the routed counter placed: zero errors in the kit's KLayout deck and in Magic's full rules (``signoff run signoff/robustbiaspump_macro.toml --only drc,lvs,lef`` on commit 1504e5b). The scratch ``signoff run`` of the routed block alone on commit 76c6241 had passed with zero errors, where the earlier block failed with the 30 licon.8a errors.
   * - R28
     - In the flow's GDS a pin is a shape of the pin purpose only, with no drawing metal under its label, so the routed block alone failed LVS on every signal port, and a top-level wire that touches only the pin's shape stays open.
     - serious (trial)
     - The macro's layout script draws each top-level wire on met3's drawing purpose (70/20) over the whole of the pin's box, which it reads from build/flow/counter.def.
     - layout/robustbiaspump.py draws met3 drawing over each of the 16 signal pins' DEF boxes and runs the top-level wires from there, and the macro's LVS matches 1,871 devices and 17 ports on commit 1504e5b. The scratch run of the routed block alone had failed LVS on every signal port as drawn (832 nets against 816), and matched with the same boxes drawn (design notes, "The routed counter's ports").
