Design review
=============

The plan was reviewed before any design work by readers who had no part in it. They worked concrete cases through it by hand and reported only faults that they could show. The table keeps each finding, what was changed, and the test or run that now covers it. Figures quoted here come from the pump bench on the schematic (``signoff run signoff/robustbiaspump.toml``, or ``signoff sim`` of the pump bench where a corner is named).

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
     - Rows function_typical and function of the pump bench: -0.25 periods at tt, ss and ff. The counter's own bench at len = 0, 1, 2, 3, 500 and 1023 belongs to the counter's later step and is on the pending list.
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
     - The pump bench prints node1_low_v (-0.39 V at tt, -0.50 V at ss) and dnw1_na, the junction's mean forward current (1.3 nA at ss, 3.5 nA at tt, 6.4 nA at ff, inside the budget's 10 nA). The rings come with the drawn core in the next step, which is on the pending list.
   * - R6
     - Magic extracts diode_ps2dn only under the photodiode marker, so transfer diodes that carried their deep n-well junction as a device would fail LVS.
     - moderate
     - The junctions sit in a simulation-only include (cells/dnw_junctions.sp) attached at pump_core's ports n1 to n4.
     - LVS of pump_core and every row on its extraction come with the drawn core, on the pending list. Note that the include gives each well as an equivalent area (see the design notes) because the kit's sidewall model stops ngspice.
   * - R7
     - One shared stray ratio was wrong. The inner plates of the MIM stacks load nodes 3 and 4, and the fast corner's cap-low unit is smaller.
     - moderate
     - A stray ratio for each node, with the cap corner and the stack plates, taken by the model from block simulations.
     - The model bench, which prints a1 to a4 at each corner, and the model agreement row, both on the pending list. The stack plates are in pump_core's estimated wire loads now.
   * - R8
     - At ss, -20 C, vdd 3.6 V and vlogic 1.60 V the cross-coupled PMOS of ls_up is strongest against the weakest pull-down, and a shifter sized below a ratio of 1.75 never flips.
     - moderate
     - The pull-down to pull-up ratio is at least 2 at that crossing.
     - The ls_up block bench, run by hand at that crossing (``signoff sim signoff/robustbiaspump.toml ls_up --corner ss_m20C_3v0 --at vdd=3.6``): ratio 5.46 and delay 4.0 ns.
   * - S1
     - The inner nodes of the C3 and C4 stacks have no DC path. At ff, 3.6 V and 85 C with the pump left in boost, leakage sets the split between units, and a 5:1 leakage ratio puts 5.1 V across one unit. The pump bench starts every inner node at zero and uses a capacitor model without leakage, so it cannot see this.
     - moderate
     - One off NMOS across every stacked unit, each in its own isolated p-well (cells/balance.sp). Its leakage, about 220 pA at ff and 7 pA at tt, is far above MIM leakage and at most 2 % of the load.
     - The stack bench starts each stack with 5.1 V on one unit and 5:1 leakage sources, at ff, 3.6 V and 85 C. Rows stack_balance (0.61 after 300 ms) and stack_balance_mismatch (0.79, worst of eight samples) of the project's own configuration.
