# apadrop

apadrop sizes, draws and signs off a frequency-referenced digital LDO (FR-DLDO) on IHP SG13G2 for low-voltage 8T SRAM domains. The regulator takes VIN and a 10 MHz reference clock and returns VREG together with a clock F_REG = N x F_REF. A replica oscillator built from the project's own 8T read column sets VREG where the SRAM still reads at F_REG.

| Cell | What it is | State |
|---|---|---|
| dldo_switch_array | 10-bit binary PMOS switch array with its gate drivers, from VIN | drawn, signed off for drc, lvs, pex and load_current |
| sram8t_cell | the project's 8T bit cell, a 6T latch with a decoupled 2T read port | drawn, drc, lvs and pex in signoff |
| dldo_replica | replica oscillator built from a 16-cell read column of sram8t_cell | drawn, drc, lvs and pex in signoff; 25 of 27 window lock points met, the two ss, N = 16 points in signoff/pending |
| dldo_level_up | F_REG level shifter from VREG to VIN with the divide-by-2 prescaler | drawn, drc, lvs and pex in signoff; edge, static-current and start rows met, the current at 160 MHz over its budget line (signoff/pending) |
| dldo_boost_osc | boost ring of 16 delay cells with a NAND enable, from VIN | drawn, drc, lvs and pex in signoff; period, start, stop, stopped level and stopped current rows met at the three corners |
| dldo_cout | output capacitor, a cap_cmim array between VREG and VSS | drawn, drc, lvs, pex and output_cap in signoff |
| dldo_core | analog core: the array, the replica, the shifter and the boost ring joined in metal, the cell that the loop bench runs on | drawn, drc, lvs and pex in signoff; the loop bench's rows met at eight of nine points, ss_1p08V_125C, N = 16 in signoff/pending |
| dldo_ctrl | loop controller RTL: divider, bang-bang PFD, loop filter, sigma-delta, boost and lock detector, clock switch | function group signed off in signoff/dldo_ctrl.toml, the rest in signoff/pending |

The other cells of the plan are listed in signoff/pending until they exist.

## Set-up

You need the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, ngspice 45, KLayout, Magic, Netgen, Icarus Verilog, Verilator, Yosys and the sign-off command `signoff` on your PATH, and Python 3.11 with numpy, scipy, jinja2, pytest and the klayout module (`pip install -e ".[test]" klayout`).

Build every view from the spec file:

    make views

Run the tests and the sign-off:

    make test

`make test` runs the unit tests, the controller's Icarus tests, `signoff run signoff/apadrop.toml`, `signoff run signoff/dldo_ctrl.toml` and then the tests that read the sign-off report. `signoff` is the project's sign-off tool. A design is signed off only when the last line that `signoff run` prints is SIGNOFF PASS. A last line of SIGNOFF OPEN means that every failing item stands in signoff/pending, which `make pending` prints.

## Commands

| Command | What it does |
|---|---|
| `apadrop size SPEC` | sweeps sg13_lv_pmos over cornerMOSlv (tt, ss, ff) at -40, 27 and 125 C, chooses the unit width and writes cells/dldo_switch_array.spice, layout/dldo_switch_array.toml and runs/sizing/; writes the replica's netlist and layout parameters with the M of runs/window/trim_table.toml |
| `apadrop size SPEC --window` | also chooses M, draws and extracts the replica, measures its F_REG against VREG at every TRIM code and point of the spec file, and refines each lock point by runs of the replica until F_REG is within 1 % of N x F_REF, and writes the TRIM table and the report under runs/window/ (about 26 minutes with `--workers 7` on 8 cores; `--schematic` runs it on the schematic); it exits with 1 when a lock point misses the window |
| `apadrop tables SPEC` | measures the loop model's plant tables through the ports of the extracted dldo_core (build/extracted/dldo_core.spice, or `--netlist PATH`) at the three corners of signoff/apadrop.limits.toml and writes runs/model/tables/ (820 core-seconds in 148 s with `--workers 8`, runs/model/report.md); `--extract` runs `make layout` and `signoff extract` first |
| `apadrop model SPEC` | steps the loop one reference cycle at a time at every corner, N and load on those tables with the controller model, writes runs/model/report.md and the RTL's parameters in rtl/dldo_ctrl_loop.vh (2.2 s of processor time at commit eb89dc5); it exits with 1 when a point misses |
| `make layout` | draws every cell's GDS under build/gds/ with KLayout, dldo_core last from the other four |
| `make guard-ring` | runs the guard-ring rule script on the array's GDS |
| `make signoff` | runs the sign-off configuration signoff/apadrop.toml |
| `make characterise` | runs the long forms outside CI: the loop at transistor level (benches/loop_transistor.py, which writes runs/loop/transistor.csv) and the loop bench on the schematic |

The spec file (specs/sg13g2_dldo.toml) holds the kit, the VIN range, F_REF, the N values, the load conditions and the array's sizing targets. A missing file, an unknown key, a wrong type or a value out of range stops `apadrop` with a message that names the key, and nothing is written.

## Switch array

| Port | Direction | Meaning |
|---|---|---|
| VIN | supply | input supply, 1.08 to 1.32 V |
| VREG | output | regulated supply |
| VSS | ground | ground of the gate drivers and the substrate ring |
| SW0 to SW9 | input | binary switch code, 1 turns the bit on |
| SWD | input | dither unit, 1 turns it on |

Bits 0 to 3 and the dither unit are single devices of 1, 2, 4, 8 and 1 units. Bits 4 to 9 are built from segments of 16 units, and bit b holds 2^(b-4) segments. runs/sizing/dldo_switch_array.md gives the chosen unit width and the array current on the schematic, and signoff's report gives it after extraction.

A bleeder of four rppd segments in series (1 x 7.51 um each) runs from VREG to VSS, so the loop can hold lock at no load, where the replica alone would load VREG. The spec file's bleeder_kohm sets its value (8.0 kohm at res_typ and 27 C), and `apadrop size` solves the segment length from the kit's rppd model. The unit width is chosen on the switches alone, and the array currents in runs/sizing/dldo_switch_array.md are taken at the VREG port, with the bleeder's current already subtracted. The ss margin on the schematic is 19.1 % with the bleeder (runs/sizing/dldo_switch_array.md, from `apadrop size specs/sg13g2_dldo.toml` at commit eb89dc5), under the 20 % target and inside the 10 to 30 % bounds. The bleeder draws at most about 170 uA (VREG 1.22 V over 7.2 kohm at res_bcs), which adds a line of 170 uA to the quiescent budget of 230 uA.

The bleeder figures come from ngspice runs of tests/cases/decks/bleeder.sp.j2 with every switch off: on the schematic in tests/test_bleeder.py (test_committed_bleeder_in_ngspice), and on the RC-extracted array once, outside CI, on the pex netlist of a sign-off run that held only this cell and the load bench. load_current comes from `signoff run signoff/apadrop.toml` in the clean-clone CI run of commit 5f60591:

| Corner | Bleeder, schematic (kohm) | Bleeder, RC-extracted (kohm) | load_current (mA) |
|---|---|---|---|
| tt_1p20V_27C (res_typ) | 7.998 | 8.045 | 17.260 |
| ss_1p08V_125C (res_wcs) | 8.918 | 8.969 | 11.588 |
| ff_1p32V_m40C (res_bcs) | 7.177 | 7.223 | 25.922 |

The bleeder lies outside the substrate ring, so dldo_core must keep the substrate at that corner of the array tied to VSS.

## 8T bit cell

| Port | Direction | Meaning |
|---|---|---|
| WBL, WBLB | inout | write bit lines |
| WWL | input | write word line |
| RBL | output | read bit line, precharged high and discharged when qb is high |
| RWL | input | read word line |
| VDD | supply | VREG |
| VSS | ground | ground |

The cell is 2.870 x 3.135 um (signoff's figure sram8t_cell.area_um2 = 9.00 in `signoff run signoff/apadrop.toml`) and tiles with every second row mirrored. The hold SNM at VREG = 0.7 V is measured by benches/snm.sp on the extracted cell. signoff runs it as the stretch row hold_snm, and `signoff run signoff/apadrop.toml` printed these figures in the clean-clone CI run of commit f7005ca (build/signoff/apadrop/spec/values.csv):

| Corner | hold_snm (mV) |
|---|---|
| tt_1p20V_27C | 302.67 |
| ss_1p08V_125C | 292.40 |
| ff_1p32V_m40C | 307.07 |

## Replica oscillator

| Port | Direction | Meaning |
|---|---|---|
| EN | input | 1 runs the ring, 0 stops it with FREG high |
| TRIM0 to TRIM3 | input | number of period stages, from the TRIM table of the die's process and N |
| FREG | output | the replica clock; its high phase is the read window |
| VREG | supply | regulated supply |
| VSS | ground | ground |

The read phase runs through the word-line driver, the accessed cell of the 16-cell column, the sense inverter and M margin stages, each of which delays only the rising edge. The precharge phase runs through the bit-line precharge and the period stages that TRIM selects, which delay only the falling edge. While the margin chain is high, every TRIM mux output is held high by its own reset input, so the period stages start together when the margin chain falls. The read margin is the time from the sensed read to the end of the high phase, as a share of the period. runs/window/report.md gives the TRIM table, the refined lock VREG at every point and N, and every miss.

The window study of commit 090dd06 (`apadrop size specs/sg13g2_dldo.toml --window --workers 7`, on the extracted replica with M = 3) chose this TRIM table:

| Process | N = 8 | N = 12 | N = 16 |
|---|---|---|---|
| ff | 12 | 6 | 0 |
| ss | 0 | 0 | 0 |
| tt | 11 | 3 | 0 |

The ring at ss reaches 160 MHz only above VREG = 0.96 V, so ss_1p08V_125C and ss_1p08V_m40C miss at N = 16 (report's Design attempts section).

## Level shifter

| Port | Direction | Meaning |
|---|---|---|
| FREG | input | the replica clock, VREG domain |
| FDIV | output | F_REG divided by 2, VIN domain, toggles on every rising edge of FREG |
| VREG | supply | regulated supply, feeds only the input inverter |
| VIN | supply | input supply |
| VSS | ground | ground |

F_REG and its inverse drive a set path and a reset pull-down. The set path pulls current out of a diode-connected PMOS whose mirror charges the internal node, and is cut off once that node is high. The reset pull-down only overcomes a long, weak keeper. Neither edge fights a strong VIN device, so the shifter passes every edge from VREG = 0.40 V up to VIN, where a plain cross-coupled pair with 2 um pull-downs passed none at 0.40 V. A flop of six NAND gates with d = qb divides by 2. It has no reset, and it divides correctly from each of the four forced starts of its latches. The cell is 48.59 x 4.70 um and uses the replica's gate library. benches/level_up.py, a command bench, printed these figures on the extracted cell in the clean-clone CI run of commit 8e01502, with the replica's TRIM 0 frequencies of runs/level_up.md:

| Figure | tt_1p20V_27C | ss_1p08V_125C | ff_1p32V_m40C |
|---|---|---|---|
| Output cycles in 64 at VREG 0.40 V, 0.70 V, VIN | 32, 32, 32 | 32, 32, 32 | 32, 32, 32 |
| Largest static current (uA) | 0.0008 | 0.0032 | 0.0011 |
| Current at 160 MHz (uA) | 32.894 | 31.353 | 33.579 |
| Longest delay at 160 MHz (ps) | 1042.37 | 1631.67 | 742.88 |

The current at 160 MHz is over the 20 uA that the quiescent budget gives the level shifter, so its row stands in signoff/pending.

## Boost oscillator

| Port | Direction | Meaning |
|---|---|---|
| EN | input | 1 runs the ring, 0 stops it with FBOOST low |
| FBOOST | output | boost clock for the controller's burst counter |
| VIN | supply | input supply |
| VSS | ground | ground |

The ring closes through a NAND of EN and the last delay cell, and FBOOST is the NAND output through one inverter. Each of the 16 delay cells is an inverter (0.5 um pmos, 0.25 um nmos, L = 0.13 um) loaded by a pmos and an nmos gate capacitor of 0.4 x 0.6 um. Short-channel drivers keep the spread from ss_1p08V_125C to ff_1p32V_m40C near 2.45 to 1, against the 3.1 to 1 that the period bounds allow. While EN is low every node holds a fixed level and the ring draws only leakage. The cell is drawn in the replica's gate rows (layout/dldo_boost_osc.py uses the gate library of layout/dldo_replica.py).

The boost_osc bench enables the extracted ring five times, each pulse 0.9 ns longer than the one before so that the stops fall at different ring phases, and benches/boost_osc_post.py prints the figures. `signoff run signoff/apadrop.toml` gave these in the clean-clone CI run of commit 8e01502 (build/signoff/apadrop/spec/values.csv):

| Corner | Period (ns) | Start (periods) | Stop (periods) | Stopped FBOOST (mV) | Stopped current (nA) |
|---|---|---|---|---|---|
| tt_1p20V_27C | 3.420 | 0.055 | 0.059 | 14.7 | 1.8 |
| ss_1p08V_125C | 5.513 | 0.054 | 0.058 | 15.0 | 2.6 |
| ff_1p32V_m40C | 2.251 | 0.056 | 0.059 | 14.3 | 5.1 |

runs/boost_osc.md adds the schematic figures and a run at ss, 1.08 V, -40 C. On the schematic the ring runs at 1.873 ns at ff_1p32V_m40C, under the 2.0 ns bound, which signoff/pending lists.

## Output capacitor

| Port | Direction | Meaning |
|---|---|---|
| VREG | supply | regulated supply, on TopMetal2 (each unit's top plate) |
| VSS | ground | ground, on Metal5 (every unit's bottom plate) |

dldo_cout holds the units of the spec file's [cout] table, each a cap_cmim of unit_um x unit_um, in rows of `columns`. `apadrop size` writes cells/dldo_cout.spice (every unit a separate instance) and layout/dldo_cout.toml from that table, so the loop model can set the count. The bottom plates form one Metal5 sheet with a VSS bus under the array, and a TopMetal2 strap runs up each column to a VREG bus. The cell lies outside the macro_area row, and dldo_top must tie the substrate under it to VSS.

The spec file draws 20 units of 70.7 um (4 rows of 5), 150.2 pF at cap_typ by the kit's 1.5 fF per um2 and 0.04 fF per um of rim. The cell is 368.5 x 313.8 um with 99,970 um2 of MIM, 57 % of the MIM area that the kit recommends for a whole chip (MIM.gR). The cout bench drives VREG with 1 V of AC at 1 MHz and prints cap_pf. The kit scales the capacitance by 0.9 at cap_bcs, so the row asks for 135 pF at every corner, and the loop model must take each corner's own figure. These figures come from `signoff run signoff/apadrop.toml` in the clean-clone CI run of commit 8e01502:

| Corner | Capacitor corner | cap_pf (pF) |
|---|---|---|
| tt_1p20V_27C | cap_typ | 150.55 |
| ss_1p08V_125C | cap_wcs | 165.60 |
| ff_1p32V_m40C | cap_bcs | 135.52 |

## Analog core

dldo_core places dldo_switch_array, dldo_replica, dldo_level_up and dldo_boost_osc once each and joins them in metal, so that a bench finds all four in one extracted netlist and the macro has its analog half. You set the switch code, TRIM and both enables, hold VREG, and read F_REG, FDIV and the boost clock through its ports. layout/dldo_core.py reads the four cells' GDS from build/gds/ and places them as instances without changing them.

| Port | Direction | Domain | Meaning |
|---|---|---|---|
| VIN | supply | VIN | input supply, on a TopMetal1 strap at the right edge |
| VREG | supply | VREG | regulated supply, on a TopMetal1 strap at the right edge |
| VSS | ground | | ground of every cell and of the substrate, Metal2 at the left edge |
| SW0 to SW9 | input | VIN | binary switch code, high turns the bit on |
| SWD | input | VIN | dither unit, high turns it on |
| EN | input | VIN or VREG | high runs the replica, low stops it with FREG high |
| TRIM0 to TRIM3 | input | VIN or VREG | period stages of the replica, from the TRIM table |
| FREG | output | VREG | replica clock, which also drives the level shifter |
| FDIV | output | VIN | F_REG divided by 2, at the bottom edge |
| BOOST_EN | input | VIN | high runs the boost ring, low stops it with FBOOST low |
| FBOOST | output | VIN | boost clock |

The shifter, the replica and the array (turned by 270 degrees) are stacked from the bottom, and the boost ring stands beside the array, turned by 90 degrees. A VSS bus in Metal1 and Metal2 runs between the replica and the array. The switch code, TRIM, EN, FREG and VSS leave at the left edge, FDIV at the bottom edge, and BOOST_EN and FBOOST at the right edge. The bleeder lies outside the array's substrate ring, so dldo_core draws a p-tap strip on VSS beside and under it. EN and TRIM drive gates of the replica only, so a VIN-level driver, as the controller is, does no harm.

VIN and VREG reach their pins on TopMetal1 straps that cover the array's Metal5 plates through 540 TopVia1 cuts each. The straps carry the load current, so each must stay within 0.5 ohm. The generator counts the TopMetal1 squares from the middle of the plate to the pin at the kit's high-end sheet resistance (21 mohm per square), leaving out the cuts and the plate's own Metal5 in parallel, and stops when a net is over the limit. tests/test_core_straps.py measures the straps again on the built GDS and compares a drawn strap with a hand calculation written in the test. The replica, the shifter and the boost ring draw microamps and take their supplies in lower metals from the same straps.

| Figure | Value | Run |
|---|---|---|
| Size | 69.650 x 59.025 um (4,111.1 um2) | layout/dldo_core.py |
| VIN strap | 66.8 mohm (19.36 and 14.31 um of a 10.58 um wide strap, 3.182 squares) | layout/dldo_core.py |
| VREG strap | 66.8 mohm (3.182 squares) | layout/dldo_core.py |
| Devices | 649 in the extracted netlist (359 sg13_lv_pmos, 286 sg13_lv_nmos, 4 rppd) and 1,447 capacitors | `signoff extract signoff/apadrop.toml dldo_core` |

signoff extracts dldo_core with parasitics "c", because the replica's RC netlist runs about 11 times slower for 0.4 % in F_REG. The load row holds the power path on the RC-extracted array.

## Loop model

The loop model reads its plant from tables that `apadrop tables SPEC` measures through the ports of the extracted dldo_core, one set for each corner of signoff/apadrop.limits.toml. apadrop/core.py holds the measurement, so the loop bench can take its tables from the same code. Each table's first line names the command, the commit and the sha1 of the netlist. The command stops if the netlist is missing, older than its GDS, holds no dldo_core with the ports below, or holds a device other than the kit's MOS and rppd, so you must run `signoff extract signoff/apadrop.toml dldo_core` after `make layout` (or pass `--extract`). A failed ngspice run, or a step in which FREG does not toggle often enough, stops it too.

| Table | Contents |
|---|---|
| array_CORNER.csv | current into VREG of each bit (SW0 to SW9, SWD) with every other bit off, and with every bit off (the bleeder and the stopped replica), by one nested DC sweep of VREG from 0.40 V to VIN in 10 mV steps at the corner's VIN, with EN and BOOST_EN low |
| replica_CORNER.csv | F_REG and the replica's and shifter's VREG current (the running current less the stopped core's) at the TRIM table's entry, from one staircase transient for each N of four VREG steps 30 mV apart, from 30 mV under to 60 mV over the window study's lock and no higher than VIN, three periods after one in each step |
| level_CORNER.csv | largest delay from an F_REG rise to the FDIV rise and fall that it causes, in the same steps, FDIV loaded with 10 fF |
| boost.csv | period of the boost ring over two cycles after one with FBOOST loaded with 20 fF and the replica stopped, and its mean VIN current |

EN, TRIM and the switch code are driven at VIN, as the controller drives them. The staircase's time step is a hundredth of the shortest period, which reads F_REG 0.46 % low against a 15 ps step at ss_1p08V_125C, N = 16. One corner and N costs about 2.1 core-minutes (a staircase of 63 to 70 core-seconds, the DC sweeps 11 to 18, the boost run 41 to 47), over the 1.5 that the plan aimed at. runs/model/report.md has a section on what changed against the tables of the separate cells.

`apadrop model SPEC` steps VREG 50 times a reference cycle with the controller model (apadrop/controller.py, matched with the RTL cycle by cycle in tests/test_controller_model.py) at every corner and N, at 5 mA and at no load. The dither unit switches at each FDIV edge, a reference step lands at the fref fall and each FDIV edge comes late by the shifter's delay. The command writes runs/model/report.md, with each point's lock time, VREG range, ripple, settling, longest run of equal decisions after LOCK, crossover, phase margin, output pole and equation (1) at 10 mA, and equation (7) for the 1 to 8 mA step. It also writes rtl/dldo_ctrl_loop.vh, the RTL's parameters, from the spec file's [loop] section. apadrop/loopmath.py holds the reference paper's equations (1) and (5) to (7) and a discrete-time loop gain with the proportional path, with hand calculations in tests/test_loopmath.py. The last section of the report, copied from runs/model/attempts.md, records the three attempts that led to the light-load design.

| Setting | Value |
|---|---|
| Fraction bits | 10 (1 LSB = 1024 units) |
| Integral step in lock | (acc >> 11) OR 1 units |
| Kick in lock | (acc >> 9) OR 32 units, in velocity form (twice the kick with the integral step at each reversal) |
| Burst pulse | (acc >> 6) OR 2 units under 64 LSB, 1 LSB above |
| Mean at a reversal | full precision |
| Drop window | 255 equal decisions |
| LOCK | 8 sign changes within 256 cycles |
| C_OUT | 150.2 pF drawn (dldo_cout) |
| Bleeder | 8 kohm rppd in dldo_switch_array |

The steps scale with the code because VREG moves less per LSB the more devices are on. At no load the lock code is under one LSB at ff, and a whole-LSB burst pulse there moves VREG by hundreds of mV.

## Loop bench

The loop bench (benches/loop.py, apadrop/loopbench.py) is a command bench on the extracted dldo_core, which signoff runs once for each corner and N. Each run measures the tables through the core's ports with apadrop/core.py, builds the controller RTL of its own tree into a d_cosim library with ngspice's vlnggen script, and runs two transients of 88.7 us, at 5 mA and at no load. The RTL drives behavioural elements made from the tables: the array as a current into VREG for each bit (a pwl() of VREG), the replica as a d_osc whose frequency follows the staircase, the shifter as a toggle flop late by its delay at the lock step, and the boost ring as a d_osc gated by BOOST_EN. VREG carries dldo_cout (the schematic's cap_cmim units at the corner's capacitor corner) and 100 pF. The load falls to zero under 50 mV, so it never pulls VREG under ground at start-up.

| Printed figure | Meaning |
|---|---|
| lock_us, lock_noload_us | time from enable to the first LOCK rise that holds for the next 384 reference cycles; 1000 if there is none within 500 cycles, or if the code sat at a rail for 64 cycles first |
| vreg_v, vreg_noload_v | lowest VREG over those 384 cycles |
| headroom_v, headroom_noload_v | VIN less the highest VREG over them |
| ripple_mv, ripple_noload_mv | VREG peak to peak over their last 128 cycles |
| settling_mv, settling_noload_mv | VREG peak to peak over all 384 cycles |
| vreg_mean_v, vreg_mean_noload_v | mean VREG over the last 128 cycles |

A run whose ports show no filter step in the locked window (no new switch code and no change in the dither's share of a cycle) is void, and the bench exits with an error. The library lists its ports in its own order (Verilator puts the single bits first) and each vector MSB first, so the bench reads the order from the library's port lists. tests/test_loopbench.py sends a known code through d_cosim and reads it back unreversed. d_cosim's output delay is set to 1 ps: with its default of 1 ns the switch code stopped following the RTL when inputs came closer together than that, and the loop hung at ff_1p32V_m40C, N = 16 at no load.

The clean-clone CI run of commit 8493f2e gave these figures (runs/loop/report.md has every point, the rows before extraction and the run at transistor level):

| Row | 5 mA, worst of eight points | No load, worst of eight points | ss_1p08V_125C, N = 16 |
|---|---|---|---|
| lock (us, at most 50) | 14.4 | 22.1 | 1000 at 5 mA (code at full scale), 16.4 at no load |
| lowest VREG (V, at least 0.70) | 0.786 | 0.758 | 1.066 at no load |
| headroom (V, at least 0.10) | 0.127 | 0.126 | 0.013 at no load |
| ripple (mV, at most 30) | 11.6 | 15.6 | 0.9 at no load |

ss_1p08V_125C, N = 16 is the window miss of the replica, which signoff/pending lists. One run costs about 1.8 core-minutes, most of it the tables. `make characterise` runs the loop at transistor level (benches/loop_transistor.py, about 15 core-minutes) and the bench on the schematic.

## Loop controller

| Port | Direction | Meaning |
|---|---|---|
| fref | clock | 10 MHz reference |
| freg | clock | FDIV, F_REG divided by 2 in the level shifter; the divider counts n / 2 of its edges and the sigma-delta steps on it |
| fboost | clock | boost ring clock |
| n | input | divider ratio N, even (bit 0 is not used), 4 to 62 |
| enable | input | 0 holds the loop at start (code 0, every switch off) |
| sw[9:0] | output | binary switch code |
| swd | output | dither unit, from the sigma-delta on the 10 fraction bits |
| lock | output | loop locked |
| boost_en | output | runs the boost ring |

`make icarus` runs the Icarus tests of tb/dldo_ctrl_tb.sv, and `make ctrl-bench` runs the same list under Verilator. The list in mk/ctrl.mk is the bench plusargs of designs/dldo_ctrl.json, 12 runs, the most that signoff allows: plant, retarget, swing, handover, restart (followed by the rails test), window (followed by the floor test), clocks, arith, switch, lowlock, and slowring at a boost period of 6.25 ns and of 7 ns (`+test=slowring +boost_ns=6.25`). The arith, switch and lowlock runs check exact codes and dither pulses, worked out in the testbench comments from scripted decisions. A burst monitor in the testbench watches every run and fails a burst that turns, steps more than one LSB after its first step, holds more than 16 steps, or runs on more than two ring periods past the next fref edge. The plant and retarget runs require the code to stay within 2 LSB plus twice the kick of the target on every locked cycle, and the handover, restart and window runs compare the boost climb with a model in the testbench. The rtl/dldo_ctrl_loop.vh file that `apadrop model` writes sets the parameters, so every compile of the RTL needs `-I rtl`. `make signoff-ctrl` runs the block sign-off, whose design, bench, coverage, mutants and faults checks pass and whose later checks wait for the synthesis and layout flow.

At the slowest boost periods (6.25 ns is the bound at ss_1p08V_125C), a burst of 16 and the ring domain's synchroniser do not fit in one reference cycle. A burst is therefore cut on the falling ring edge at which the ring domain sees the next fref edge, and the next burst starts one ring period later with the direction that the same edge takes from the decision. The pulses between the fref edge and the cut keep the old direction. A full burst then holds 15 steps at 6.25 ns and 13 or 14 at 7 ns (slowring runs), so the start-up climb at ss_1p08V_125C takes about 54 reference cycles for 800 codes, not 50.

The loop model's controller (apadrop/controller.py) steps dldo_ctrl one reference cycle at a time. Each step takes the decision, or derives it from the cycle's FDIV edge count through the model's own divider and PFD, and returns the code, the accumulator, the filter steps of the cycle, the swd pulses, LOCK and boost_en. tests/test_controller_model.py runs tb/dldo_ctrl_trace_tb.sv in Icarus on eight decision sequences (start-up, rails, slow rings at 6.25, 7 and 8.33 ns, settings that differ from the chosen ones in every field, runs of equal decisions, and the arith script) and requires the model and the RTL to agree in every cycle. `make ctrl-model` runs it alone.

## Folders

| Folder | Contents |
|---|---|
| apadrop/ | the sizing tool and its ngspice templates |
| specs/ | spec files |
| cells/ | SPICE schematics |
| layout/ | KLayout generators, their parameters and the guard-ring rule script |
| benches/ | sign-off benches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table |
| tests/ | pytest, with tests/cases (own inputs) and tests/faults (planted faults) |
| runs/ | sizing and characterisation reports |
| rtl/, tb/, designs/, mk/ | controller RTL, its testbench, design.json and make targets |
| flow/, models/, lef/ | controller flow, Verilog-A model and abstract views, not built yet |
