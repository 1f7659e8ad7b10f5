Design review table
===================

The regulator's plan was checked against its requirements before the first cell was drawn. This table keeps each finding in the project's terms, with the case that fails, its severity, the fix taken, and the test, run or pending entry that covers it. DR1 to DR9 come from the first reading of the plan. DR10 to DR14 are cases found later by reading the plan and the specification, before the parts they concern were built, so none of them was simulated when it was found. DR15 to DR17 were found by the first window study and at the review of the replica. DR18 to DR20 came from a reading of the plan's analog core and table-driven loop bench, with a rough discrete loop model and short ngspice runs. DR21 to DR26 came from a reading of the plan's third drawing of the replica, the quiescent budget and the controller's timing, with a trial synthesis and one ngspice operating point.

A pending entry is a row of signoff/pending, which CI prints.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - An array of 1023 unit fingers extracts to over 1,000 PSP devices, so a loop transient at ss_1p08V_125C, N = 16 takes about an hour, and an iq run with the extracted controller 15 to 40 minutes.
     - blocking
     - The array is drawn as 16-unit segments of two fingers with single-finger dummies, so it extracts to 171 devices (126 segment fingers, 5 single bits, 22 driver devices and 18 dummies, counted in the pex netlist of `signoff run signoff/apadrop.toml`). The loop and step benches are to run on tables taken from the extracted cells with the controller RTL, and iq on short runs of each part.
     - The device count above. The loop, step and iq benches are pending entries.
   * - DR2
     - With the faults run one per core after the other checks, the updn_swap and replica_short repeats push CI to about 263 core-minutes against 200.
     - blocking
     - Faults run as a tail with about three jobs per core. replica_short fails read_margin_mc on the trimmed column. A loop run that sits at a rail stops after 64 reference cycles, and every bench run stays under 8 core-minutes.
     - CI prints each check's time from report.json beside its budget line. updn_swap and replica_short are pending entries.
   * - DR3
     - At ff_1p32V_m40C, N = 8 one LSB moves VREG by 19 to 28 mV, so a loop that steps whole LSBs limit-cycles over 150 to 300 mV.
     - blocking
     - A 15-bit accumulator with 5 fraction bits, a first-order sigma-delta on the dither unit, and I and P in 32nds of an LSB. C_OUT, I and P are chosen with the loop model for at most 20 mV.
     - tests/test_loop.py (test_whole_lsb_steps_limit_cycle_and_the_fraction_bits_do_not at ff_1p32V_m40C, N = 8, 5 mA, and test_millivolts_per_lsb_match_one_unit_over_the_output_conductance, within 10 %). The loop model (runs/model/report.md) chose 10 fraction bits and steps that scale with the code. The ripple row is pending until the loop bench.
   * - DR4
     - In boost, 16 LSB per cycle against a kick of P LSB forms an undamped relay loop, and LOCK can rise far from the lock code.
     - blocking
     - The burst halves at each reversal, sign changes count for LOCK only at one pulse, a run of equal decisions restarts the burst, and LOCK rises only within 2P + 2 LSB of the lock code.
     - The swing run of tb/dldo_ctrl_tb.sv keeps LOCK low under the boost-swing decision pattern, and the plant run fails unless the code is within 2P + 2 LSB of the target when LOCK rises. The lock_time row is pending. DR13 questions the halving.
   * - DR5
     - An open strap on one segment floats only 2 to 6 % of the width, inside the load margin, so the planted fault could not fail load_current. A floating gate settles near VIN (the kit sets swigate), so the floated devices are off, not on.
     - blocking
     - The fault opens the MSB's gate line between its driver and its first segment strap, floating 512 of 1024 units. It is listed twice, for lvs and for spec:load_current.
     - The two gate_strap_open faults in signoff/apadrop.toml. tests/test_gate_strap_open.py checks that the floated share exceeds the recorded load margin, and that the floating MSB gate settles within 0.2 V of VIN with the MSB carrying under 1 % of its on-current at tt, ss and ff.
   * - DR6
     - When LOCK rises, the boost ring can stop before the clock switch has let go of fboost, so the loop filter's clock stops while the bench still reads a lock.
     - major
     - The switch's select moves first and the ring stops only after the switch reports fref. On LOCK falling the ring starts before the select moves. A loop run with no filter step in the locked window is void.
     - The handover run of tb/dldo_ctrl_tb.sv checks the hand-over order and 16 code steps per reference cycle in boost. The test that counts filter clocks at each of the 16 burst phases is a pending entry (plan:test:dldo_ctrl_handover). The loop bench (apadrop/loopbench.py) voids a run whose ports show no filter step in the locked window, a change of the switch code or of the dither's share of a cycle; tests/test_loopbench.py holds a void case.
   * - DR7
     - Temperature inversion makes ss at -40 C the slowest replica at high VREG and ff at 125 C the fastest at low VREG, so no fixed chain holds VREG inside 0.70 V to VIN - 0.1 V for N = 8 to 16.
     - blocking
     - The replica's period stages are selected by TRIM from a table of process and N, chosen per die at test. The plan's crossing list names the two hard points, ss, -40 C, VIN 1.08 V at N = 16 and ff, 125 C, VIN 1.08 V at N = 8.
     - The window study (`apadrop size --window`, report in runs/window/report.md) measures the replica at both hard points with its TRIM table, and tests/test_window.py fails the study when one TRIM setting whose f(VREG) curve can't place N = 8 and N = 16 inside the window is given with another curve in either order. Every point that the study could not close stands in signoff/pending, ss_1p08V_m40C at N = 16 among them. No loop run at a crossing exists yet, which the pending entry plan:crossings states with its reason.
   * - DR8
     - In a symmetric ring the read margin is about 43 % at every lock point, with or without two trim stages, so replica_short could never fail.
     - blocking
     - The ring's read and precharge phases take different paths. M margin stages delay only the edge that ends the read phase, each at least 3 % of the period.
     - dldo_replica is drawn with separate read and precharge paths. tests/test_replica.py simulates the schematic chain at ss_1p08V_125C, N = 16, TRIM 0 with all three margin stages and with two removed, and expects the margin under 10 % without the two while the full chain keeps 12 % or more. It misses, so the case is the listed miss plan:test:replica_short_margin: the full chain keeps 26.7 % at 0.873 V, and without two stages the ring locks again 88 mV lower, at 0.785 V, where the stage left and the ring gate take a larger share of the period and 15.3 % remains (`pytest tests/test_replica.py -k two_margin` at commit 4f387cc). read_margin_mc and replica_short stay pending until the test array exists.
   * - DR9
     - Halving the MSB by finger width would take a 0.25 um finger under the model's 0.15 um minimum, and the VIN and VREG wiring may take only 1.4 to 3.5 ohm at 10 mA.
     - minor
     - The MSB is built from 16-unit segments, so the fault halves the segment width. The load margin is taken on the RC-extracted array.
     - The load bench on the RC-extracted array (parasitics = "rc") and the msb_half fault.
   * - DR10
     - A loop run that never locks prints its simulated time as lock_us. With updn_swap the accumulator sits at 0 and the run stops at the rail after 64 cycles (6.4 us), and a hunting loop stops after 500 cycles (50 us). Both pass a limit of at most 50 us, so lock_time can't fail for a loop that never locks.
     - blocking
     - A run that ends without LOCK held over the whole locked window prints lock_us = 1000, far above the limit, whatever its simulated time.
     - tests/test_loop.py (test_swapped_decisions_never_lock prints lock_us = 1000), tests/test_loopbench.py (a rail held 64 cycles, no LOCK within 500 cycles, a lock lost inside the window). The updn_swap_lock_time fault reads lock_us = 1000 at all nine points, but signoff counts no catch while lock_time misses at ss_1p08V_125C, N = 16, so it is a pending entry (apadrop:faults:updn_swap_lock_time).
   * - DR11
     - At no load only the replica and about one unit load VREG, so the output pole moves to about 1 us and one LSB is worth hundreds of mV at ff_1p32V_m40C, N = 8. The loop bench runs only at 5 mA, and iq assumes a lock, so no row sees this.
     - blocking
     - The loop model and the loop bench also run at no load for every corner and N, with the same lock, floor, headroom and ripple limits. I, P and, if needed, a small bleed current are chosen from them.
     - runs/model/report.md and tests/test_loop.py (test_every_point_meets_the_limits_but_the_window_misses) at every corner and N at no load, and the loop bench's no-load rows (lock_noload, vreg_noload, headroom_noload, ripple_noload) in signoff/apadrop.toml (runs/loop/report.md).
   * - DR12
     - LOCK may rise with the code 2 LSB plus twice the kick away from lock. At 1/32 LSB per decision the loop needs at least 64 cycles to settle, yet the run stops after 32 locked cycles, and a detector window between 32 and 64 cycles can drop LOCK after the run has ended.
     - major
     - Each run continues for at least 256 reference cycles after LOCK and longer than the detector's window. LOCK must stay high throughout, and ripple, floor and headroom are taken over all of it.
     - tests/test_loop.py (test_a_lock_lost_inside_the_window_is_not_a_lock) and tests/test_loopbench.py (test_lock_lost_inside_the_window_is_no_lock at 383 and 385 cycles). The loop bench takes 384 cycles after LOCK (runs/loop/report.md).
   * - DR13
     - The decision reverses where the phase crosses zero, where the frequency error is largest, so a constant opposite step returns with an equal and opposite code error. Halving the burst at each reversal then swings the code by the same amount each time (40 LSB at ss_1p08V_125C, N = 16), and the kick removes under 1 LSB per reversal.
     - blocking
     - At each reversal after the first, the accumulator is loaded with the mean of the codes at the last two reversals before the burst halves. The controller issue decides the final form with the Icarus plant model.
     - rtl/dldo_ctrl.v loads the mean of the last two reversal codes at each reversal after the first, at full precision. The Icarus and Verilator runs plant and retarget (tb/dldo_ctrl_tb.sv) lock within 2 LSB plus twice the kick of the target with it, and tests/test_loop.py (test_boost_converges_from_forty_lsb_above_lock) locks from 40 LSB above the lock code at ss_1p08V_125C, N = 16 with no load. The loop bench is pending.
   * - DR14
     - read_margin_mc draws 40 samples at N = 8 and 16 at each of three corners, 240 in all, while the budget holds 80. At 0.25 core-minutes each that is 60 core-minutes, and CI rises to about 237 core-minutes against 200.
     - major
     - The row is budgeted at 240 samples, with a smaller column deck and a shared lock-point search to cut the cost per sample. replica_short runs at one corner and one N.
     - Pending entry for read_margin_mc, which carries this budget.
   * - DR15
     - The period chain's reset rippled through the four TRIM muxes in series and arrived after the margin chain had fallen, so the period stages were skipped and TRIM 0 to 3 gave one F_REG (270.34, 270.31, 270.37 and 270.36 MHz at tt_1p20V_27C, VREG 1.00 V on the extracted replica of commit 3f95442). 13 of 27 window points missed.
     - blocking
     - Every mux output is a NAND3 whose third input is the reset, so the reset sets all of them at once. The two base period stages were dropped, because the fixed part of the ring was too slow for N = 16 at ss.
     - tests/test_replica.py (test_low_trim_bits_step_the_extracted_replica: TRIM 0 to 3 must give four falling F_REG values at tt_1p20V_27C, VREG 1.00 V) and the window study in runs/window/report.md.
   * - DR16
     - The window study interpolated a concave f(VREG) on a 0.14 V grid. At ss_1p08V_125C, TRIM 2 the predicted lock of 0.928 V ran at 173.6 MHz against 160 MHz, and at tt_1p20V_27C, TRIM 3 the predicted 0.840 V ran at 157.8 MHz, so the error has either sign.
     - major
     - Each lock point of the codes that the table may take is refined by runs at the interpolated VREG, by regula falsi in log f, until F_REG is within 1 % of N x F_REF, and every figure of the lock point is taken from its last run.
     - tests/test_window.py (a made-up concave curve, the 1 % bound just inside and just outside, targets outside the curve) and tests/test_replica.py (test_refined_lock_point_holds_over_four_cycles).
   * - DR17
     - hold_snm stood as a 'tool:' pending entry, as if signoff could not measure it. signoff only asked for the reason that the locked row lacked: the row is defined at VREG = 0.7 V, so the cell never sees the corner's VIN.
     - minor
     - The locked limits now give the row that reason, and signoff measures it.
     - signoff's spec check prints hold_snm at all three corners (292.40 mV at ss_1p08V_125C).
   * - DR18
     - A bench on dldo_core simulates the whole flat netlist, so tables of 4 to 6 points of 120 ns cost 2 to 6 core-minutes a run, and loop, step, iq and updn_swap reach about 205 to 260 core-minutes. An RC-extracted replica, about 11 times slower, would pass the 30-minute run limit. A d_cosim library built once would leave updn_swap's copy running the unpatched RTL.
     - blocking
     - dldo_core is extracted with parasitics "c", its tables come from one staircase transient of a few VREG steps near the lock point, the d_cosim library is built in each run from the tree's RTL, and one loop run is timed with `signoff sim` before the budget line is fixed.
     - dldo_core in signoff/apadrop.toml ("c"), apadrop/core.py and the loop bench, timed at ss_1p08V_125C, N = 16 with `signoff sim` (runs/loop/report.md). CI prints each check's time beside its budget line.
   * - DR19
     - At no load only the replica (about 25 uA, 150 uS) loads VREG at ff_1p32V_m40C, N = 8, so 1/32 LSB is about 15 mV and the output pole lies near 17 reference cycles. A rough model gave 89 to 400 mV for every I, P and C_OUT it tried. Printing the no-load run under the binding names would also make the 5 mA ripple row a no-load row.
     - blocking
     - An 8 kohm rppd bleeder from VREG to VSS in dldo_switch_array, 10 fraction bits, an integral step and a kick that scale with the code ((acc >> 11) OR 1 and (acc >> 9) OR 32 in 1/1024 LSB), burst pulses that scale with the code under 128 LSB, a mean at full precision and a drop window of 255. The no-load figures are rows of the project's own configuration with the binding rows' limits.
     - runs/model/report.md (three attempts in its last section), tests/test_loop.py (test_every_point_meets_the_limits_but_the_window_misses) and the loop bench's no-load rows (runs/loop/report.md).
   * - DR20
     - LOCK may rise 0.25 to 2 LSB off. Removing that at 1/32 LSB a cycle took 40 to 101 equal decisions and gave 37 to 76 mV over the 256 cycles after LOCK, against 15 to 21 mV in the limit cycle. A short drop window loses LOCK, and a long one fails the ripple on the settling.
     - major
     - The ripple is taken over the last 128 of the 384 cycles after LOCK, and floor, headroom and LOCK over all of them. The drop window (255) is longer than the longest run of equal decisions after LOCK in the loop model, which prints the settling's peak to peak under its own name.
     - tests/test_loop.py (test_a_two_lsb_error_at_lock_settles_inside_the_window at ff_1p32V_m40C, N = 8, and the longest-run limit in test_each_limit_just_inside_and_outside), and the loop bench, which prints settling_mv and settling_noload_mv.
   * - DR21
     - At ss, N = 16 the replica's fastest code reaches 160 MHz only above about 1.0 V, because its precharge phase holds the falling margin chain, two ring gates and four TRIM muxes in series (4.6 of 7.8 ns at ss, -40 C, 0.96 V). ss_1p08V_125C, N = 16 then sits at full scale at 5 mA, so four binding rows and the updn_swap catch on lock_time stay open.
     - blocking
     - A third drawing of the replica: the margin stages are reset at once on FREG falling, TRIM picks one tap of the period line through a one-hot select, the fixed margin stages are short-channel stacks that track the ring over temperature, and a buffer inside the replica drives FREG into the level shifter, with the window study run on the shifter's load.
     - Not drawn yet. The misses stand in signoff/pending (plan:window:ss_1p08V_125C:n16, plan:window:ss_1p08V_m40C:n16, plan:window:shifter_load, apadrop:spec:lock_time and the rows that follow it, apadrop:faults:updn_swap_lock_time), and the drawing itself as plan:replica:third_drawing.
   * - DR22
     - With period taps alone, the margin's share at a TRIM above 0 falls by the ratio of the TRIM 0 period to the whole period, 0.62 at ff_1p32V_m40C, N = 8 today. A faster TRIM 0 needs more taps, and the margin would fall to 6.3 to 8.6 % at ff, N = 8.
     - blocking
     - The one-hot select also picks a tap of a margin extension in the read phase, so the margin keeps its share at every TRIM. replica_short removes two of the fixed margin stages.
     - Not drawn yet (plan:replica:third_drawing). The window study's margins at ff_1p32V_m40C and ff_1p08V_125C, N = 8 and replica_short at every TRIM follow the drawing (plan:fault:replica_short).
   * - DR23
     - At slow_1p08V_125C with a 2.0 ns clock, the sigma-delta's 10-bit carry on freg misses by 0.77 ns and the burst step from burst_up to the accumulator on fboost by 5.26 ns, and a bare 10-bit saturating counter still misses by about 0.5 ns (trial synthesis with ideal clocks and no wires).
     - blocking
     - The sigma-delta is pipelined in two halves with a registered carry. In boost the code steps on every other ring edge, with a multicycle of 2 that the SDC states and a bench proves, so a burst holds at most about 7 steps per reference cycle at ss, and the loop model runs again with that cap.
     - Not built yet (plan:ctrl:timing_redesign). signoff's slack check at three corners (dldo_ctrl:slack), the controller bench and the loop model and bench follow it.
   * - DR24
     - A 4-to-16 decoder and 16 tap gates in the replica add about 100 devices to its 313, about 32 % more time in every replica simulation, and sram_mc and replica_short would take CI to about 215 of 200 core-minutes.
     - major
     - dldo_ctrl decodes TRIM[3:0] and drives the one-hot select SEL[15:0]. The replica holds only the tap gates, and one sram_mc sample is timed on the new netlist before its budget line is fixed.
     - Not built yet (plan:replica:third_drawing and plan:ctrl:trim_decoder). The replica's device count in the pex netlist and CI's budget lines follow it.
   * - DR25
     - A switched bleeder is 10.8 LSB at ss_1p08V_125C and 1.6 LSB at ff_1p32V_m40C, N = 8. With an integral step of the code over 2048, a toggle near code 24 at ss takes about 1,224 equal decisions to absorb, past the 255-cycle drop window, so thresholds low enough for ff drop LOCK at ss, and a hysteresis under 10.8 LSB toggles without end.
     - major
     - The bleeder stays on, unless a feed-forward step of the accumulator by the bleeder's code at each toggle, with the run counter cleared, closes in the loop model with a slow load ramp across both thresholds at ss and ff. Otherwise the stretch efficiency row is printed as unmet.
     - The iq bench is a pending entry (plan:bench:iq). The loop model's efficiency by equation (1) (runs/model/report.md) gives the figure with the bleeder always on.
   * - DR26
     - A TRIM 0 period at about 0.68 of today's raises the highest F_REG (ff_1p32V_m40C, VREG at VIN) from about 650 MHz to 850 MHz or more, past what the level shifter was drawn for, and FDIV's shortest period toward 2.35 ns.
     - major
     - The shifter and its prescaler pass every edge at the new highest F_REG with FDIV's period at 2.0 ns or more, or the prescaler divides by 4.
     - Not measured yet (plan:level_up:highest_freg). The level_up rows at VREG = VIN are to run on the third drawing's highest frequency.
   * - DR27
     - Before extraction the replica ran faster, so ff_1p32V_m40C locked under 0.70 V at N = 8 and 12.
     - blocking
     - Period stages loaded by drawn pmos gates and wired by jumpers; TRIM chosen on both views.
     - tests/test_loop_schematic.py
   * - DR28
     - With enable high while VIN ramps slowly, the code winds up to full scale and lock comes late.
     - major
     - Enable rises only once VIN is inside 1.08 to 1.32 V; lock_time counts from that edge.
     - Loop controller port table
   * - DR29
     - At light load LOCK rose farther from the settled code than 255 in-lock integral steps reach, so a run of equal decisions dropped LOCK.
     - blocking
     - Last burst pulses of 1/128 of the code.
     - tests/test_light_load.py
   * - DR30
     - The TRIM table was judged for tt at VIN 1.20 V only, so the tt die at 1.08 V came within 0.10 V of VIN at N = 12 and 16.
     - blocking
     - Study point tt_1p08V_27C; tt takes TRIM 2 and 0.
     - tests/test_light_load.py
