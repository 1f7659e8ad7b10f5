## Tables through dldo_core

`apadrop model` copies this section from runs/model/core_tables.md, a file that no command generates. Its figures come from `apadrop tables specs/sg13g2_dldo.toml --workers 8` on the extracted dldo_core (the tables' first lines name the commit and the netlist) and from the tables of commit c0788ac, which were measured on the four extracted cells one by one. The model runs above use the dldo_core tables.

The replica drives the level shifter's input inside dldo_core, while the window study ran it with nothing on FREG. At the study's lock VREG it runs 1.9 to 4.4 % under N x F_REF through dldo_core, so every lock point lies 6 to 20 mV higher than the study found (lock VREG below by interpolation in ln F between the staircase's steps, tables of commit 1d1fcd7, whose ss and ff rows are those of the tables of commit 87d0a91). A separate run of the extracted replica driving the extracted shifter at tt_1p20V_27C, N = 12, 0.978 V and TRIM 4, the entry before commit 1d1fcd7, gave 117.27 MHz, against 117.32 MHz through dldo_core (tests/test_core_tables.py, clean-clone CI run of commit ed31ea8). signoff/pending lists the shift as plan:window:shifter_load.

| Corner | N | TRIM | Study's lock (V) | F_REG there through dldo_core (MHz) | Lock through dldo_core (V) |
|---|---|---|---|---|---|
| tt_1p20V_27C | 8 | 6 | 0.8861 | 77.78 | 0.8950 |
| tt_1p20V_27C | 12 | 2 | 0.9117 | 116.11 | 0.9224 |
| tt_1p20V_27C | 16 | 0 | 0.9411 | 153.98 | 0.9543 |
| ss_1p08V_125C | 8 | 2 | 0.8731 | 77.86 | 0.8814 |
| ss_1p08V_125C | 12 | 0 | 0.9331 | 115.34 | 0.9470 |
| ss_1p08V_125C | 16 | 0 | 1.0405 | 152.93 | 1.0609 |
| ff_1p32V_m40C | 8 | 10 | 0.8486 | 78.46 | 0.8547 |
| ff_1p32V_m40C | 12 | 5 | 0.8935 | 116.52 | 0.9035 |
| ff_1p32V_m40C | 16 | 2 | 0.9118 | 154.91 | 0.9228 |

The array's columns now come from the "c" netlist of dldo_core, which leaves out the wiring resistance that the RC-extracted array holds. The bits, each with every other bit off, add up to the currents below at VREG = VIN - 150 mV. At tt the sum lies 0.07 % from the schematic array with every switch on (18.002 mA, tests/test_core_tables.py in the clean-clone CI run of commit ed31ea8). The load bench's figures come from `signoff run signoff/apadrop.toml` in the clean-clone CI run of commit 5f60591.

| Corner | Bits through dldo_core (mA) | Separate RC-extracted array (mA) | load_current, RC-extracted array (mA) |
|---|---|---|---|
| tt_1p20V_27C | 18.014 | 17.499 | 17.260 |
| ss_1p08V_125C | 11.922 | 11.695 | 11.588 |
| ff_1p32V_m40C | 27.666 | 26.467 | 25.922 |

The replica table now holds four steps of one staircase per N (30 mV apart, from 30 mV under to 60 mV over the study's lock, no higher than VIN), in place of a grid from 0.50 V to VIN. Under its lowest step the model takes F_REG as zero and over its highest step as the highest step's, so it keeps the sign of every decision there. Its supply current is the running current less that of the stopped core at the same VREG, so it holds the shifter's VREG current too. The level table holds the same steps, with the replica's own edges on FREG in place of a driven inverter, and reads 4 to 15 % more delay. The boost ring runs 1.5 to 1.8 % slower in dldo_core than in its own bench (3.472, 5.594 and 2.293 ns against 3.420, 5.513 and 2.251 ns).

`apadrop tables specs/sg13g2_dldo.toml --extract --workers 4` at commit ee434ea, on a machine whose 8 cores it shared with the window study, took 1118.9 core-seconds in 418 s of wall time: 342.4 to 412.0 core-seconds for each corner, one staircase 72.1 to 117.3, the DC sweeps 24.8 to 31.2 and the boost run 43.5 to 53.7. On the replica before its period stages were loaded, `apadrop tables specs/sg13g2_dldo.toml --extract --workers 5` at commit 61e911b took 514.5 core-seconds in 180 s of wall time, 161.8 to 179.6 core-seconds for each corner's three staircases, its DC sweeps and its boost run. One staircase took 39.7 to 56.6 core-seconds, the DC sweeps 9.3 to 13.4 and the boost run 16.5 to 23.3, so the tables of one corner and N, as a loop bench run measures them, cost 66 to 93 core-seconds. The first measurement of the same tables from the same netlist (at commit c63f09d with uncommitted changes, 8 workers) took 820 core-seconds, and the cause of the difference was not looked into. The staircase's time step of a hundredth of the period reads F_REG 0.46 % low against a step of 15 ps (ss_1p08V_125C, N = 16), and the boost run's 20 ps step cost about half of its time.
