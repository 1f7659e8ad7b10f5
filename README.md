# apadrop

apadrop sizes, draws and signs off a frequency-referenced digital LDO (FR-DLDO) on IHP SG13G2 for low-voltage 8T SRAM domains. The regulator takes VIN and a 10 MHz reference clock F_REF and returns VREG together with a clock F_REG = N x F_REF. A replica oscillator built from the project's own 8T read column sets VREG where the SRAM still reads at F_REG, so no voltage reference is needed.

The loop holds a 10-bit binary PMOS switch array from VIN, a bang-bang phase-frequency detector, an up/down loop filter with fraction bits and a sigma-delta dither unit, a divider that counts N/2 edges of F_REG/2, the replica oscillator, a level shifter with a divide-by-2 prescaler, and a boost ring that steps the filter at up to 16 x F_REF until lock.

| Cell | What it is |
|---|---|
| dldo_switch_array | 10-bit binary PMOS switch array with a dither unit, its gate drivers and a bleeder |
| sram8t_cell | the project's 8T bit cell, a 6T latch with a decoupled 2T read port |
| dldo_replica | replica oscillator built from a 16-cell read column of sram8t_cell |
| dldo_level_up | F_REG level shifter from VREG to VIN with the divide-by-2 prescaler |
| dldo_boost_osc | boost ring of 16 delay cells with a NAND enable, from VIN |
| dldo_cout | output capacitor, a cap_cmim array between VREG and VSS |
| dldo_core | analog core: the array, the replica, the shifter and the boost ring joined in metal |
| dldo_ctrl | loop controller RTL: divider, PFD, loop filter, sigma-delta, boost, lock detector and clock switch |

The test array, the regulator macro dldo_top and its LEF, the Verilog-A model and the datasheet are not built yet. signoff/pending lists them with every other open item.

## Set-up

You need the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, ngspice 45, KLayout, Magic, Netgen, Icarus Verilog, Verilator and Yosys on your PATH, and Python 3.11. Install the tool and its test dependencies (numpy, scipy, jinja2 and pytest) with the klayout module:

    python3 -m venv build/venv
    build/venv/bin/pip install -e ".[test]" klayout

You also need `signoff`, the project's sign-off tool, on your PATH. It judges what the project builds: DRC, LVS, extraction, the specification's rows over corners, the controller's block checks and the planted faults. A design is signed off only when the last line that `signoff run` prints is SIGNOFF PASS. A last line of SIGNOFF OPEN means that every failing item stands in signoff/pending, which `make pending` prints.

## Commands

| Command | What it does |
|---|---|
| `make views` | runs `apadrop size` and draws every cell's GDS |
| `make test` | the whole check as CI runs it: views, unit tests, the controller's Icarus runs, both sign-off runs and the tests that read their reports |
| `make unit` | the unit tests alone |
| `make layout` | draws every cell's GDS under build/gds/ with KLayout, dldo_core last from the other four; each generator prints its cell's size |
| `make signoff` | `signoff run signoff/apadrop.toml`, the analog cells |
| `make signoff-ctrl` | `signoff run signoff/dldo_ctrl.toml`, the controller block |
| `make pending` | prints signoff/pending |
| `make guard-ring` | runs the guard-ring rule script on the array's GDS |
| `make icarus`, `make ctrl-bench` | runs the controller bench under Icarus Verilog or Verilator |
| `make ctrl-model` | compares the loop model's controller with the RTL cycle by cycle |
| `make ctrl-trial-synth` | maps the controller RTL onto the typical sg13g2_stdcell library with Yosys and prints the cell count |
| `make characterise` | runs the long forms outside CI: the loop at transistor level and the loop bench on the schematic |
| `apadrop size SPEC` | sweeps sg13_lv_pmos over cornerMOSlv (tt, ss, ff) at -40, 27 and 125 C, chooses the unit width and writes the array's netlist and layout parameters, the bleeder's length and the replica's netlist |
| `apadrop size SPEC --window` | also chooses the margin stages M, draws and extracts the replica, measures F_REG against VREG at every TRIM code and point of the spec file, refines each lock point to within 1 % of N x F_REF on the extracted replica and on its schematic, and writes the one TRIM table that serves both views and its report under runs/window/ (`--schematic` runs it on the schematic alone, `--grid PATH` takes the grid runs from the samples.csv of an earlier study of the same replica and runs only the refinement); it exits with 1 when a lock point misses the window |
| `apadrop tables SPEC` | measures the loop model's plant tables through the ports of the extracted dldo_core (`--netlist PATH`, or `--extract` to run `make layout` and `signoff extract` first) and writes runs/model/tables/; `--schematic` measures the schematic of dldo_core and its cells and writes runs/model/tables_schematic/ |
| `apadrop model SPEC` | steps the loop one reference cycle at a time at every corner, N and load on those tables, and writes runs/model/report.md and the RTL's parameters in rtl/dldo_ctrl_loop.vh; it exits with 1 when a point misses |
| `python3 benches/light_load.py` | runs the held runs from no load to 5 mA (below) on the committed tables of both views and writes runs/loop/light_load.md |

The spec file (specs/sg13g2_dldo.toml) holds the kit, the VIN range, F_REF, the N values, the load, the array's sizing targets, the replica's points and the loop filter's settings. A missing file, an unknown key, a wrong type or a value out of range stops `apadrop` with a message that names the key, and nothing is written. The corners and the specification's limits are in signoff/apadrop.limits.toml and signoff/dldo_ctrl.limits.toml, which are locked copies and must not be edited.

Generated files (the array's netlist and layout parameters, the tables, the model report and rtl/dldo_ctrl_loop.vh) name their command in their first line and are committed with it. When you change a generator, run its command again from a clean tree, so that the first line names a commit.

## Switch array

| Port | Direction | Meaning |
|---|---|---|
| VIN | supply | input supply, 1.08 to 1.32 V |
| VREG | output | regulated supply |
| VSS | ground | ground of the gate drivers and the substrate ring |
| SW0 to SW9 | input | binary switch code, 1 turns the bit on |
| SWD | input | dither unit, 1 turns it on |

Bits 0 to 3 and the dither unit are single sg13_lv_pmos devices of 1, 2, 4, 8 and 1 units. Bits 4 to 9 are built from segments of 16 units in two fingers, and bit b holds 2^(b-4) segments, interleaved with dummies inside a guard ring. Each bit has its own gate driver from VIN. The unit width is chosen so that the array carries 10 mA at ss_1p08V_125C with VIN - VREG = 150 mV and a margin of 10 to 30 %.

A bleeder of four rppd segments in series runs from VREG to VSS, so the loop can hold lock at no load. The spec file's bleeder_kohm sets its value at res_typ and 27 C, and `apadrop size` solves the segment length from the kit's rppd model. The unit width is chosen on the switches alone. The bleeder lies outside the substrate ring, so the cell that places the array must tie the substrate beside it to VSS.

## 8T bit cell

| Port | Direction | Meaning |
|---|---|---|
| WBL, WBLB | inout | write bit lines |
| WWL | input | write word line |
| RBL | output | read bit line, precharged high and discharged when qb is high |
| RWL | input | read word line |
| VDD | supply | VREG |
| VSS | ground | ground |

The cell tiles with every second row mirrored. Its hold SNM at VREG = 0.7 V is the stretch row hold_snm, measured by benches/snm.sp on the extracted cell.

## Replica oscillator

| Port | Direction | Meaning |
|---|---|---|
| EN | input | 1 runs the ring, 0 stops it with FREG high |
| TRIM0 to TRIM3 | input | number of period stages, from the TRIM table of the die's process and N |
| FREG | output | the replica clock; its high phase is the read window |
| VREG | supply | regulated supply |
| VSS | ground | ground |

The read phase runs through the word-line driver, the accessed cell of the 16-cell column, the sense inverter and M margin stages, each of which delays only the rising edge. The precharge phase runs through the bit-line precharge and the period stages that TRIM selects, which delay only the falling edge. While the margin chain is high, every TRIM mux output is held high by its own reset input, so the period stages start together when the margin chain falls. The read margin is the time from the sensed read to the end of the high phase, as a share of the period.

Each period stage is an inverter with a long pmos (the spec file's period_length_um) and a NAND with the reset. The inverter's output carries a pmos gate tied to VREG (period_load_width_um by period_load_length_um), which sets most of the stage's delay. The layout draws each NAND in one gate with the next stage's inverter and load, so the fast NAND output has no routed wire, and it joins the loaded nodes by Metal2 jumpers between neighbouring pins instead of routing tracks. A stage whose delay rested on its own small gates and on routed wire ran about 1.6 times slower after extraction than on the schematic.

TRIM is chosen once per die from a table of process and N that the window study writes (runs/window/trim_table.toml). The study runs every point on the extracted replica and on its schematic and chooses one table for both views. The benches apply the entry of their corner and N.

## Level shifter

| Port | Direction | Meaning |
|---|---|---|
| FREG | input | the replica clock, VREG domain |
| FDIV | output | F_REG divided by 2, VIN domain, toggles on every rising edge of FREG |
| VREG | supply | regulated supply, feeds only the input inverter |
| VIN | supply | input supply |
| VSS | ground | ground |

F_REG and its inverse drive a set path and a reset pull-down. The set path pulls current out of a diode-connected PMOS whose mirror charges the internal node, and is cut off once that node is high. The reset pull-down only overcomes a long, weak keeper. Neither edge fights a strong VIN device, so the shifter passes every edge from VREG = 0.40 V up to VIN. A flop of six NAND gates with d = qb divides by 2. It has no reset, and it divides correctly from each of the four forced starts of its latches.

## Boost oscillator

| Port | Direction | Meaning |
|---|---|---|
| EN | input | 1 runs the ring, 0 stops it with FBOOST low |
| FBOOST | output | boost clock for the controller's burst counter |
| VIN | supply | input supply |
| VSS | ground | ground |

The ring closes through a NAND of EN and the last delay cell, and FBOOST is the NAND output through one inverter. Each of the 16 delay cells is an inverter (0.5 um pmos, 0.25 um nmos, L = 0.13 um) loaded by a pmos and an nmos gate capacitor of 0.4 x 0.6 um. Short-channel drivers keep the spread from ss_1p08V_125C to ff_1p32V_m40C inside the 3.1 to 1 that the period bounds (at most 6.25 ns, at least 2.0 ns) allow. While EN is low every node holds a fixed level and the ring draws only leakage.

The replica, the level shifter and the boost ring draw their gates with the gate library in layout/gates.py.

## Output capacitor

| Port | Direction | Meaning |
|---|---|---|
| VREG | supply | regulated supply, on TopMetal2 (each unit's top plate) |
| VSS | ground | ground, on Metal5 (every unit's bottom plate) |

dldo_cout holds the units of the spec file's [cout] table, each a cap_cmim of unit_um x unit_um, in rows of `columns`. `apadrop size` writes cells/dldo_cout.spice (every unit a separate instance) and layout/dldo_cout.toml from that table. The bottom plates form one Metal5 sheet with a VSS bus under the array, and a TopMetal2 strap runs up each column to a VREG bus. The cell lies outside the macro_area row, so you place it beside the macro and join its VREG to the macro's VREG on the top metals. The substrate under it must be tied to VSS.

## Analog core

dldo_core places dldo_switch_array, dldo_replica, dldo_level_up and dldo_boost_osc once each and joins them in metal, so that a bench finds all four in one extracted netlist. You set the switch code, TRIM and both enables, hold VREG, and read F_REG, FDIV and the boost clock through its ports. layout/dldo_core.py reads the four cells' GDS from build/gds/ and places them as instances without changing them.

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

The shifter, the replica and the array (turned by 270 degrees) are stacked from the bottom, and the boost ring stands beside the array, turned by 90 degrees. A VSS bus in Metal1 and Metal2 runs between the replica and the array, and a p-tap strip on VSS lies beside and under the bleeder. EN and TRIM drive gates of the replica only, so a VIN-level driver, as the controller is, does no harm.

VIN and VREG reach their pins on TopMetal1 straps that cover the array's Metal5 plates through 540 TopVia1 cuts each. The straps carry the load current, so each must stay within 0.5 ohm. The generator counts the TopMetal1 squares from the middle of the plate to the pin at the kit's high-end sheet resistance, leaving out the cuts and the plate's own Metal5 in parallel, and stops when a net is over the limit. tests/test_core_straps.py measures the straps again on the built GDS.

signoff extracts dldo_core and the replica with parasitics "c", because the replica's RC netlist runs about 11 times slower for 0.4 % in F_REG. The load row holds the power path on the RC-extracted array.

## Loop model

`apadrop tables SPEC` measures the plant through the ports of the extracted dldo_core at the three corners of signoff/apadrop.limits.toml. apadrop/core.py holds the measurement, so the loop bench takes its tables from the same code. The command stops if the netlist is missing, older than its GDS, holds no dldo_core with the ports above, or holds a device other than the kit's MOS and rppd, so you must run `signoff extract signoff/apadrop.toml dldo_core` after `make layout` (or pass `--extract`). A failed ngspice run, or a step in which FREG does not toggle often enough, stops it too.

| Table | Contents |
|---|---|
| array_CORNER.csv | current into VREG of each bit (SW0 to SW9, SWD) with every other bit off, and with every bit off (the bleeder and the stopped replica), from one nested DC sweep of VREG from 0.40 V to VIN in 10 mV steps at the corner's VIN, with EN and BOOST_EN low |
| replica_CORNER.csv | F_REG and the replica's and shifter's VREG current (the running current less the stopped core's) at the TRIM table's entry, from one staircase transient for each N of four VREG steps 30 mV apart, from 30 mV under to 60 mV over the window study's lock and no higher than VIN; where N x F_REF lies outside the steps' F_REG, the staircase runs again around the lock that its outer steps point to, at most twice, and the command stops if the lock is still outside |
| level_CORNER.csv | largest delay from an F_REG rise to the FDIV rise and fall that it causes, in the same steps, FDIV loaded with 10 fF |
| boost.csv | period of the boost ring over two cycles after one, with FBOOST loaded with 20 fF and the replica stopped, and its mean VIN current |

EN, TRIM and the switch code are driven at VIN, as the controller drives them.

`apadrop model SPEC` steps VREG 50 times a reference cycle with the controller model (apadrop/controller.py) at every corner and N, at 5 mA and at no load. The dither unit switches at each FDIV edge, a reference step lands at the fref fall, and each FDIV edge comes late by the shifter's delay. The report gives each point's lock time, VREG range, ripple, settling, longest run of equal decisions after LOCK, crossover, phase margin, output pole, equation (1) at 10 mA and equation (7) for the 1 to 8 mA step. apadrop/loopmath.py holds the reference paper's equations (1) and (5) to (7) and a discrete-time loop gain with the proportional path.

The loop filter's settings come from the spec file's [loop] section:

| Setting | Value |
|---|---|
| Fraction bits | 10 (1 LSB = 1024 units) |
| Integral step in lock | (acc >> 11) OR 1 units |
| Kick in lock | (acc >> 9) OR 32 units, in velocity form (twice the kick with the integral step at each reversal) |
| Burst pulse | (acc >> 7) OR 2 units under 128 LSB, 1 LSB from there on |
| Mean at a reversal | full precision |
| Drop window | 255 equal decisions |
| LOCK | 8 sign changes within 256 cycles |
| C_OUT | dldo_cout as drawn |

The steps scale with the code, because VREG moves less per LSB the more devices are on. The last burst pulses before LOCK are 1/128 of the code, so LOCK rises near the code where the loop settles. In lock the integral step moves the code by 1/2048 of itself a cycle, 12.5 % over the 255 decisions of the drop window, and a larger offset at LOCK would end in a run of equal decisions that drops LOCK and restarts the boost.

## Loop bench

The loop bench (benches/loop.py, apadrop/loopbench.py) is a command bench on the extracted dldo_core, which signoff runs once for each corner and N. Each run measures the tables through the core's ports, builds the controller RTL of its own tree into a d_cosim library with ngspice's vlnggen script, and runs two transients, at 5 mA and at no load. The RTL drives behavioural elements made from the tables: the array as a current into VREG for each bit, the replica as a d_osc whose frequency follows the staircase, the shifter as a toggle flop late by its delay, and the boost ring as a d_osc gated by BOOST_EN. The staircase brackets the lock of the netlist under test, so the locked window runs on measured steps on the schematic too (`signoff sim signoff/apadrop.toml loop --schematic`). VREG carries dldo_cout at the corner's capacitor corner and 100 pF. These elements live only in the bench's deck, never in a cell.

| Printed figure | Meaning |
|---|---|
| lock_us, lock_noload_us | time from enable to the first LOCK rise that holds for the next 384 reference cycles; 1000 if there is none within 500 cycles, or if the code sat at a rail for 64 cycles first |
| vreg_v, vreg_noload_v | lowest VREG over those 384 cycles |
| headroom_v, headroom_noload_v | VIN less the highest VREG over them |
| ripple_mv, ripple_noload_mv | VREG peak to peak over their last 128 cycles |
| settling_mv, settling_noload_mv | VREG peak to peak over all 384 cycles |
| vreg_mean_v, vreg_mean_noload_v | mean VREG over the last 128 cycles |

Each run also writes the tables it measured under plant/ in its folder, in the form of runs/model/tables/.

The lower rail is code 0 with the dither unit low over the whole reference cycle, and the upper rail is code 1023. A run whose ports show no filter step in the locked window (no new switch code and no change in the dither's share of a cycle) is void, and the bench exits with an error. The bench reads the order of the library's ports from its port lists, because d_cosim lists each vector MSB first.

### Held runs from no load to 5 mA

tests/test_light_load.py runs the same deck and the loop model for 1000 reference cycles from enable at 0, 0.05, 0.1, 0.2, 0.5, 1, 2 and 5 mA, at every corner and N. Before extraction it takes the committed tables of the schematic (runs/model/tables_schematic/), and fails when they were measured on another schematic than the one in cells/. After sign-off it takes the tables that each loop bench run wrote under plant/, and it measures the tables of the tt die at 27 C and VIN = 1.08 V on the extracted dldo_core, where the window's upper edge is 0.98 V, and runs the same cases there. A case holds when LOCK rises within 50 us and stays high to the end, and VREG stays within 0.70 V to VIN - 0.10 V from that rise on, in the bench and in the model. `python3 benches/light_load.py` writes the same figures on the committed tables of both views to runs/loop/light_load.md.

## Loop controller

| Port | Direction | Meaning |
|---|---|---|
| fref | clock | 10 MHz reference |
| freg | clock | FDIV, F_REG divided by 2 in the level shifter; the divider counts n / 2 of its edges and the sigma-delta steps on it |
| fboost | clock | boost ring clock |
| n | input | divider ratio N, even (bit 0 is not used), 4 to 62 |
| enable | input | 0 holds the loop at start (code 0, every switch off); raise it only once VIN is inside 1.08 to 1.32 V, and lock_time is counted from that edge |
| sw[9:0] | output | binary switch code |
| swd | output | dither unit, from the sigma-delta on the 10 fraction bits |
| lock | output | loop locked |
| boost_en | output | runs the boost ring |

The rtl/dldo_ctrl_loop.vh file that `apadrop model` writes sets the loop filter's parameters, so every compile of the RTL needs `-I rtl`.

The bench list in mk/ctrl.mk is the bench plusargs of designs/dldo_ctrl.json, 12 runs: plant, retarget, swing, handover, restart (followed by the rails test), window (followed by the floor test), clocks, arith, switch, lowlock, and slowring at a boost period of 6.25 ns and of 7 ns (`+test=slowring +boost_ns=6.25`). The arith, switch and lowlock runs check exact codes and dither pulses, worked out in the testbench comments from scripted decisions. A burst monitor watches every run and fails a burst that turns, steps more than one LSB after its first step, holds more than 16 steps, or runs on more than two ring periods past the next fref edge. The plant and retarget runs require the code to stay within 2 LSB plus twice the kick of the target on every locked cycle, and the handover, restart and window runs compare the boost climb with a model in the testbench.

At the slowest boost periods (6.25 ns is the bound at ss_1p08V_125C), a burst of 16 and the ring domain's synchroniser do not fit in one reference cycle. A burst is therefore cut on the falling ring edge at which the ring domain sees the next fref edge, and the next burst starts one ring period later with the direction that the same edge takes from the decision. The pulses between the fref edge and the cut keep the old direction.

The loop model's controller (apadrop/controller.py) steps dldo_ctrl one reference cycle at a time. Each step takes the decision, or derives it from the cycle's FDIV edge count through the model's own divider and PFD, and returns the code, the accumulator, the filter steps of the cycle, the swd pulses, LOCK and boost_en. tests/test_controller_model.py runs tb/dldo_ctrl_trace_tb.sv in Icarus on eight decision sequences and requires the model and the RTL to agree in every cycle.

## Where the figures are

| Figures | Report |
|---|---|
| Sign-off of your own run | build/signoff/NAME/report.json and build/signoff/NAME/spec/values.csv |
| Open and unmet items | signoff/pending |
| Array sizing on the schematic | runs/sizing/dldo_switch_array.md |
| Cell sizes, load_current, hold_snm, output_cap, bleeder | runs/cells.md |
| Replica window, TRIM table and margins on both views | runs/window/report.md |
| Replica runs outside the study and design attempts | runs/window/attempts.md |
| Level shifter | runs/level_up.md |
| Boost ring | runs/boost_osc.md |
| Loop model, tables through dldo_core | runs/model/report.md |
| Loop bench and the loop at transistor level | runs/loop/report.md |
| Held runs from no load to 5 mA on both views | runs/loop/light_load.md |
| Design review findings and what covers them | doc/design_review.rst |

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
