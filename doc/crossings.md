# Crossings

The specification's three corners tie the supply, the temperature and the passives to the transistors' process. Its ranges also allow the crossings below, which `make crossings` runs outside CI (crossings/run.sh, logs in build/crossings). Each block bench runs at five of them and the pump bench at the two supply crossings, with vlogic at 1.60 V for ss and 1.95 V for ff. The passives crossings use two corners added in crossings/crossings.toml, with the MIM and resistor corners high under ff and low under ss.

| Crossing | Command (all `signoff sim crossings/crossings.toml BENCH --samples 0 ...`) |
|---|---|
| ss, -20 C, 3.0 V | `--corner ss_m20C_3v0 --at vdd=3.0` |
| ss, -20 C, 3.6 V | `--corner ss_m20C_3v0 --at vdd=3.6` |
| ff, 85 C, 3.0 V | `--corner ff_85C_3v6 --at vdd=3.0` |
| ff, 85 C, 3.6 V, passives high | `--corner ff_85C_3v6_passives_high --at vdd=3.6` |
| ss, -20 C, 3.0 V, passives low | `--corner ss_m20C_3v0_passives_low --at vdd=3.0` |

The block benches simulate their blocks as pump_core and ls_up hold them: ls_up and ls_up_flip on ls_up's extraction, and nocdrv and stack on the schematics of blocks that are drawn only as parts of pump_core. The model bench and the pump bench run at the two supply crossings on the extracted pump_core and ls_up. All figures below come from one run of `make crossings` on commit a72509a, which sets gear integration in every bench, except the power-down rows. The power-down bench runs at the same two supply crossings on the extracted pump_core, ls_up and discharge, from `crossings/run.sh powerdown` on commit af1e8e5.

## Results

| Block | Crossing | Figures | Met |
|---|---|---|---|
| ls_up | ss, -20 C, 3.0 V | ratio 8.27, delay 4.42 ns, 26.8 nA | yes |
| ls_up | ss, -20 C, 3.6 V | ratio 5.46, delay 4.25 ns, 35.5 nA | yes (also the rows ls_up_crossing_ratio and ls_up_crossing_delay) |
| ls_up | ff, 85 C, 3.0 V | ratio 14.65, delay 2.43 ns, 30.4 nA | yes |
| ls_up | ff, passives high | ratio 10.12, delay 2.28 ns, 38.8 nA | yes |
| ls_up | ss, passives low | ratio 8.27, delay 4.42 ns, 26.8 nA | yes |
| nocdrv | ss, -20 C, 3.0 V | dead time 40.5 ns, swing 3.01 V, rise 1.2 ns, fall 0.9 ns, switch nodes 310 mV over and 236 mV under the rails | yes |
| nocdrv | ss, -20 C, 3.6 V | dead time 29.7 ns, swing 3.62 V, rise 1.0 ns, fall 0.8 ns, 389 mV over and 285 mV under | yes (also the row nocdrv_dead_time_crossing under mismatch) |
| nocdrv | ff, 85 C, 3.0 V | dead time 40.7 ns, swing 3.00 V, rise 1.3 ns, fall 1.0 ns, 331 mV over and 245 mV under | yes |
| nocdrv | ff, passives high | dead time 30.8 ns, swing 3.61 V, rise 1.0 ns, fall 0.9 ns, 407 mV over and 294 mV under | yes |
| nocdrv | ss, passives low | dead time 40.7 ns, swing 3.01 V, rise 1.2 ns, fall 0.9 ns, 310 mV over and 233 mV under | yes |
| stack | ss, -20 C, 3.0 V | worst unit 0.897 of its rating after 300 ms, balancing strings 4.8 and 7.9 pA, no recovery below 4.0 V | yes |
| stack | ss, -20 C, 3.6 V | worst unit 0.909, strings 5.3 and 8.9 pA, no recovery | yes |
| stack | ff, 85 C, 3.0 V | worst unit 0.568, recovery 18.1 ms, strings 198 and 209 pA | yes |
| stack | ff, passives high | worst unit 0.670, recovery 28.8 ms, strings 233 and 245 pA | yes |
| stack | ss, passives low | worst unit 0.868, strings 4.7 and 7.7 pA, no recovery | yes |
| model | ss, -20 C, 3.6 V (extracted) | model 11.102 V against transistors 11.142 V, error 0.040 V; settling 82.5 against 83.5 periods | yes |
| model | ff, 85 C, 3.0 V (extracted) | model 9.7145 V against 9.7150 V, error 0.001 V; settling 99.5 against 99.5 periods | yes |
| pump | ss, -20 C, 3.6 V (extracted) | boost 11.11 V, hold ratio 0.728, settling 81.8 periods, ripple 2.94 mV, 0.617 uA boost, 0.548 uA hold, switch error -0.249 periods, stress 0.733, worst stack units 0.547 and 0.563 | yes |
| pump | ff, 85 C, 3.0 V (extracted) | boost 9.71 V, hold ratio 0.733, settling 98.8 periods, ripple 2.88 mV, 0.530 uA boost, 0.470 uA hold, switch error -0.249 periods, stress 0.619, worst stack units 0.489 and 0.499 | yes |
| powerdown | ss, -20 C, 3.6 V (extracted) | discharge to 0.1 V in 14.9 us (clock stopped as en falls: 13.9 us), power-down current 0.13 nA, stress 0.816, bypass engagement after the restart -0.500 periods | yes |
| powerdown | ff, 85 C, 3.0 V (extracted) | discharge to 0.1 V in 21.4 us (clock stopped as en falls: 19.5 us), power-down current 2.65 nA from a run before the presence latch, which adds about 0.8 nA at 85 C (datasheet, "Power-down figures"), stress 0.722, bypass engagement after the restart -0.501 periods | yes |

The ls_up current is the clock shifter's, loaded by nocdrv's ck input. nocdrv's switch nodes (p7 and p9) rise above vdd for about a nanosecond at each edge of the NOR output that drives their switch. The 20 ns trapezoidal steps of the earlier bench missed this. It forward-biases the switch's drain junction by at most 0.41 V, where its current is negligible. The stack figure is the worst MIM unit over its 5.0 V rating, 300 ms after a start with 5.1 V on one unit and 5:1 leakage sources.

## The stack at -20 C

At -20 C the balance devices leak only 5 to 10 pA, against about 220 pA at 85 C, so a unit started at 5.1 V hardly comes back in 300 ms. A start at 5.1 V has no cause at that temperature, and the two splits that can occur there are judged as rows of the project's own configuration. The split that power-up gives is read from the pump bench's stress scan at ss (0.430 of the rating on C3 and 0.445 on C4). The split that a hot stack settles to is taken from the worst of eight mismatch samples of the stack bench at ff, 85 C and carried into the stack bench at ss, -20 C with vdd at 3.6 V (0.780 after 300 ms). The earlier crossings at -20 C (1.014, 1.116 and 0.976) started from a wrong split, because the bench's uic start moved the inner plates in its first steps (design notes).
