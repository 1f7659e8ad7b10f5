// DLDO controller testbench
`timescale 1ns/1ps

module dldo_ctrl_tb;
    localparam int P = 16;
    localparam int WATCHDOG_CYCLES = 1500;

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

    integer cycles = 0;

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
        #(period_ns / 2.0) fref = 1'b0;
    end

    // Boost ring, which runs only while enabled
    real boost_half = 1.0;
    always begin
        if (boost_en) begin
            #(boost_half) fboost = 1'b1;
            #(boost_half) fboost = 1'b0;
        end else begin
            #(boost_half);
        end
    end

    // Plant: array table, replica and output capacitor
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
            #(500.0 / replica_mhz(vreg)) freg = ~freg;
        end else begin
            #(step_ns);
        end
    end

    // Direct decision drive
    // A DN cycle needs two divider edges: the first clears the pending UP, the second sets DN.
    // Drive 4 gives exactly four freg edges, which with n = 2 shows when the divider leaves reset.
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

    task automatic wait_cycles(input integer count);
        repeat (count) @(posedge fref);
    endtask

    task automatic start;
        begin
            #1 enable = 1'b0;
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

    // Plant lock within 2P + 2 LSB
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
            $display("lock at cycle %0d (%0d after start), code %0d, target %0.1f, vreg %0.3f V",
                     cycles, cycles - start_cycle, sw, target, vreg);
            $display("FIGURE cycles %0d", cycles - start_cycle);
            if (error > 2.0 * P / 32.0 + 2.0) fail("code too far from the target at lock");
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

    // Boost climb of a set burst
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
            hold_lock(256);
        end
    endtask

    task automatic run_retarget;
        begin
            plant_on = 1'b1;
            start();
            lock_to_plant(n, 600);
            hold_lock(40);
            n = 6'd16;
            $display("n changed to 16 at cycle %0d", cycles);
            while (lock) @(posedge fref);
            $display("lock dropped at cycle %0d", cycles);
            lock_to_plant(n, 800);
            hold_lock(64);
            n = 6'd9;
            $display("n changed to 9 at cycle %0d", cycles);
            while (lock) @(posedge fref);
            lock_to_plant(n, 800);
            hold_lock(64);
        end
    endtask

    // Swing pattern: runs of 20 equal decisions, reversing at full burst
    task automatic run_swing;
        integer turn;
        begin
            n = 6'd8;
            drive = 3'd1;
            start();
            for (turn = 0; turn < 25; turn = turn + 1) begin
                if (turn > 0) drive = turn[0] ? 3'd2 : 3'd1;
                repeat (20) begin
                    @(posedge fref);
                    if (lock) fail("lock rose on the boost swing");
                end
            end
            $display("no lock after 24 reversals, code %0d", sw);
        end
    endtask

    // Lock and unlock by decisions, over ring phases
    task automatic run_handover;
        integer phase;
        integer count;
        begin
            n = 6'd8;
            start();
            for (phase = 0; phase < 17; phase = phase + 1) begin
                drive = phase[0] ? 3'd2 : 3'd1;
                if (phase == 0) expect_climb(16, 24);
                else begin
                    count = 0;
                    while (lock && count < 40) begin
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
        begin
            n = 6'd8;
            start();
            drive = 3'd0;
            expect_climb(16, 8);
            count = 0;
            while (sw != 10'd1023 && count < 100) begin
                @(posedge fref);
                count = count + 1;
            end
            if (sw != 10'd1023) fail("no climb to full scale without divider edges");
            wait_cycles(40);
            if (sw != 10'd1023 || lock) fail("full scale not held");
            $display("full scale held at cycle %0d", cycles);
            drive = 3'd3;
            wait_cycles(100);
            if (sw != 10'd0) fail("no fall to zero with a fast divider");
            // Check on every divider edge, so a single dither pulse is seen
            count = cycles;
            while (cycles < count + 40) begin
                @(negedge freg);
                if (sw != 10'd0 || swd != 1'b0) fail("zero not held");
            end
            $display("zero held at cycle %0d", cycles);
            drive = 3'd0;
            expect_climb(8, 3);
            enable = 1'b0;
            #1;
            if (sw != 10'd0 || lock) fail("enable low does not clear the code");
            wait_cycles(3);
            enable = 1'b1;
            expect_climb(16, 6);
            drive = 3'd3;
            wait_cycles(1);
            expect_climb(-8, 2);
            $display("first reversal after restart steps by the halved burst");
        end
    endtask

    // Decision script, one drive code per reference cycle
    // Mode 1 records the outputs after every edge and mode 2 compares them with the record.
    reg [9:0] trace_sw [0:63];
    reg [2:0] trace_flags [0:63];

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
            script = "111111411112221121211222";
            n = 6'd2;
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

    // Lock detector window bound
    // After four reversals the detector counts, and eight changes within 32 cycles give lock.
    task automatic run_window;
        string lead;
        string changes;
        begin
            lead = "111112121111";
            changes = "2222111122221111222211112222";
            n = 6'd8;
            drive = 3'd1;
            start();
            play({lead, changes, "2"}, 0);
            if (lock) fail("lock before the eighth change");
            play("1", 0);
            if (lock) fail("lock with the eighth change past the window");
            $display("eighth change one cycle past the window: no lock");
            start();
            play({lead, changes}, 0);
            if (lock) fail("lock before the eighth change");
            play("1", 0);
            if (!lock) fail("no lock with the eighth change on the last window cycle");
            $display("eighth change on the last window cycle: lock at cycle %0d", cycles);
        end
    endtask

    // Accumulator floor at burst size 1
    // One pulse of 32 per cycle must step the code down by exactly one LSB all the way to zero.
    task automatic run_floor;
        integer last;
        integer count;
        begin
            n = 6'd8;
            drive = 3'd1;
            start();
            play("11111212122", 0);
            $display("burst size 1 reached at code %0d", sw);
            last = sw;
            count = 0;
            while (count < 26) begin
                @(posedge fref);
                #1;
                if (sw != (last > 0 ? last - 1 : 0)) begin
                    $display("code %0d after %0d", sw, last);
                    fail("fall to the floor not in single steps");
                end
                last = sw;
                count = count + 1;
            end
            if (sw != 10'd0 || lock) fail("floor not reached");
            $display("stepped down to zero and held, cycle %0d", cycles);
        end
    endtask

    // Lock and unlock at several ring speeds and lock instants
    // Filter clocks are seen at the ports as code steps, 16 per cycle in a full burst and at
    // most one LSB per cycle on the reference.
    task automatic run_clocks;
        integer phase;
        integer i;
        integer last;
        integer moved;
        integer full;
        integer locked;
        begin
            n = 6'd8;
            drive = 3'd1;
            start();
            for (phase = 0; phase < 8; phase = phase + 1) begin
                boost_half = 1.0 + phase / 7.0;
                full = 0;
                locked = 0;
                for (i = 0; i < 60; i = i + 1) begin
                    if (i >= 6 + phase % 3 && i < 30) drive = drive == 3'd1 ? 3'd2 : 3'd1;
                    else drive = 3'd1;
                    last = sw;
                    @(posedge fref);
                    #1;
                    moved = sw - last;
                    if (moved < 0) moved = -moved;
                    if (moved == 16) full = full + 1;
                    if (lock && !boost_en) begin
                        locked = locked + 1;
                        if (moved > 1) begin
                            $display("phase %0d cycle %0d: code moved %0d while locked", phase, i, moved);
                            fail("more than one filter step per locked cycle");
                        end
                    end
                end
                $display("phase %0d: full bursts %0d, locked cycles %0d", phase, full, locked);
                if (full == 0 || locked < 30) fail("hand-over pattern wrong");
            end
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
        else if (test_name == "rails") run_rails();
        else if (test_name == "restart") run_restart();
        else if (test_name == "window") run_window();
        else if (test_name == "floor") run_floor();
        else if (test_name == "clocks") run_clocks();
        else fail("unknown test");
        $display("BENCH PASS");
        $finish;
    end

    // Watchdog
    initial begin
        wait (cycles >= WATCHDOG_CYCLES * 4);
        fail("watchdog");
    end
endmodule
