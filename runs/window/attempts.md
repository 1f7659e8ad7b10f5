# Replica runs outside the window study

These runs were made on the replica of commit 090dd06, whose period stages were unloaded inverters and NANDs of L = 0.13 um routed on tracks. The replica has changed since, so they record that drawing, and the window study of runs/window/report.md holds the present one.

## RC against C extraction

At tt_1p20V_27C, N = 12, TRIM 3 and the refined lock VREG of 0.8985 V, the study's deck (one cycle after one, stop 48 ns) gave these figures on the replica of commit 090dd06 extracted both ways. The two runs took about 20 s and 130 s.

| Extraction | F_REG (MHz) | Read margin (%) | Read path (%) |
|---|---|---|---|
| "c" (as signed off and as in the study) | 120.11 | 18.67 | 17.92 |
| "rc" | 119.23 | 18.65 | 17.86 |

The RC netlist runs 0.73 % slower, inside the 3 % that would need a pending entry. The netlists came from `signoff extract signoff/apadrop.toml dldo_replica` and from the same command on a copy of that file with `parasitics = "rc"` for dldo_replica (the copy was not committed), and each ran through `window.ring_job` and `runner.run_one` of the apadrop package from a Python one-liner.

## Design attempts for N = 16 at ss

Two points miss: ss_1p08V_125C locks at 1.047 V and ss_1p08V_m40C does not reach 160 MHz below 1.00 V, both at TRIM 0, the fastest code. At ss, -40 C and 0.96 V the ring at TRIM 0 runs near 7.8 ns, of which the read path takes about 1.7 ns, the margin 1.6 ns and the precharge phase 4.6 ns. A 6.25 ns period with the margin at 25 % or less leaves the precharge phase about 3.0 ns, while the falling margin chain and the ring gate alone take about 2.2 ns and the four TRIM muxes about 1.8 ns more. A shorter margin chain does not help, because ff_1p08V_m40C and ff_1p32V_m40C, N = 8 already sit at the 3.0 % least-stage limit and the 12 % margin limit is near.

| Attempt | Change | Figure for N = 16 at ss | Source |
|---|---|---|---|
| 1 | Parallel NAND3 reset of every TRIM mux, no base period stages, 1.2 um margin pull-downs, faster falling edges | ss_1p08V_125C at 1.028 V; ss_1p08V_m40C at most 144.1 MHz at 1.00 V | full study at commit 2d9018c (1577 s, 509 runs; 4 misses, the other two ff, N = 8 at a 2.5 % least stage) |
| 2 | Reset held only from the end of the read until the sense falls, the period chain started by its own gate, stronger mux and reset drivers (five variants) | ss, -40 C, 0.96 V, TRIM 0: 131.3 MHz for the one variant whose reset sets every mux at once (four reset NAND drivers); 131.1 to 148.1 MHz for four variants whose shorter reset was too weak to set the muxes in parallel and rippled through them again, so they were dropped; with the margin chain of attempt 3 the first variant's margins rose to 26 to 27 % at the attempt-1 lock VREG of ss_1p08V_125C, N = 12 and tt_1p20V_125C, N = 16 | runs of each extracted variant with the study's deck and a transient of the chain's nodes, made outside the repository (scripts not committed) |
| 3 | Two ring gates, a stronger last margin stage and margin devices of L = 1.2 um, which brought ff, N = 8 to a 3.0 % least stage | ss_1p08V_125C at 1.047 V; ss_1p08V_m40C at most 140.2 MHz at 1.00 V | full study at commit 090dd06 |

A one-hot TRIM selection (a decoded NAND tree instead of four 2:1 muxes in series) would take about half of the mux delay out of the precharge phase. It was not tried. By the estimate above it would still leave the ring short of 160 MHz at ss, -40 C, 0.96 V, unless the margin chain also tracks VREG more steeply than it does now.
