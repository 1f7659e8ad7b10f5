// DLDO controller testbench
`timescale 1ns/1ps

`include "dldo_ctrl_loop.vh"

module dldo_ctrl_tb;
    localparam int LSB = 1 << `DLDO_FRACTION_BITS;
    localparam int FULL = 1024 * LSB - 1;
    localparam int WINDOW = `DLDO_WINDOW;
    localparam int WATCHDOG_CYCLES = 8000;

    real period_ns = 100.0;
    reg [8*16-1:0] test_name;

    reg        fref = 1'b0;
    reg        freg = 1'b0;
    reg        fboost = 1'b0;
    reg  [5:0] n = 6'd12;
    reg        enable = 1'b1;
    wire [9:0] sw;
    wire       swd;
    wire       lock;
    wire       boost_en;

    dldo_ctrl dut (
        .fref(fref), .freg(freg), .fboost(fboost), .n(n), .enable(enable),
        .sw(sw), .swd(swd), .lock(lock), .boost_en(boost_en)
    );

    integer  cycles = 0;
    realtime edge_time = 0.0;

    task automatic fail(input [8*64-1:0] what);
        begin
            $display("BENCH FAIL: %0s at cycle %0d", what, cycles);
            $finish;
        end
    endtask

    // Reference clock
    always begin
        #(period_ns / 2.0) fref = 1'b1;
        cycles = cycles + 1;
        edge_time = $realtime;
        #(period_ns / 2.0) fref = 1'b0;
    end

    // Boost ring, which runs only while enabled; ring_hold stalls it
    real boost_half = 1.0;
    reg  ring_hold = 1'b0;
    always begin
        if (boost_en && !ring_hold) begin
            #(boost_half) fboost = 1'b1;
            #(boost_half) fboost = 1'b0;
        end else begin
            #(boost_half);
        end
    end

    // Burst monitor
    // Filter steps show at the ports as code changes, and steps one ring period apart belong to one
    // burst. After its first step, which may be a mean reload, a burst moves one LSB a step in one
    // direction, at most 16 steps. Below WHOLE a pulse moves the code by a fraction, so the ports
    // show fewer steps, and a gap between them can split one burst in two. It may run past the next fref edge only until the ring domain
    // sees that edge, which is at most two ring periods. Where a run records the decisions, every
    // burst must step the way of the decision that started it.
    integer  decided [0:8191];
    integer  burst_cycle = 0;
    integer  burst_steps = 0;
    integer  burst_dir = 0;
    integer  burst_count [0:8191];
    integer  bursts = 0;
    realtime burst_last = 0.0;
    realtime tail_ns = 0.0;
    reg [9:0] seen_sw = 10'd0;

    initial
        for (int i = 0; i < 8192; i = i + 1) begin
            decided[i] = 0;
            burst_count[i] = 0;
        end

    always @(sw) begin : burst_monitor
        real ring_ns;
        integer moved;
        ring_ns = 2.0 * boost_half;
        moved = sw - seen_sw;
        if (!enable || burst_steps == 0 || $realtime - burst_last > 1.5 * ring_ns) begin
            burst_cycle = cycles;
            burst_steps = 1;
            burst_dir = 0;
            bursts = bursts + 1;
        end else begin
            if (moved != 1 && moved != -1) begin
                $display("burst of cycle %0d: code %0d after %0d", burst_cycle, sw, seen_sw);
                fail("burst step not one LSB");
            end
            if (burst_dir != 0 && moved != burst_dir) fail("burst turns within itself");
            if (decided[burst_cycle % 8192] != 0 && moved != decided[burst_cycle % 8192])
                fail("burst steps against its decision");
            burst_dir = moved;
            burst_steps = burst_steps + 1;
            if (burst_steps > 16) fail("burst of more than 16 steps");
            if (cycles > burst_cycle) begin
                if (cycles > burst_cycle + 1 || $realtime - edge_time > 2.0 * ring_ns + 0.001) begin
                    $display("burst of cycle %0d: step %0d at %0.3f ns after the edge of cycle %0d",
                             burst_cycle, burst_steps, $realtime - edge_time, cycles);
                    fail("burst overlaps the next");
                end
                if ($realtime - edge_time > tail_ns) tail_ns = $realtime - edge_time;
            end
        end
        if (enable) burst_count[burst_cycle % 8192] = burst_steps;
        seen_sw = sw;
        burst_last = $realtime;
    end

    // Plant: array table, replica, output capacitor and the level shifter's divide-by-2
    // freg is FDIV, so it toggles once per F_REG period.
    reg   plant_on = 1'b0;
    real  vreg = 0.0;
    real  load_a = 5.0e-3;
    real  c_out = 150.0e-12;
    real  vin = 1.2;
    real  step_ns = 0.5;

    function automatic real unit_current(input real v);
        unit_current = 20.0e-6 * (vin - v) / 0.36;
    endfunction

    function automatic real array_current(input integer units, input real v);
        array_current = units * unit_current(v) * (1.0 + 0.04 * units / 1024.0);
    endfunction

    function automatic real replica_mhz(input real v);
        replica_mhz = (v < 0.5) ? 0.0 : 80.0 + (v - 0.70) * 285.7;
    endfunction

    function automatic real target_code(input integer ratio);
        real v;
        real units;
        begin
            v = 0.70 + (ratio * 1000.0 / period_ns - 80.0) / 285.7;
            units = load_a / unit_current(v);
            target_code = units / (1.0 + 0.04 * units / 1024.0);
        end
    endfunction

    always begin
        #(step_ns);
        if (plant_on) begin
            vreg = vreg + (array_current(sw + swd, vreg) - (vreg > 0.05 ? load_a : 0.0)) * step_ns * 1.0e-9 / c_out;
            if (vreg < 0.0) vreg = 0.0;
        end
    end

    always begin
        if (plant_on && replica_mhz(vreg) > 0.0) begin
            #(1000.0 / replica_mhz(vreg)) freg = ~freg;
        end else begin
            #(step_ns);
        end
    end

    // Direct decision drive
    // freg edges stand for FDIV edges here, and the divider counts n / 2 of them. A DN cycle needs
    // two divider edges: the first clears the pending UP, the second sets DN. Drive 4 gives exactly
    // four freg edges, which with n = 4 shows when the divider leaves reset.
    reg [2:0] drive = 3'd0;
    always begin
        #(period_ns * 0.55);
        if (!plant_on && drive == 3'd2) begin
            repeat (20) begin
                #1.0 freg = 1'b1;
                #1.0 freg = 1'b0;
            end
        end else if (!plant_on && drive == 3'd4) begin
            repeat (4) begin
                #1.0 freg = 1'b1;
                #1.0 freg = 1'b0;
            end
            #32.0;
        end else begin
            #40.0;
        end
        #(period_ns * 0.45 - 40.0);
    end

    always begin
        if (!plant_on && drive == 3'd3) begin
            #1.0 freg = 1'b1;
            #1.0 freg = 1'b0;
        end else begin
            #1.0;
        end
    end

    // Observation drive: 5 is UP and 6 is DN, each with 24 freg edges at the 2 ns bound
    // The edges run from 0.51 to 0.99 of the cycle, after the lock-mode filter step at the fref
    // fall and after any burst, so the code is constant over them. obs_bits holds swd after each
    // edge, the first in bit 0. The sigma-delta steps once per freg edge, at F_REG / 2.
    // n = 8 counts 4, so a DN window has six divider edges and leaves the count at 1 to 3 (where
    // it started if below 4, else 3). n = 62 counts 31, so an UP window has at most one divider
    // edge, and none when it starts from a count of 1 to 7. Note that an UP window after a DN
    // decision must have none, because the fref edge that ends the DN cycle is spent clearing
    // the PFD and any divider edge would then give DN again.
    // Drive 7 is five freg edges with n = 4, for the first divider activity after enable: the
    // freg reset synchroniser takes edges 1 and 2, the divider counts 2 and its output rises on
    // edges 3 and 5, so the first clears the pending UP and the second leaves DN. A divider that
    // counted n edges would rise on edge 3 alone and leave UP.
    localparam int OBS_EDGES = 24;
    // Burst pulses are whole LSBs from this code on, fractions below it
    localparam int WHOLE = 1 << `DLDO_PULSE_SHIFT;
    reg [OBS_EDGES-1:0] obs_bits = '0;
    reg                 obs_done = 1'b0;
    always @(posedge fref) begin
        #(period_ns * 0.51);
        if (!plant_on && (drive == 3'd5 || drive == 3'd6)) begin
            n = drive == 3'd5 ? 6'd62 : 6'd8;
            repeat (OBS_EDGES) begin
                #1.0 freg = 1'b1;
                #1.0 freg = 1'b0;
                obs_bits = {swd, obs_bits[OBS_EDGES-1:1]};
            end
            obs_done = 1'b1;
        end else if (!plant_on && drive == 3'd7) begin
            n = 6'd4;
            repeat (5) begin
                #1.0 freg = 1'b1;
                #1.0 freg = 1'b0;
            end
        end
    end

    // First-order sigma-delta: swd after each of OBS_EDGES additions of the fraction f to a
    // residue of r, and the residue after them
    function automatic [OBS_EDGES-1:0] dither_bits(input integer f, input integer r);
        integer k;
        begin
            dither_bits = '0;
            for (k = 0; k < OBS_EDGES; k = k + 1)
                dither_bits[k] = ((r + (k + 1) * f) / LSB) != ((r + k * f) / LSB);
        end
    endfunction

    function automatic integer dither_residue(input integer f, input integer r);
        dither_residue = (r + OBS_EDGES * f) % LSB;
    endfunction

    // The residue that the scripted steps expect; a restart clears it
    integer dither_r = 0;

    task automatic wait_cycles(input integer count);
        repeat (count) @(posedge fref);
    endtask

    task automatic start;
        begin
            #1 enable = 1'b0;
            dither_r = 0;
            wait_cycles(2);
            if (sw !== 10'd0 || swd !== 1'b0 || lock !== 1'b0) begin
                $display("sw %b swd %b lock %b", sw, swd, lock);
                fail("enable low does not hold the start");
            end
            // Raise enable away from the fref edge to avoid a race with the synchroniser
            #(period_ns / 4.0) enable = 1'b1;
            $display("enabled at cycle %0d", cycles);
        end
    endtask

    // Kick and integral step of the lock-mode filter, in units
    function automatic integer kick_of(input integer acc);
        kick_of = (acc >> `DLDO_KICK_SHIFT) | `DLDO_KICK;
    endfunction

    function automatic integer integral_of(input integer acc);
        integral_of = (acc >> `DLDO_INTEGRAL_SHIFT) | `DLDO_INTEGRAL;
    endfunction

    // Burst pulse, sized by the accumulator before it
    function automatic integer pulse_of(input integer acc);
        pulse_of = acc >= (LSB << `DLDO_PULSE_SHIFT) ? LSB : ((acc >> `DLDO_PULSE_SHIFT) | `DLDO_PULSE);
    endfunction

    function automatic integer pulsed(input integer acc, input reg up);
        integer size;
        begin
            size = pulse_of(acc);
            if (up) pulsed = acc + size > FULL ? FULL : acc + size;
            else pulsed = acc < size ? 0 : acc - size;
        end
    endfunction

    // Boost-side model of the arbiter and loop filter, one decision at a time from enable
    // Decisions 0 and 1 fall in the reference domain's reset, decision 2 reaches the arbiter
    // before boost_en is up, and each decision from 3 starts a burst. It covers the boost side
    // only, so a run that uses it must keep LOCK low.
    integer model_acc;
    integer model_reversal_acc;
    reg     model_reversal_seen;
    reg     model_rising;
    reg     model_decision;
    integer model_exp;
    integer model_run;
    integer model_decisions;

    task automatic model_reset;
        begin
            model_acc = 0;
            model_reversal_acc = 0;
            model_reversal_seen = 1'b0;
            model_rising = 1'b1;
            model_decision = 1'b1;
            model_exp = 4;
            model_run = 0;
            model_decisions = 0;
        end
    endtask

    task automatic model_decide(input reg up);
        reg     reversal;
        reg     long_run;
        integer size;
        integer next;
        integer k;
        begin
            if (model_decisions >= 2) begin
                reversal = up != model_decision;
                long_run = !reversal && model_run == WINDOW;
                size = 1 << model_exp;
                model_run = reversal ? 0 : (long_run ? model_run : model_run + 1);
                if (long_run) model_exp = 4;
                else if (reversal && model_exp != 0) model_exp = model_exp - 1;
                model_decision = up;
                if (model_decisions >= 3)
                    for (k = 0; k < size; k = k + 1) begin
                        // The first pulse against the last step is a reversal, which loads the
                        // mean of the two reversal values once one is recorded
                        if (up != model_rising) begin
                            next = model_reversal_seen ? (model_acc + model_reversal_acc) >> 1
                                                       : pulsed(model_acc, up);
                            model_reversal_acc = model_acc;
                            model_reversal_seen = 1'b1;
                            model_acc = next;
                        end else begin
                            model_acc = pulsed(model_acc, up);
                        end
                        model_rising = up;
                    end
            end
            model_decisions = model_decisions + 1;
        end
    endtask

    // Play drive codes and compare the code with the model after every edge
    task automatic model_play(input string script);
        integer i;
        reg     up;
        begin
            for (i = 0; i < script.len(); i = i + 1) begin
                drive = script[i] - "0";
                @(posedge fref);
                #1;
                if (sw !== model_acc >> 10 || lock !== 1'b0) begin
                    $display("step %0d: code %0d lock %b, model %0d + %0d/1024",
                             model_decisions, sw, lock, model_acc >> 10, model_acc % LSB);
                    fail("code differs from the boost model");
                end
                up = script[i] == "0" || script[i] == "1" || script[i] == "5";
                model_decide(up);
            end
        end
    endtask

    // Plant lock within 2 LSB plus twice the kick of the target code
    function automatic real lock_band(input real target);
        lock_band = 2.0 + 2.0 * kick_of($rtoi(target) * LSB) / LSB;
    endfunction

    task automatic lock_to_plant(input integer ratio, input integer limit);
        real target;
        real error;
        integer start_cycle;
        begin
            start_cycle = cycles;
            while (!lock && cycles - start_cycle < limit) @(posedge fref);
            if (!lock) fail("no lock against the plant");
            target = target_code(ratio);
            error = sw - target;
            if (error < 0.0) error = -error;
            $display("lock at cycle %0d (%0d after start), code %0d, target %0.1f, band %0.3f, vreg %0.3f V",
                     cycles, cycles - start_cycle, sw, target, lock_band(target), vreg);
            $display("FIGURE cycles %0d", cycles - start_cycle);
            if (error > lock_band(target)) fail("code too far from the target at lock");
        end
    endtask

    task automatic hold_lock(input integer count);
        integer moves;
        reg [9:0] last;
        begin
            moves = 0;
            last = sw;
            repeat (count) begin
                @(posedge fref);
                if (!lock) fail("lock lost in the locked window");
                if (sw != last) moves = moves + 1;
                last = sw;
            end
            $display("locked for %0d cycles, code moved %0d times, now %0d", count, moves, sw);
            if (moves == 0) fail("filter made no step while locked");
        end
    endtask

    // Plant hold: the code stays within the lock band of the target, and the ring stops by the
    // fourth fref edge after LOCK rises
    task automatic hold_plant(input integer ratio, input integer count);
        real target;
        real error;
        real worst;
        integer i;
        begin
            target = target_code(ratio);
            worst = 0.0;
            fork
                hold_lock(count);
                for (i = 0; i < count; i = i + 1) begin
                    @(negedge fref);
                    #1;
                    error = sw - target;
                    if (error < 0.0) error = -error;
                    if (error > worst) worst = error;
                    if (error > lock_band(target)) fail("code left the lock band while locked");
                    if (boost_en && i >= 3) fail("ring enabled in the locked window");
                end
            join
            $display("worst code error in the locked window %0.2f LSB, band %0.3f", worst, lock_band(target));
        end
    endtask

    // Boost climb of a set burst, in whole LSB pulses only
    task automatic expect_climb(input integer burst, input integer count);
        integer last;
        integer now;
        integer waited;
        begin
            waited = 0;
            last = sw;
            while (sw == last && waited < 8) begin
                @(posedge fref);
                waited = waited + 1;
            end
            last = sw;
            repeat (count) begin
                @(posedge fref);
                now = sw;
                if (last < WHOLE || now < WHOLE) fail("climb check below WHOLE, where pulses are fractions");
                if (now != last + burst) begin
                    $display("code %0d after %0d", now, last);
                    fail("burst size wrong");
                end
                last = now;
            end
        end
    endtask

    task automatic run_plant;
        begin
            plant_on = 1'b1;
            start();
            lock_to_plant(n, 600);
            hold_plant(n, 256);
        end
    endtask

    // Retarget: each change of n or load must drop LOCK through a long run and lock again
    task automatic run_retarget;
        begin
            plant_on = 1'b1;
            start();
            lock_to_plant(n, 600);
            hold_plant(n, 40);
            n = 6'd16;
            $display("n changed to 16 at cycle %0d", cycles);
            while (lock) @(posedge fref);
            $display("lock dropped at cycle %0d", cycles);
            lock_to_plant(n, 800);
            hold_plant(n, 64);
            n = 6'd10;
            $display("n changed to 10 at cycle %0d", cycles);
            while (lock) @(posedge fref);
            lock_to_plant(n, 800);
            hold_plant(n, 64);
            // 10 mA at n = 16 puts the lock code near 793, in the top half of the range
            n = 6'd16;
            load_a = 10.0e-3;
            $display("n changed to 16 and the load to 10 mA at cycle %0d", cycles);
            while (lock) @(posedge fref);
            lock_to_plant(n, 800);
            hold_plant(n, 64);
        end
    endtask

    // Swing pattern: runs of 40 equal decisions, reversing at full burst
    // Eight changes 40 cycles apart span 281 cycles, more than the 256-cycle window, so the
    // detector must not lock however the window falls on them.
    task automatic run_swing;
        integer turn;
        begin
            n = 6'd8;
            drive = 3'd1;
            start();
            for (turn = 0; turn < 25; turn = turn + 1) begin
                if (turn > 0) drive = turn[0] ? 3'd2 : 3'd1;
                repeat (40) begin
                    @(posedge fref);
                    if (lock) fail("lock rose on the boost swing");
                end
            end
            $display("no lock after 24 reversals, code %0d", sw);
        end
    endtask

    // A drive code repeated
    function automatic string repeated(input string code, input integer count);
        integer i;
        begin
            repeated = "";
            for (i = 0; i < count; i = i + 1) repeated = {repeated, code};
        end
    endfunction

    // Lock and unlock by decisions, over ring phases
    // Phase 0 climbs from enable against the boost model for 90 cycles, well past WHOLE, where every
    // pulse is a whole LSB. Each later phase drops LOCK with a long run, which must give full bursts
    // of 16 again.
    task automatic run_handover;
        integer phase;
        integer count;
        begin
            n = 6'd8;
            drive = 3'd1;
            start();
            model_reset();
            model_play(repeated("1", 90));
            $display("climbed with the boost model to code %0d", sw);
            for (phase = 0; phase < 17; phase = phase + 1) begin
                drive = phase[0] ? 3'd2 : 3'd1;
                if (phase > 0) begin
                    count = 0;
                    while (lock && count < WINDOW + 40) begin
                        @(posedge fref);
                        count = count + 1;
                    end
                    if (lock) fail("lock held over a long run");
                    wait_cycles(6);
                    expect_climb(phase[0] ? -16 : 16, 4);
                end
                boost_half = 1.0 + phase / 160.0;
                count = 0;
                while (!lock && count < 80) begin
                    drive = drive == 3'd1 ? 3'd2 : 3'd1;
                    @(posedge fref);
                    count = count + 1;
                end
                if (!lock) fail("no lock on alternating decisions");
                $display("phase %0d: lock after %0d cycles at code %0d", phase, count, sw);
                if (count != 13) fail("lock after the wrong number of changes");
                hold_lock(20);
                if (boost_en) fail("ring still enabled in lock");
            end
        end
    endtask

    // Rails and missing divider edges
    task automatic run_rails;
        integer count;
        integer lows;
        begin
            n = 6'd8;
            drive = 3'd0;
            start();
            model_reset();
            model_play(repeated("0", 40));
            count = 0;
            while (sw != 10'd1023 && count < 100) begin
                @(posedge fref);
                count = count + 1;
            end
            if (sw != 10'd1023) fail("no climb to full scale without divider edges");
            wait_cycles(40);
            if (sw != 10'd1023 || lock) fail("full scale not held");
            $display("full scale held at cycle %0d", cycles);

            // The accumulator saturated at 1023 + 1023/1024. The first DN is the first reversal
            // since enable, so it loads no mean: a whole burst of 16 leaves 1007 + 1023/1024.
            drive = 3'd3;
            count = 0;
            while (sw == 10'd1023 && count < 8) begin
                @(posedge fref);
                count = count + 1;
            end
            if (sw != 10'd1007) begin
                $display("code %0d after 1023", sw);
                fail("first fall from full scale not one burst of 16");
            end

            // Pulses from WHOLE on are whole LSBs, so the fraction stays at 1023/1024 and the
            // residue runs down by one on each freg edge: swd is low exactly once in 1024 edges.
            lows = 0;
            repeat (1024) begin
                @(posedge freg);
                #0.5;
                if (!swd) lows = lows + 1;
            end
            if (lows != 1) begin
                $display("swd low on %0d of 1024 edges at code %0d", lows, sw);
                fail("dither at 1023/1024 not 1023 pulses in 1024");
            end
            count = 0;
            while (sw != 10'd0 && count < 250) begin
                @(posedge fref);
                count = count + 1;
            end
            if (sw != 10'd0) fail("no fall to zero with a fast divider");
            $display("code 0 reached at cycle %0d", cycles);

            // Below one LSB the pulses shrink with the fraction, (acc >> 7) | 2 and at least 2 units,
            // so bursts of 8 run it out within 37 cycles, 291 pulses from 1023
            wait_cycles(40);

            // Check on every divider edge, so a single dither pulse is seen
            count = cycles;
            while (cycles < count + 120) begin
                @(negedge freg);
                if (sw != 10'd0 || swd != 1'b0) fail("zero not held");
            end
            $display("zero held at cycle %0d", cycles);

            // The DN run is now longer than the window, so the burst is back at 16. The UP
            // reversal loads the mean of 0 and the full-scale reversal, 511 + 1023/1024, and the
            // other 15 pulses of that burst leave 526; the burst halves to 8 from the next cycle.
            drive = 3'd0;
            count = 0;
            while (sw == 10'd0 && count < 8) begin
                @(posedge fref);
                count = count + 1;
            end
            if (sw != 10'd526) begin
                $display("code %0d after 0", sw);
                fail("reversal from zero not the mean and 15 pulses");
            end
            expect_climb(8, 2);

            // Drop enable inside the next burst of 8, half a ring period after a ring edge, so the
            // ring stops with the burst counter and its gate still busy. The restart must clear
            // them: the climb from enable must match the boost model from its first burst.
            #10;
            @(posedge fboost);
            #0.5 enable = 1'b0;
            #1;
            if (sw != 10'd0 || lock) fail("enable low does not clear the code");
            wait_cycles(3);
            #(period_ns / 4.0) enable = 1'b1;
            model_reset();
            model_play(repeated("0", 70));
            $display("restart in a burst: climb matched the boost model to code %0d", sw);
            if (sw < WHOLE + 32) fail("restart climb did not reach whole-LSB pulses");

            // Reverse once: the first reversal since the restart loads no mean and keeps the
            // burst of 16 for its cycle
            drive = 3'd3;
            wait_cycles(1);
            count = sw;
            wait_cycles(1);
            if (sw != count - 16) begin
                $display("code %0d after %0d", sw, count);
                fail("first reversal after restart not a whole burst of 16");
            end
            expect_climb(-8, 2);
            $display("first reversal after restart steps by the halved burst");
        end
    endtask

    // Decision script, one drive code per reference cycle
    // Mode 1 records the outputs after every edge and mode 2 compares them with the record.
    reg [9:0] trace_sw [0:127];
    reg [2:0] trace_flags [0:127];

    task automatic play(input string script, input integer mode);
        integer i;
        reg [2:0] flags;
        begin
            for (i = 0; i < script.len(); i = i + 1) begin
                drive = script[i] - "0";
                @(posedge fref);
                #1;
                flags = {lock, boost_en, swd};
                if (mode == 1) begin
                    trace_sw[i] = sw;
                    trace_flags[i] = flags;
                end else if (mode == 2 && (trace_sw[i] !== sw || trace_flags[i] !== flags)) begin
                    $display("step %0d: code %0d flags %b, power-up gave %0d flags %b",
                             i, sw, flags, trace_sw[i], trace_flags[i]);
                    fail("restart differs from power-up");
                end
            end
        end
    endtask

    // Restart while bursting, then repeat the power-up script
    // The 4 in the script is the first divider activity after enable, so it exposes a slow or
    // early release of the divider reset.
    task automatic run_restart;
        string script;
        begin
            script = {"111111", repeated("1", 28), "411112221121211222"};
            n = 6'd4;
            drive = 3'd1;
            start();
            play(script, 1);
            $display("power-up script done at cycle %0d, code %0d", cycles, sw);
            #30 enable = 1'b0;
            drive = 3'd1;
            $display("enable dropped in a burst at cycle %0d", cycles);
            start();
            play(script, 2);
            $display("restart matched power-up over %0d cycles", script.len());
        end
    endtask

    // Lock detector window and long-run bounds
    // The lead-in's fourth reversal (decision 8) takes the burst down to one pulse, so the window
    // counts from decision 9 and ends on decision 264, its 256th cycle. Changes follow 36 cycles
    // apart from decision 12, so the eighth lands on decision 264 or, one decision later, 265.
    // Locked, a run of 255 repeats after the last change keeps LOCK and the 256th drops it.
    task automatic run_window;
        string lead_in;
        string changes;
        integer i;
        begin
            lead_in = "111112121111";
            changes = "";
            for (i = 0; i < 7; i = i + 1) changes = {changes, repeated(i % 2 == 0 ? "2" : "1", 36)};
            n = 6'd8;
            drive = 3'd1;
            start();
            play({lead_in, changes, "2"}, 0);
            if (lock) fail("lock before the eighth change");
            play("1", 0);
            if (lock) fail("lock with the eighth change past the window");
            $display("eighth change one cycle past the window: no lock");
            start();
            play({lead_in, changes}, 0);
            if (lock) fail("lock before the eighth change");
            play("1", 0);
            if (!lock) fail("no lock with the eighth change on the last window cycle");
            $display("eighth change on the last window cycle: lock at cycle %0d", cycles);
            for (i = 0; i < WINDOW; i = i + 1) begin
                play("1", 0);
                if (!lock) fail("lock dropped within 255 repeats");
            end
            play("1", 0);
            if (lock) fail("lock held over 256 repeats");
            $display("lock held over 255 repeats and dropped on the 256th, cycle %0d", cycles);
        end
    endtask

    // Accumulator floor at burst size 1
    // The lead-in leaves one pulse a cycle at code 3 + 855, where each pulse is (acc >> 7) | 2 and
    // shrinks with the code. After 255 repeats the long run brings back bursts of 16, which take
    // the code to the floor. The boost model checks every code, and zero must then hold with no
    // dither pulse.
    task automatic run_floor;
        integer count;
        begin
            n = 6'd8;
            drive = 3'd1;
            start();
            model_reset();
            model_play({"111", repeated("1", 29), "2121"});
            $display("burst size 1 reached at code %0d", sw);
            model_play(repeated("2", 300));
            if (model_acc != 0 || sw != 10'd0 || lock) fail("floor not reached");
            count = cycles;
            while (cycles < count + 20) begin
                @(negedge freg);
                if (sw != 10'd0 || swd != 1'b0) fail("floor not held");
            end
            $display("stepped down to zero and held, cycle %0d", cycles);
        end
    endtask

    // Lock and unlock at several ring speeds and lock instants
    // Filter clocks are seen at the ports as code steps, 16 per cycle in a full burst from WHOLE on.
    // Locked, one filter step per cycle moves the code by at most the integral step plus twice
    // the kick, so the bound on a locked move grows with the code.
    task automatic run_clocks;
        integer phase;
        integer i;
        integer last;
        integer moved;
        integer most;
        integer full;
        integer locked;
        reg [2:0] direction;
        begin
            n = 6'd8;
            drive = 3'd1;
            start();
            wait_cycles(48);
            $display("climbed to code %0d", sw);
            for (phase = 0; phase < 8; phase = phase + 1) begin
                boost_half = 1.0 + phase / 7.0;
                direction = phase[0] ? 3'd2 : 3'd1;
                full = 0;
                locked = 0;
                for (i = 0; i < WINDOW + 45 + phase % 3; i = i + 1) begin
                    if (i >= phase % 3 && i < 24 + phase % 3) drive = drive == 3'd1 ? 3'd2 : 3'd1;
                    else drive = direction;
                    last = sw;
                    @(posedge fref);
                    #1;
                    moved = sw - last;
                    if (moved < 0) moved = -moved;
                    if (moved == 16) full = full + 1;
                    if (lock && !boost_en) begin
                        locked = locked + 1;
                        most = (integral_of(FULL) + 2 * kick_of((sw > last ? sw : last) * LSB + LSB - 1)) / LSB + 1;
                        if (moved > most) begin
                            $display("phase %0d cycle %0d: code moved %0d while locked", phase, i, moved);
                            fail("more than one filter step per locked cycle");
                        end
                    end
                end
                $display("phase %0d: full bursts %0d, locked cycles %0d, code %0d", phase, full, locked, sw);
                if (full == 0 || locked < WINDOW - 20) fail("hand-over pattern wrong");
            end
        end
    endtask

    // One scripted step: drive d makes the decision at the next fref edge, and 1 ns after it the
    // ports show the code after the previous decision (a boost burst starts a few ns after its
    // edge, a reference step at the fref fall). The fraction is checked through swd on this
    // step's observation edges (drive 5 or 6; want_frac < 0 skips it): the pulses must follow
    // the sigma-delta from the residue that the earlier edges left, which a restart clears.
    task automatic scripted_step(input integer i, input integer d, input integer want_sw,
                                 input integer want_frac, input reg want_lock, input reg want_boost);
        reg [OBS_EDGES-1:0] want_bits;
        begin
            drive = d;
            obs_done = 1'b0;
            @(posedge fref);
            #1;
            want_bits = want_frac >= 0 ? dither_bits(want_frac, dither_r) : '0;
            if (sw !== want_sw || lock !== want_lock || boost_en !== want_boost
                || (want_frac >= 0 && (!obs_done || obs_bits !== want_bits))) begin
                $display("step %0d: code %0d, swd %b, lock %b, boost_en %b", i, sw, obs_bits, lock, boost_en);
                $display("worked:  code %0d + %0d/1024, swd %b, lock %b, boost_en %b",
                         want_sw, want_frac, want_bits, want_lock, want_boost);
                fail("ports differ from the worked values");
            end
            if (want_frac >= 0) dither_r = dither_residue(want_frac, dither_r);
        end
    endtask

    // Decisions to lock, shared by the arith, switch and lowlock runs (steps 0 to 49)
    // 1 is UP without freg edges, 5 and 6 are UP and DN with observation edges. Worked codes,
    // each the code after the previous step's decision, as LSB + units of 1/1024:
    //  - Enable rises before step 0. The reference domain leaves reset with edge 1 and raises
    //    boost_en at edge 2, so the first burst of 16 follows decision 3. Below WHOLE (128 LSB) a
    //    pulse is (acc >> 7) | 2, so from 0 the pulses are 2 units up to 127 and 3 from 128 to 255,
    //    and the climb reads 32, 64, 96, 128, 176 (sixteen of 3), 224, 267 (eleven of 3 to 257, then
    //    five of 2), ..., 3 + 1018 after 29 bursts and 4 + 542 after the 30th.
    //  - Decision 33 is the divider's first activity (drive 7) and must be DN. As reversal 1 it
    //    loads no mean: it records 4 + 542 and this cycle's burst keeps the old size, 3 + 1011.
    //    Of its five freg edges the reset synchroniser takes two, so the residue is 3 x 542 mod 1024.
    //  - The burst halves to 8: 3 + 767, 3 + 522, 3 + 305.
    //  - Reversal 2 (decision 37, UP): the first pulse loads the mean of 3 + 305 and 4 + 542 at full
    //    precision, (3377 + 4638) / 2 = 4007, and the other 7 pulses of the burst of 8 step on,
    //    three of (4007 >> 7) | 2 = 31 to 4100, then four of (4100 >> 7) | 2 = 34, to 4236 = 4 + 140;
    //    then 4 + 280 and 4 + 416 in fours.
    //  - Later reversals load the mean of the code and the code before the last reversal, and
    //    step on with the rest of their burst: 3 + 782, 4 + 121, then one pulse a cycle, 3 + 963,
    //    4 + 30, 3 + 1008, 4 + 7, 3 + 1019, 4 + 1, 3 + 1022 and 3 + 1023.
    //  - The burst is down to one pulse from decision 42, so the changes at decisions 42 to 49
    //    are the eight that raise LOCK at edge 49.
    task automatic script_to_lock;
        string script;
        integer want_sw [0:49];
        integer want_frac [0:49];
        integer i;
        begin
            script = {"111", repeated("1", 30), "76665556565656565"};
            want_sw = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0,
                        0, 0, 1, 1, 1, 1, 1, 2, 2, 2, 3, 3, 3, 4, 3, 3, 3, 3, 4, 4,
                        4, 3, 4, 3, 4, 3, 4, 3, 4, 3};
            want_frac = '{0, 0, 0, 0, 32, 64, 96, 128, 176, 224, 267, 299, 331, 363, 400, 448, 496, 574, 675, 785,
                          881, 990, 111, 283, 448, 655, 887, 120, 416, 755, 105, 531, 1018, 542, 1011, 767, 522, 305, 140, 280,
                          416, 782, 121, 963, 30, 1008, 7, 1019, 1, 1022};
            n = 6'd8;
            drive = 3'd1;
            start();
            for (i = 0; i < 50; i = i + 1) begin
                scripted_step(i, script[i] - "0", want_sw[i],
                              (script[i] == "5" || script[i] == "6") ? want_frac[i] : -1, i >= 49, i >= 2);
                if (i == 33) dither_r = (3 * 542) % LSB;
            end
            $display("worked codes up to LOCK at step 49 matched, code %0d", sw);
        end
    endtask

    // Exact loop-filter arithmetic: full bursts, halving, the mean reloads, the kicks, the drop of
    // LOCK on a long run, the return to full bursts and the first reversal after it
    // Locked, the switch moves its select at edge 50, the reference side takes over at edge 52
    // and the ring stops at edge 53, so decisions 50 and 51 step nothing. From decision 52 each
    // decision moves the code by the integral step (acc >> 11) | 1, and a decision against the
    // last step adds twice the kick (acc >> 9) | 32, so the code itself carries the kick. From
    // 3 + 1023 (4095 units, integral 1, kick 39): DN reverses, 4095 - 1 - 78 = 3 + 944; UP
    // reverses, + 1 + 78 = 3 + 1023; DN 3 + 944, UP 3 + 1023; then UP steps carry into the next
    // LSB, 4 + 0, and from 4096 the integral is 2 | 1 = 3: 4 + 3, 4 + 6; DN reverses with a kick of
    // 8 | 32 = 40, 4102 - 3 - 80 = 3 + 947, and DN steps of 1 give 946, 945, 944; UP reverses,
    // + 1 + 78 = 3 + 1023, then 4 + 0 and 4 + 3.
    // The fraction is read through swd, so the sigma-delta is checked along with the kick.
    task automatic run_arith;
        string script;
        integer want_sw [0:15];
        integer want_frac [0:15];
        integer i;
        integer j;
        integer acc;
        reg     reversed;
        begin
            script_to_lock();
            script = "6565655556666555";
            want_sw = '{3, 3, 3, 3, 3, 3, 3, 4, 4, 4, 3, 3, 3, 3, 3, 4};
            want_frac = '{1023, 1023, 1023, 944, 1023, 944, 1023, 0, 3, 6, 947, 946, 945, 944, 1023, 0};
            for (i = 0; i < 16; i = i + 1)
                scripted_step(50 + i, script[i] - "0", want_sw[i], want_frac[i], 1'b1, i < 3);
            $display("worked kicks and sigma-delta pulses matched, code %0d", sw);

            // A run of DN from 4 + 3 (4099): decision 66 reverses, 4099 - 3 - 2 x 40 = 3 + 944, and
            // decisions 67 to 325 are reference steps of (acc >> 11) | 1, which is 1 under 4096:
            // 3 + 943, 942, ..., 3 + 689 after decision 321. Decision 322 is the 256th repeat after
            // the reversal, the first run longer than the window, so LOCK drops at edge 322 and not
            // before, with the code at 3 + 688. The ring starts at edge 323, the select moves at 324
            // and the reference side lets go at 326, so decisions 323 to 325 still step, to 3 + 685,
            // decision 326 steps nothing and the burst of 16 is back from decision 327, without a
            // kick and keeping the fraction while the pulses are fractions: 3 + 238, 2 + 863, ...,
            // 1 + 494 after decision 333, and 1 + 323 after decision 334.
            // Decision 335 (UP) is the first boost reversal since LOCK dropped. The reference steps
            // cleared the reversal record, so it must load no mean: a mean with the last boost
            // reversal before lock (3 + 1022) would give 2 + 1012. Its burst keeps the size of 16,
            // up to 1 + 492, and decision 336 steps 8 pulses to 1 + 598.
            acc = 4099;
            reversed = 1'b0;
            for (i = 66; i <= 337; i = i + 1) begin
                j = i - 1;
                if (j >= 66 && j <= 325) begin
                    acc = acc - integral_of(acc) - (reversed ? 0 : 2 * kick_of(acc));
                    reversed = 1'b1;
                end else if (j > 326 && j <= 334) begin
                    repeat (16) acc = pulsed(acc, 1'b0);
                end else if (j == 335) begin
                    repeat (16) acc = pulsed(acc, 1'b1);
                end else if (j == 336) begin
                    repeat (8) acc = pulsed(acc, 1'b1);
                end
                if (j == 321 && acc != 3761) fail("worked code after decision 321 not 3 + 689");
                if (j == 333 && acc != 1518) fail("worked code after decision 333 not 1 + 494");
                if (j == 335 && acc != 1516) fail("worked code after decision 335 not 1 + 492");
                scripted_step(i, i < 335 ? 6 : 5, acc / LSB, acc % LSB, i < 322, i >= 323);
            end
            $display("LOCK dropped on the 256th repeat; bursts of 16 and a reversal with no mean to code %0d", sw);
        end
    endtask

    // Clock switch hand-over with the ring stalled
    // The reference side may take the filter clock only after the boost side has seen the select
    // fall on two ring edges. With the ring held still from the middle of the locking cycle,
    // boost_en must stay high and the code must stay at 3 + 1023. Once the ring runs again the
    // boost side lets go, the reference side takes over at the second fref edge after (edge 59)
    // and the ring stops at the third. From 4095, decision 59 (UP, the way of the last burst)
    // adds the integral step alone, 4 + 0; DN reverses, - 3 - 80 = 3 + 941; UP reverses,
    // + 1 + 78 = 3 + 1020; DN 3 + 941; UP 3 + 1020; and UP 3 + 1021.
    task automatic run_switch;
        integer i;
        string script;
        integer want_sw [0:7];
        integer want_frac [0:7];
        begin
            script_to_lock();
            #49 ring_hold = 1'b1;
            for (i = 0; i < 8; i = i + 1)
                scripted_step(50 + i, i[0] ? 5 : 6, 3, 1023, 1'b1, 1'b1);
            $display("ring held for 8 cycles: no hand-over, code held");
            #49 ring_hold = 1'b0;
            script = "65656555";
            want_sw = '{3, 3, 4, 3, 3, 3, 3, 3};
            want_frac = '{1023, 1023, 0, 941, 1020, 941, 1020, 1021};
            for (i = 0; i < 8; i = i + 1)
                scripted_step(58 + i, script[i] - "0", want_sw[i], want_frac[i], 1'b1, i < 2);
            $display("hand-over after the ring ran again matched, code %0d", sw);
        end
    endtask

    // Restart in lock, then lock at code 0
    // The first part is the arith run up to the first kick, 3 + 944, and enable drops after 10
    // of the 24 observation edges, when the residue holds ten more additions of 944; the
    // restart must clear it. After the restart, in units (every code is under one LSB, where a
    // pulse is 2 units up to 127):
    //  - Decision 2 has one divider edge (drive 5) in the cycle after the reference domain leaves
    //    reset. UP was held in reset at that edge, so the divider edge comes first: DN, a
    //    reversal against the reset direction, and the burst halves to 8 for decision 3.
    //  - Decision 3 (UP, the first filter step): 8 pulses of 2 give 16. It has no freg edges,
    //    because step 2 leaves the divider at a count of 22 of 31 and an UP window from there
    //    would pass zero, which after a DN decision gives DN. Decision 4 (DN, burst 4) is the
    //    first reversal of the filter, so it records 16 and loads no mean: 8. Then 4 and 0 with
    //    bursts of 2, and UP records 0 and loads mean(0, 16) = 8, plus 2 is 10.
    //  - One pulse a cycle from decision 8, each reversal recording the code before it:
    //    DN mean(10, 0) = 5, DN 3, DN 1, UP mean(1, 10) = 5, DN mean(5, 1) = 3, DN 1,
    //    UP mean(1, 5) = 3, DN mean(3, 1) = 2, UP mean(2, 3) = 2, DN mean(2, 2) = 2, then 2.
    //    The changes at decisions 8, 11, 12, 14, 15, 16, 17 and 18 raise LOCK at edge 18.
    //  - Locked at 2, the reference side steps from decision 21, with an integral step of 1 and
    //    a kick of 32. DN reverses, 2 - 1 - 64 floors at 0; UP reverses, 65; DN reverses, 0;
    //    UP 65; UP 66; DN reverses, 1. The first fraction after the restart, 16 in step 4,
    //    must dither from a residue of 0.
    task automatic run_lowlock;
        string script;
        integer want_frac [0:27];
        integer i;
        begin
            script_to_lock();
            script = "656";
            for (i = 0; i < 3; i = i + 1)
                scripted_step(50 + i, script[i] - "0", 3, 1023, 1'b1, 1'b1);
            drive = 3'd5;
            #(period_ns * 0.51 - 1.0 + 10 * 2.0 + 0.5);
            enable = 1'b0;
            $display("enable dropped in lock at code %0d + 944/1024, cycle %0d", sw, cycles);
            start();
            script = "1151666566656656565656565565";
            want_frac = '{-1, -1, 0, -1, 16, 8, 4, 0, 10, 5, 3, 1, 5, 3, 1, 3, 2, 2, 2, 2,
                          2, 2, 0, 65, 0, 65, 66, 1};
            for (i = 0; i < 28; i = i + 1)
                scripted_step(i, script[i] - "0", 0, want_frac[i], i >= 18, i >= 2 && i < 22);
            $display("restart in lock and lock at 0 matched");
        end
    endtask

    // Play one decision, 1 for UP and 2 for DN, and record it for the monitor
    task automatic decide(input integer d);
        begin
            drive = d;
            @(posedge fref);
            decided[cycles % 8192] = d == 1 ? 1 : -1;
        end
    endtask

    // Alternate decisions until LOCK rises
    task automatic alternate_to_lock(input integer limit);
        integer count;
        begin
            count = 0;
            while (!lock && count < limit) begin
                decide(count % 2 == 0 ? 1 : 2);
                count = count + 1;
            end
            if (!lock) fail("no lock on alternating decisions with the slow ring");
            $display("lock after %0d alternating decisions at code %0d, cycle %0d", count, sw, cycles);
        end
    endtask

    // Slow boost ring, period from +boost_ns
    // A burst of 16 and the synchroniser's latency do not fit in a reference cycle at 6.25 or 7 ns,
    // so each full burst is cut where the ring domain sees the next fref edge. If q ring periods
    // separate the rising ring edges that first sample two fref edges, a cut burst holds q - 1
    // steps: 15 at 6.25 ns, 13 or 14 at 7 ns. Below WHOLE a pulse is a fraction of an LSB and
    // the ports show no step for most pulses, so only bursts from WHOLE on are counted. The run
    // climbs, reverses at full burst, locks,
    // drops LOCK on a long run and locks again, with the burst monitor checking every burst
    // against its decision.
    task automatic run_slow_ring;
        real ring_ns;
        integer fewest;
        integer most;
        integer checked [0:63];
        integer checks;
        integer i;
        integer count;

        begin
            if (!$value$plusargs("boost_ns=%f", ring_ns)) fail("slowring needs +boost_ns");
            if (ring_ns < 2.0 || ring_ns > 20.0) fail("boost_ns outside 2 to 20 ns");
            fewest = $rtoi(period_ns / ring_ns) - 1;
            most = $rtoi($ceil(period_ns / ring_ns)) - 1;
            if (most > 16) most = 16;
            if (fewest > 16) fewest = 16;

            // Put the ring's edges off the 1 ns grid of the fref edges
            #0.37 boost_half = 0.37;
            #0.83 boost_half = ring_ns / 2.0;
            $display("boost ring period %0.3f ns: a full burst holds %0d to %0d steps", ring_ns, fewest, most);

            n = 6'd8;
            drive = 3'd1;
            start();
            checks = 0;

            // Climb at full burst, checking the last 8 cuts, where the pulses are whole LSBs
            for (i = 0; i < 88; i = i + 1) begin
                decide(1);
                if (i >= 80) begin
                    checked[checks] = cycles;
                    checks = checks + 1;
                end
            end
            $display("climbed to code %0d, cycle %0d", sw, cycles);
            if (sw < WHOLE + 16) fail("climb did not reach whole-LSB pulses");

            // Reverse at full burst, then bursts of 8
            decide(2);
            checked[checks] = cycles;
            checks = checks + 1;
            for (i = 0; i < 5; i = i + 1) decide(2);
            $display("fell to code %0d, cycle %0d", sw, cycles);

            alternate_to_lock(40);
            for (i = 0; i < 12; i = i + 1) begin
                decide(i % 2 == 0 ? 2 : 1);
                if (!lock) fail("lock lost with the slow ring");
            end
            if (boost_en) fail("ring still enabled in lock");

            // Long run: LOCK drops and full bursts return
            count = 0;
            while (lock && count < WINDOW + 40) begin
                decide(1);
                count = count + 1;
            end
            if (lock) fail("lock held over a long run");
            for (i = 0; i < 10; i = i + 1) begin
                decide(1);
                if (i >= 5) begin
                    checked[checks] = cycles;
                    checks = checks + 1;
                end
            end
            $display("LOCK dropped, climbed to code %0d, cycle %0d", sw, cycles);
            alternate_to_lock(40);
            decide(1);
            decide(2);

            // Check the cut bursts
            for (i = 0; i < checks; i = i + 1)
                if (burst_count[checked[i] % 8192] < fewest || burst_count[checked[i] % 8192] > most) begin
                    $display("burst of cycle %0d: %0d steps", checked[i], burst_count[checked[i] % 8192]);
                    fail("cut burst of the wrong length");
                end
            $display("%0d bursts, %0d full bursts cut to %0d to %0d steps, latest step %0.3f ns after the next fref edge",
                     bursts, checks, fewest, most, tail_ns);
        end
    endtask

    initial begin
        if (!$value$plusargs("period_ns=%f", period_ns)) period_ns = 100.0;
        if (!$value$plusargs("test=%s", test_name)) test_name = "plant";
        $display("test %0s, fref period %0.1f ns", test_name, period_ns);
        if (test_name == "plant") run_plant();
        else if (test_name == "retarget") run_retarget();
        else if (test_name == "swing") run_swing();
        else if (test_name == "handover") run_handover();
        else if (test_name == "restart") begin
            // Keep the restart script first, because it compares a restart with power-up
            run_restart();
            run_rails();
        end else if (test_name == "window") begin
            run_window();
            run_floor();
        end else if (test_name == "clocks") run_clocks();
        else if (test_name == "arith") run_arith();
        else if (test_name == "switch") run_switch();
        else if (test_name == "lowlock") run_lowlock();
        else if (test_name == "slowring") run_slow_ring();
        else fail("unknown test");
        $display("BENCH PASS");
        $finish;
    end

    // Watchdog
    initial begin
        wait (cycles >= WATCHDOG_CYCLES);
        fail("watchdog");
    end
endmodule
