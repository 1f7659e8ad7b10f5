# Loop bench

The loop bench runs the controller RTL through d_cosim on tables that each run measures through the ports of the extracted dldo_core, once for each corner and N, at 5 mA and at no load. The README's Loop bench section describes the bench and its figures. The figures below come from `signoff run signoff/apadrop.toml` in the clean-clone CI run of commit 497d493 (spec/values.csv and each run's command.log), unless a section names another run. The TRIM entries of that commit take tt to TRIM 2 for N = 12 and TRIM 0 for N = 16; the other points' figures are those of the CI run of commit 99980aa again, on the same TRIM and the same controller.

## Rows after extraction

| Corner | N | Lock (us) | Lowest VREG (V) | Headroom (V) | Ripple (mV) | Settling (mV) | Mean VREG (V) |
|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 8 | 10.10 | 0.889 | 0.302 | 6.8 | 9.5 | 0.8947 |
| tt_1p20V_27C | 12 | 11.10 | 0.917 | 0.275 | 3.8 | 7.9 | 0.9221 |
| tt_1p20V_27C | 16 | 10.90 | 0.943 | 0.237 | 14.3 | 20.6 | 0.9573 |
| ss_1p08V_125C | 8 | 13.80 | 0.879 | 0.198 | 2.2 | 3.7 | 0.8811 |
| ss_1p08V_125C | 12 | 16.40 | 0.946 | 0.133 | 1.3 | 1.3 | 0.9466 |
| ss_1p08V_125C | 16 | 1000 | - | - | - | - | - |
| ff_1p32V_m40C | 8 | 9.60 | 0.835 | 0.459 | 12.6 | 25.3 | 0.8544 |
| ff_1p32V_m40C | 12 | 10.20 | 0.892 | 0.414 | 6.9 | 13.7 | 0.9032 |
| ff_1p32V_m40C | 16 | 8.80 | 0.914 | 0.393 | 7.3 | 13.6 | 0.9225 |

At no load:

| Corner | N | Lock (us) | Lowest VREG (V) | Headroom (V) | Ripple (mV) | Settling (mV) | Mean VREG (V) |
|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 8 | 21.70 | 0.878 | 0.299 | 7.6 | 23.2 | 0.8947 |
| tt_1p20V_27C | 12 | 20.50 | 0.909 | 0.273 | 5.2 | 17.6 | 0.9222 |
| tt_1p20V_27C | 16 | 18.40 | 0.944 | 0.243 | 3.9 | 13.2 | 0.9539 |
| ss_1p08V_125C | 8 | 22.10 | 0.871 | 0.195 | 3.4 | 14.0 | 0.8811 |
| ss_1p08V_125C | 12 | 21.90 | 0.941 | 0.131 | 1.8 | 8.1 | 0.9467 |
| ss_1p08V_125C | 16 | 26.60 | 1.059 | 0.019 | 1.3 | 1.7 | 1.0599 |
| ff_1p32V_m40C | 8 | 21.20 | 0.826 | 0.456 | 15.2 | 37.7 | 0.8544 |
| ff_1p32V_m40C | 12 | 17.80 | 0.884 | 0.410 | 10.7 | 26.0 | 0.9031 |
| ff_1p32V_m40C | 16 | 18.00 | 0.906 | 0.393 | 8.8 | 21.9 | 0.9224 |

Every row holds at every point but ss_1p08V_125C, N = 16. There, at 5 mA, the code sits at a rail for 64 cycles from cycle 115, so lock_us reads 1000 and the other three rows have no locked window to be taken over. At no load that point locks at a mean VREG of 1.0599 V, 19 mV under VIN. Both come from the replica: at TRIM 0 it locks at 1.0405 V in the window study and about 20 mV higher through dldo_core, where it drives the level shifter (plan:window:ss_1p08V_125C:n16, plan:window:shifter_load). signoff/pending lists the four binding rows and headroom_noload for that point.

runs/loop/light_load.md holds the same bench and the loop model for 1000 cycles from no load to 5 mA on the committed tables of both views. On the extracted tables every case holds LOCK from its first rise and stays inside the window, but the eight loads of ss_1p08V_125C, N = 16. tests/test_light_load.py holds the same cases on the tables that each CI run's loop bench writes.

## Agreement with the loop model

At tt_1p20V_27C, N = 12 and 5 mA the bench locks in 11.10 us at a mean VREG of 0.9221 V. `apadrop model specs/sg13g2_dldo.toml` gives 14.1 us and 0.9221 V on the committed tables (runs/model/report.md, commit 98b8631): the same VREG, but a lock time 21 % longer. The two differ in the acquisition, where VREG passes outside the staircase's steps: the model holds F_REG at zero under the lowest step and flat over the highest, while the bench goes on in ln f. tests/test_loopbench.py, which holds the two within 15 % and 10 mV after each sign-off run, lists the lock time there as a miss (plan:test:bench_model_lock_tt12). Both miss ss_1p08V_125C, N = 16 at 5 mA.

## Rows before extraction

`signoff sim signoff/apadrop.toml loop --schematic` ran the same bench on the schematic of dldo_core at commit 99980aa, with `--out build/schematic_sweep -j 8`, and again at tt_1p20V_27C at commit 497d493, with its new TRIM entries (`--corner tt_1p20V_27C --out build/schematic_sweep -j 3`); the tt rows come from that run. Each run's staircase started around the extracted lock of the window study and was run again around the schematic's own lock, so every figure below rests on measured steps around the lock. The first six columns are at 5 mA, the last six at no load.

| Corner | N | Lock (us) | Lowest VREG (V) | Headroom (V) | Ripple (mV) | Settling (mV) | Mean VREG (V) | Lock (us) | Lowest VREG (V) | Headroom (V) | Ripple (mV) | Settling (mV) | Mean VREG (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 8 | 10.70 | 0.772 | 0.411 | 8.3 | 17.1 | 0.7837 | 22.80 | 0.760 | 0.409 | 9.6 | 31.7 | 0.7837 |
| tt_1p20V_27C | 12 | 9.60 | 0.793 | 0.398 | 7.4 | 9.2 | 0.7994 | 23.20 | 0.776 | 0.394 | 7.2 | 29.9 | 0.7994 |
| tt_1p20V_27C | 16 | 10.40 | 0.805 | 0.382 | 5.3 | 12.3 | 0.8143 | 21.50 | 0.800 | 0.379 | 5.9 | 20.7 | 0.8144 |
| ss_1p08V_125C | 8 | 11.70 | 0.758 | 0.313 | 4.5 | 8.7 | 0.7646 | 25.20 | 0.743 | 0.308 | 5.6 | 29.6 | 0.7647 |
| ss_1p08V_125C | 12 | 12.10 | 0.800 | 0.274 | 3.4 | 5.3 | 0.8037 | 23.80 | 0.789 | 0.272 | 4.0 | 19.9 | 0.8037 |
| ss_1p08V_125C | 16 | 13.70 | 0.882 | 0.195 | 2.0 | 3.4 | 0.8839 | 21.30 | 0.872 | 0.193 | 2.7 | 15.2 | 0.8839 |
| ff_1p32V_m40C | 8 | 9.90 | 0.736 | 0.549 | 13.9 | 35.7 | 0.7631 | 23.60 | 0.728 | 0.543 | 18.4 | 49.0 | 0.7633 |
| ff_1p32V_m40C | 12 | 9.30 | 0.762 | 0.525 | 9.9 | 32.2 | 0.7855 | 23.00 | 0.760 | 0.524 | 14.4 | 35.3 | 0.7855 |
| ff_1p32V_m40C | 16 | 9.90 | 0.768 | 0.515 | 10.9 | 36.9 | 0.7967 | 17.70 | 0.789 | 0.517 | 11.6 | 14.5 | 0.7968 |

Every row holds before extraction at every point, ss_1p08V_125C, N = 16 included. The least margin is at ff_1p32V_m40C, N = 8, where the lowest VREG after LOCK is 0.736 V at 5 mA and 0.728 V at no load against 0.70 V. tests/test_loop_schematic.py runs ff_1p32V_m40C and ss_1p08V_125C for N = 8 and 12 in every CI run, `make characterise` runs all nine, and tests/test_light_load.py runs every corner and N from no load to 5 mA on the committed schematic tables.

## Cost

`signoff sim signoff/apadrop.toml loop --corner ss_1p08V_125C --at n=16` took 1 min 50 s of wall time and 1 min 47 s of user time on one core, on an earlier state of the bench before d_cosim's output delay was set: 91.8 core-seconds for the tables (staircase 48.8, boost run 27.6, DC sweeps 15.3), about 10 s to build the library, and 1.4 and 2.3 core-seconds for the two transients. That is about 1.8 core-minutes a run against the plan's 3. In the clean-clone CI run of commit 8493f2e the nine runs' tables took 84.7 to 100.5 core-seconds each. On the present replica, whose period stages are loaded, they took 168.3 to 203.2 core-seconds each in the clean-clone CI run of commit 84c54d2, and one staircase 97.7 to 119.7 (48.8 above), so a run now costs 194 to 234 core-seconds and the nine runs 32.3 core-minutes against the plan's 15 (plan:budget:loop). The CI run of commit ed31ea8, which shared the machine's cores with the window study, gave the same total. In the clean-clone CI run of commit 99980aa, on the same replica, the nine runs took 115.4 to 133.0 core-seconds each by their own CPU lines, 18.3 core-minutes in all, with tables of 96.1 to 114.9 core-seconds and one staircase 55.3 to 66.9, and in that of commit 497d493 they took 83.0 to 104.5 core-seconds, 13.76 core-minutes in all. Why these runs took so much less processor time than the run of commit 84c54d2 was not looked into. The tables are most of a run's cost, and the boost run, at a 20 ps step over the ring's slowest allowed period, is a third of the tables.

## Transistor level

`python3 benches/loop_transistor.py` runs dldo_core's extracted netlist with the controller RTL through d_cosim for 2 us after enable at tt_1p20V_27C, N = 12 and 5 mA, and the table-driven bench from the same start. Both start at VREG = 0.9089 V, the lock interpolated between the staircase's steps, with the controller's accumulator starting at code 173, the code whose table currents carry the load, the bleeder and the replica there. The preset is an initial value on the accumulator in a copy of the RTL that the script builds in its own folder, because the controller has no port to load a code. runs/loop/transistor.csv holds both traces every 100 ns.

The run took 914 core-seconds at transistor level and 0.2 core-seconds from the tables, at the working tree of commit 8493f2e with the script as committed next. That replica's period stages were not yet loaded, and the script has not been run on the present replica, so the figures of this section record that drawing. For the first 0.7 us both traces take the same codes, and VREG agrees within 1.4 mV. The boost bursts step the code down from 173 to 141, and the transistor-level loop reverses one reference cycle earlier (0.8 us, at 0.806 V, against 0.9 us and 0.764 V from the tables), most likely because its replica starts at its own phase when EN rises while the table's oscillator starts at phase zero, and the bang-bang detector decides on the phase. From there both climb in the same bursts one cycle apart, and at equal codes VREG agrees within 2 mV (164: 0.8836 and 0.8855 V, 172: 0.9065 and 0.9064 V, 188: 0.9402 V in both). Over the second microsecond the transistor-level run holds VREG between 0.879 and 0.947 V (mean 0.918 V) and the table-driven one between 0.874 and 0.954 V (mean 0.914 V), with codes of 162 to 192 and 160 to 196. Two microseconds cover only the boost bursts after the start, so LOCK was not reached in either run; the comparison is of the plant, code by code, and of the first decisions.

| Time after enable (us) | VREG, tables (V) | Code, tables | VREG, transistor level (V) | Code, transistor level |
|---|---|---|---|---|
| 0.3 | 0.9093 | 173 | 0.9089 | 173 |
| 0.7 | 0.8047 | 141 | 0.8061 | 141 |
| 0.8 | 0.7636 | 133 | 0.8836 | 164 |
| 1.0 | 0.8855 | 164 | 0.9065 | 172 |
| 1.5 | 0.9324 | 184 | 0.9468 | 192 |
| 2.0 | 0.8736 | 160 | 0.9245 | 180 |

## Misses and limits

- In the CI run above the updn_swap_lock_time fault printed lock_us = 1000 at all nine points, at 5 mA and at no load, with the code at a rail from cycle 0. signoff counts no catch, because spec:lock_time fails without the fault at ss_1p08V_125C, N = 16, so the entry stays in signoff/pending until that point locks.
- ss_1p08V_125C, N = 16 misses the four binding rows at 5 mA and headroom_noload at no load, as above.
- d_cosim's default output delay of 1 ns lost code changes when inputs came closer together than that. In a first full run the switch code stopped following the RTL's accumulator (read back with $display in a copy of the RTL), and the loop hung at ff_1p32V_m40C, N = 16 at no load and lost LOCK after 256 cycles at tt_1p20V_27C, N = 8 at no load. The bench now sets the delay to 1 ps, and both points lock.
- The shifter's delay is held at its value at the lock step, and the boost ring is a free-running oscillator that BOOST_EN gates, so a restart of the ring keeps its phase (plan:test:controller_ring_phase).
- The bench sees a filter step only through the ports. A step that moves neither the switch code nor the dither's share of a cycle is not counted, so a void run could be missed when the code and the dither pattern do not change at all while the accumulator moves by less than one part in 1024 a cycle for 384 cycles.
