# dldo_level_up characterisation

dldo_level_up takes F_REG from the VREG domain into VIN and divides it by 2. An inverter on VREG makes freg_b. F_REG drives four set stacks, each a set device in series with a cut-off device, which pull current out of a diode-connected PMOS whose mirror charges the node y. Once y is high, ckb turns the cut-off devices off, so the set path draws no static current. freg_b drives the reset pull-down on y, which only has to overcome a long, weak keeper. Neither edge therefore fights a strong VIN device, which is what lets the shifter work with F_REG at 0.40 V. y is buffered into ck, and ck clocks an edge-triggered flop of six NAND gates whose d is its own qb, so FDIV toggles on every rising edge of F_REG. Every device is sg13_lv_nmos or sg13_lv_pmos. No thick-oxide device is needed, because VIN stays under 1.32 V.

The flop has no reset. Every state of its three latches is a legal one, and the bench forces each of the four starts of n1 and q at VREG = VIN and counts 32 output cycles from each.

## Replica frequencies

The bench runs F_REG at the replica's highest frequency (TRIM 0) for each VREG. The values off the window study's grid come from the window study's deck on the extracted replica of commit 090dd06 (the file that `signoff extract signoff/apadrop.toml dldo_replica` wrote at that commit), one run each:

```
from apadrop import spec, window
design = spec.load("specs/sg13g2_dldo.toml")
plan = window.load_plan(design, 3)
files = {"replica.spice": open("replica_c.spice").read()}
job = window.ring_job(design, plan, point, vreg, 0, ["replica.spice"], files, stop_ns)
window.run_tolerant([job], folder, print, workers=1)
```

| Point | VREG 0.40 V (MHz) | VREG 0.70 V (MHz) | VREG = VIN (MHz) |
|---|---|---|---|
| tt_1p20V_27C | 1.103 | 53.95 | 287.08 at 1.20 V |
| ss_1p08V_125C | 1.427 | 43.42 | 172.46 at 1.08 V |
| ff_1p32V_m40C | 1.656 | 74.66 | 444.53 at 1.32 V (runs/window/samples.csv) |
| ff_1p08V_125C | 15.76 | 105.58 | 270.96 at 1.08 V |

The stop time was 2000 ns at 0.40 V, 150 ns at 0.70 V and 40 ns at VIN, with the study's one skipped and one measured cycle. No run had to be repeated. The lines above are those of commit 090dd06. The same functions now lie in apadrop/ring.py (ring.load_plan, ring.ring_job and ring.run_tolerant).

## Results

These figures come from the extracted cell (parasitics "c"), one corner after another, with the bench of commit 5581190:

```
signoff sim signoff/apadrop.toml level_up --corner CORNER --out DIR
```

The load on FDIV is 10 fF.

| Figure | tt_1p20V_27C | ss_1p08V_125C | ff_1p32V_m40C | Limit |
|---|---|---|---|---|
| Output cycles in 64 at VREG 0.40 V | 32 | 32 | 32 | exactly 32 |
| Output cycles in 64 at VREG 0.70 V | 32 | 32 | 32 | exactly 32 |
| Output cycles in 64 at VREG = VIN | 32 | 32 | 32 | exactly 32 |
| Output cycles from the four forced starts | 32 to 32 | 32 to 32 | 32 to 32 | exactly 32 |
| Largest static current (uA) | 0.0008 | 0.0032 | 0.0011 | 0.5 |
| FDIV distance from its rail at VREG = 0 (mV) | 0 | 0 | 0 | 50 |
| Output cycles in 64 at 160 MHz | 32 | 32 | 32 | exactly 32 |
| Current at 160 MHz (uA) | 33.021 | 31.440 | 33.703 | 20 |
| Longest delay at 160 MHz (ps) | 1046.26 | 1638.04 | 744.84 | none (stretch) |

The 160 MHz runs are made at the N = 16 lock VREG of the window study (0.9464 V at tt, 1.0467 V at ss and 0.8627 V at ff). The current at 160 MHz is over the level shifter's 20 uA share of the quiescent budget at every corner. How that current splits between the shifter, the flop and the 10 fF load was not measured.

Static current is taken with F_REG held high and held low for 2 us, as the mean over the last 0.5 us, at VREG = 0, 0.40 V, 0.70 V and VIN.

## Run at ff_1p08V_125C

This corner is not a sign-off corner. The bench, with the fixed steps it then had, was run once on the same extracted netlist with the ff_1p32V_m40C header changed to 125 C and VIN = 1.08 V:

```
SIGNOFF_CORNER=ff_1p08V_125C SIGNOFF_VDD=1.08 SIGNOFF_HEADER=header.spice \
SIGNOFF_NETLIST=build/signoff/scratch_level/netlists/dldo_level_up.spice SIGNOFF_DIR=runs \
SPICE_USERINIT_DIR=init PDK=ihp-sg13g2 python3 benches/level_up.py
```

| Figure | ff_1p08V_125C |
|---|---|
| Output cycles in 64 at VREG 0.40, 0.70 V and VIN | 32, 32, 32 |
| Output cycles from the four forced starts | 32 to 32 |
| Current at 160 MHz (uA), VREG 0.8297 V | 30.137 |
| Longest delay at 160 MHz (ps) | 1044.73 |
| Largest static current (uA) | 0.1191 |
| FDIV distance from its rail at VREG = 0 (mV) | 1090.80 |

At VREG = 0 the output started at VIN from the operating point and fell once, 1.4 ns into the run, then held low for the rest of the 5.2 us. The figure counts that first fall, so this corner fails the 50 mV bound. Whether a real power-up gives the same single edge was not simulated.

## Simulation step

Each kind of run has its own step control. ngspice's truncation error control chooses the step, up to the largest step in the table, and the .options line sets what it must see.

| Runs | Largest step | Options | Why |
|---|---|---|---|
| Edge counts at VREG 0.70 V and VIN, the four forced starts | period / 40 | none | only the count is read |
| Edge count at VREG 0.40 V | 20 ns | trtol=1 chgtol=1e-16 | the flop's race at slow F_REG edges |
| 160 MHz | period / 50 | chgtol=1e-16 | delay and current |
| Held input | 20 ns | method=gear trtol=2 chgtol=1e-16 | held mean currents |

At VREG = 0.40 V the input runs near 1 MHz and its edges are slow, so y crosses the threshold of its buffer slowly, and ck then switches the flop within a nanosecond. If one step spans that, the flop settles in the wrong state and toggles on the falling edge of ck as well. With steps of period / 400 (2.3 ns) the bench counted 8 output cycles on the schematic at tt, where steps of 0.1 and 0.3 ns counted 32. The earlier bench therefore held every step to 0.2 ns, which took 0.2 to 0.3 million steps and 2 to 3.3 minutes a corner for this one run.

The default truncation error control does not stop such a step. Its charge tolerance, chgtol = 1e-14 C, is larger than the whole charge of a fF node, and with trtol = 7 a step across which a node jumps from rail to rail passes the test. In a run of the extracted cell at tt with steps up to 2.3 ns, one accepted step carried ck, ckb, n4 and q from rail to rail. With chgtol = 1e-16 C and trtol = 1 ngspice rejects that step and takes steps of a few ps only where the flop and its clock switch. The choice rests on runs of the extracted edges_0p40 deck with the .tran line set to `.tran 2e-8 STOP 0 2e-8` and the .options line changed, 64 counted cycles each:

| trtol (chgtol = 1e-16 C) | tt_1p20V_27C | ss_1p08V_125C | ff_1p32V_m40C |
|---|---|---|---|
| 0.7 | | 32 | |
| 0.9, 1.1 | | 32 | |
| 1 | 32 | 32 | 32 |
| 1.2 | 32 | 32 | 32 |
| 1.5 | 32 | stopped on "timestep too small" | 32 |
| 2 | 32 | 32 | 32 |
| 3 | stopped | 45 | 36 |
| 4 | 42 | 48 | stopped |

chgtol = 1e-17 and 3e-16 C at trtol = 1 also counted 32 at tt and ff.

ngspice 45 sometimes stops on "timestep too small, trouble with node freg" with steps that the truncation error control chose. It did so in three runs of the table above, with a 25th of the period at VREG 0.70 V on the schematic at ss, and with several looser settings, but never with the settings of the bench in the runs listed here. A run that stops so is run once more with half the largest step and half trtol, and the stopped deck and log are kept beside it as deck_stopped.sp and run_stopped.log. A second stop fails the bench.

The held runs use gear. With trapezoidal steps the capacitor currents ring after each edge, and the held mean follows the ringing: the earlier bench's 0.2 ns steps put static_0p70_low_ua at ff at 0.97 nA where gear gives 0.62 nA with both 0.2 ns and 20 ns steps, and trapezoidal steps of 20 ns gave means as far off as -63 nA. gear with trtol = 7 counted 5 FDIV edges in the 0.40 V held run at tt where there are 4, so the held runs keep trtol = 2.

The 160 MHz run at a plain period / 100 came within 1.4 % of the earlier bench on the extracted cell, but on the schematic at ff it read 467.50 ps and 20.440 uA against 429.00 ps and 19.604 uA with steps of period / 1600. With chgtol = 1e-16 C and period / 50 it reads 432.95 ps and 19.748 uA there.

## Comparison with the fixed steps

The earlier bench (commit 297929f) and this one were each run at the three corners with

```
signoff sim signoff/apadrop.toml level_up --corner CORNER --out DIR
python3 benches/level_up.py --compare OLD/spec/level_up/CORNER NEW/spec/level_up/CORNER
```

The second command lists, for every run, the FDIV edges of both and the largest shift of an edge between them. On the extracted cell every run has the same number of FDIV edges in both benches. The largest shifts are:

| Runs | tt_1p20V_27C | ss_1p08V_125C | ff_1p32V_m40C |
|---|---|---|---|
| edges_0p40 | 74.8 ps | 92.6 ps | 72.4 ps |
| edges_0p70 | 86.9 ps | 190.9 ps | 28.2 ps |
| edges_vin and the four starts | 12.1 ps | 25.2 ps | 6.7 ps |
| lock (160 MHz) | 4.2 ps | 6.6 ps | 1.1 ps |
| held runs | 164.6 ps | 82.0 ps | 127.4 ps |

Every count is equal. The delay and the current at 160 MHz are within 0.4 % of the earlier bench's, every held sub-figure within 0.4 nA, and the largest static current is the same.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Cycles at 0.40 V, 0.70 V, VIN, starts, 160 MHz | all 32 | all 32 | all 32 | all 32 | all 32 | all 32 |
| Current at 160 MHz (uA) | 32.894 | 33.021 | 31.353 | 31.440 | 33.579 | 33.703 |
| Longest delay at 160 MHz (ps) | 1042.37 | 1046.26 | 1631.67 | 1638.04 | 742.88 | 744.84 |
| Held sub-figures that moved (uA) | 0p70 low 0.0005 | 0.0004 | 0p40 high 0.0027, 0p70 low 0.0016, vin low 0.0019 | 0.0028, 0.0017, 0.0017 | 0p40 high 0.0007, 0p70 high 0.0006, 0p70 low 0.0010, vin high 0.0009 | 0.0008, 0.0008, 0.0006, 0.0008 |
| Largest static current (uA) | 0.0008 | 0.0008 | 0.0032 | 0.0032 | 0.0011 | 0.0011 |
| FDIV distance from its rail at VREG = 0 (mV) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |

On the schematic (the same commands with `--schematic`) the earlier bench counted 31 output cycles at VREG 0.40 V at ff, with 68 FDIV edges, and 2 FDIV edges in the 0.40 V held run where there are 4. This bench counts 32 and 4. The edges_0p40 deck of that run with fixed steps of 0.1 ns and of 0.05 ns (`.tran 1e-10 STOP 0 1e-10` and `.tran 5e-11 STOP 0 5e-11`, no options) counted 32 too, and this bench's 70 FDIV edges lie within 46 ps of those of the 0.05 ns run. Every other count on the schematic is equal, the delay and current at 160 MHz are within 0.8 % of the earlier bench's, and the largest static current went from 0.0009 to 0.0008 uA at tt, where the 0.40 V held-low figure read 0.0009 uA with the earlier bench's trapezoidal steps and reads 0.0007 uA now.

## Run cost

Core seconds are the user and system time of the signoff sim command above, which includes its extraction of about 1 s, and the bench's own line, which adds up the CPU time of its ngspice runs and of itself:

| Corner | Earlier bench, signoff sim | This bench, signoff sim | This bench, its own line |
|---|---|---|---|
| tt_1p20V_27C | 381.3 s | 82.1 s | 79.7 s |
| ss_1p08V_125C | 339.6 s | 71.5 s | 69.2 s |
| ff_1p32V_m40C | 322.4 s | 70.5 s | 68.6 s |
| Total | 17.4 core-minutes | 3.7 core-minutes | 3.6 core-minutes |

The earlier bench's three corners ran at the same time, and this bench's one after another. CPU time of the same deck varied by up to a half between runs on this shared machine: three runs of this bench at the same time gave 81.6, 82.7 and 84.9 s with the 160 MHz run at period / 100, and the tt corner alone gave 80.0 s once more. Either way the bench is over its 3 core-minute line.

| Run | tt | ss | ff |
|---|---|---|---|
| edges_0p40 | 36.1 s | 27.2 s | 24.7 s |
| edges_0p70 | 5.4 s | 5.1 s | 5.0 s |
| edges_vin and the four starts | 22.2 s | 21.3 s | 22.0 s |
| lock (160 MHz) | 9.7 s | 9.6 s | 10.8 s |
| four held runs | 6.0 s | 5.5 s | 5.8 s |

Outside edges_0p40 the cost is Newton iterations at the flop's edges, about 14,000 to 16,000 of them in each 71-period run at VIN, and each iteration evaluates 59 PSP transistors in 0.25 to 0.3 ms. Coarser counting steps saved little: a 25th of the period took about 10 % fewer iterations than a 40th, and a 12th no fewer than a 25th.
