// DLDO controller trace testbench
`timescale 1ns/1ps

`ifndef DLDO_FRACTION_BITS
`include "dldo_ctrl_loop.vh"
`endif

// Loop settings, the generated ones unless overridden with -D
`ifndef TRACE_F
`define TRACE_F `DLDO_FRACTION_BITS
`endif
`ifndef TRACE_I
`define TRACE_I `DLDO_INTEGRAL
`endif
`ifndef TRACE_I_SHIFT
`define TRACE_I_SHIFT `DLDO_INTEGRAL_SHIFT
`endif
`ifndef TRACE_P
`define TRACE_P `DLDO_KICK
`endif
`ifndef TRACE_P_SHIFT
`define TRACE_P_SHIFT `DLDO_KICK_SHIFT
`endif
`ifndef TRACE_B
`define TRACE_B `DLDO_PULSE
`endif
`ifndef TRACE_B_SHIFT
`define TRACE_B_SHIFT `DLDO_PULSE_SHIFT
`endif
`ifndef TRACE_WINDOW
`define TRACE_WINDOW `DLDO_WINDOW
`endif
`ifndef TRACE_LOCK_CHANGES
`define TRACE_LOCK_CHANGES `DLDO_LOCK_CHANGES
`endif

module dldo_ctrl_trace_tb;
    localparam real PERIOD_NS = 100.0;
    localparam int MAX_CYCLES = 5000;
    localparam int MOST_EARLY = 11;
    localparam int MOST_LATE = 20;

    reg        fref = 1'b0;
    reg        freg = 1'b0;
    reg        fboost = 1'b0;
    reg  [5:0] n = 6'd12;
    reg        enable = 1'b1;
    wire [9:0] sw;
    wire       swd;
    wire       lock;
    wire       boost_en;

    dldo_ctrl #(
        .F(`TRACE_F), .I(`TRACE_I), .I_SHIFT(`TRACE_I_SHIFT), .P(`TRACE_P), .P_SHIFT(`TRACE_P_SHIFT),
        .B(`TRACE_B), .B_SHIFT(`TRACE_B_SHIFT), .WINDOW(`TRACE_WINDOW), .LOCK_CHANGES(`TRACE_LOCK_CHANGES)
    ) dut (
        .fref(fref), .freg(freg), .fboost(fboost), .n(n), .enable(enable),
        .sw(sw), .swd(swd), .lock(lock), .boost_en(boost_en)
    );

    real     ring_ns = 2.0;
    real     phase_ns = 0.37;
    real     sample_ns;
    realtime edge_time;
    string   stimulus;
    string   line;
    string   extra;
    string   bits = "";
    integer  file;
    integer  status;
    integer  early;
    integer  late;
    integer  ratio;
    integer  cycle = 0;
    integer  steps = 0;
    integer  pulses = 0;

    task automatic fail(input string what);
        begin
            $display("TRACE FAIL: %0s at cycle %0d", what, cycle);
            $finish;
        end
    endtask

    // Reference clock, rising at 50 ns and every 100 ns after
    always begin
        #(PERIOD_NS / 2.0) fref = 1'b1;
        #(PERIOD_NS / 2.0) fref = 1'b0;
    end

    // Filter clock edges between two samples
    always @(posedge dut.filter_clock) steps = steps + 1;

    // One FDIV edge at the 2 ns bound; swd is recorded half a period after it
    task automatic fdiv_edge;
        begin
            freg = 1'b1;
            #0.5;
            bits = {bits, swd ? "1" : "0"};
            if (swd) pulses = pulses + 1;
            #0.5 freg = 1'b0;
            #1.0;
        end
    endtask

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus)) fail("no +stimulus");
        if (!$value$plusargs("boost_ns=%f", ring_ns)) ring_ns = 2.0;
        if (!$value$plusargs("phase_ns=%f", phase_ns)) phase_ns = 0.37;
        if ($value$plusargs("n=%d", ratio)) n = ratio;
        // Sample after the tail of a cut burst (two ring periods) and before the next burst
        // (three), and keep clear of the early FDIV edges from 0.25 of the cycle.
        sample_ns = 2.5 * ring_ns;
        if (ring_ns < 1.0 || sample_ns > 0.25 * PERIOD_NS - 1.0) fail("boost_ns outside 1 to 9.6 ns");
        if (phase_ns <= 0.0 || phase_ns >= ring_ns) fail("phase_ns outside the ring period");
        file = $fopen(stimulus, "r");
        if (file == 0) fail("stimulus file not readable");
        $display("TRACE RING %0.4f %0.4f N %0d", ring_ns, phase_ns, n);
        $display("TRACE SETTINGS %0d %0d %0d %0d %0d %0d %0d %0d %0d", dut.F, dut.I, dut.I_SHIFT, dut.P, dut.P_SHIFT,
                 dut.B, dut.B_SHIFT, dut.WINDOW, dut.LOCK_CHANGES);

        // Boost ring on a free-running grid from phase_ns, gated at its rising edges by boost_en
        fork
            begin
                #(phase_ns);
                forever begin
                    if (boost_en === 1'b1) fboost = 1'b1;
                    #(ring_ns / 2.0) fboost = 1'b0;
                    #(ring_ns / 2.0);
                end
            end
        join_none

        // Start as the plant bench does: enable low for two cycles, raised a quarter cycle after an edge
        #10 enable = 1'b0;
        repeat (2) @(posedge fref);
        #(PERIOD_NS / 4.0) enable = 1'b1;

        forever begin
            @(posedge fref);
            edge_time = $realtime;
            if (cycle == 0) $display("TRACE EDGE0 %0.4f", edge_time);
            status = $fgets(line, file);
            if (status != 0) status = $sscanf(line, "%d %d %s", early, late, extra);

            // Print edge k's decision, LOCK and boost_en with cycle k - 1's accumulator, steps and swd
            #(sample_ns);
            if (bits.len() == 0) bits = "-";
            $display("TRACE %0d %0b %0b %0b %0d %0d %0d %0d %0s", cycle, lock, boost_en, dut.decision,
                     sw, dut.acc, steps, pulses, bits);
            steps = 0;
            pulses = 0;
            bits = "";
            if (status == 0) begin
                $display("TRACE END %0d", cycle);
                $finish;
            end
            if (status != 2 || $isunknown(early) || $isunknown(late)) fail("stimulus line not two counts");
            if (early < 0 || early > MOST_EARLY || late < 0 || late > MOST_LATE) fail("edge count out of range");
            if (cycle >= MAX_CYCLES) fail("more than MAX_CYCLES cycles");

            // Early edges come before the step at the fref fall, late ones after it
            #(edge_time + 0.25 * PERIOD_NS - $realtime);
            repeat (early) fdiv_edge();
            #(edge_time + 0.55 * PERIOD_NS - $realtime);
            repeat (late) fdiv_edge();
            cycle = cycle + 1;
        end
    end
endmodule
