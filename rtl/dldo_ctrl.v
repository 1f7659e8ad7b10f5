// DLDO loop controller

`include "dldo_ctrl_loop.vh"

module dldo_ctrl #(
    parameter F = `DLDO_FRACTION_BITS,
    parameter I = `DLDO_INTEGRAL,
    parameter I_SHIFT = `DLDO_INTEGRAL_SHIFT,
    parameter P = `DLDO_KICK,
    parameter P_SHIFT = `DLDO_KICK_SHIFT,
    parameter B = `DLDO_PULSE,
    parameter B_SHIFT = `DLDO_PULSE_SHIFT,
    parameter WINDOW = `DLDO_WINDOW,
    parameter LOCK_CHANGES = `DLDO_LOCK_CHANGES
) (
    input  wire       fref,
    input  wire       freg,
    input  wire       fboost,
    input  wire [5:0] n,
    input  wire       enable,
    output wire [9:0] sw,
    output reg        swd,
    output wire       lock,
    output reg        boost_en
);
    localparam W = 10 + F;
    localparam [W-1:0] FULL = {W{1'b1}};
    localparam [W-1:0] LSB = 1 << F;

    // Reset release per domain
    wire ref_released;
    wire reg_released;
    wire boost_released;
    dldo_sync u_ref_reset (.clock(fref), .reset(~enable), .data(1'b1), .synced(ref_released));
    dldo_sync u_reg_reset (.clock(freg), .reset(~enable), .data(1'b1), .synced(reg_released));
    dldo_sync u_boost_reset (.clock(fboost), .reset(~enable), .data(1'b1), .synced(boost_released));
    wire ref_reset = ~ref_released;
    wire reg_reset = ~reg_released;
    wire boost_reset = ~boost_released;

    // Divider
    // freg is F_REG after the level shifter's divide-by-2, so the divider counts N/2 of its edges.
    // N is even, and bit 0 of n is not used.
    wire [4:0] half = n[5:1];
    reg  [4:0] count;
    reg        divided;
    always @(posedge freg or posedge reg_reset)
        if (reg_reset) begin
            count   <= 5'd0;
            divided <= 1'b0;
        end else begin
            count   <= (count + 5'd1 >= half) ? 5'd0 : count + 5'd1;
            divided <= (count == 5'd0);
        end

    // Tri-state PFD
    // The clear is the PFD's own reset loop, so up and dn never stay high together.
    reg  up;
    reg  dn;
    wire pfd_clear = (up & dn) | ref_reset;
    always @(posedge fref or posedge pfd_clear)
        if (pfd_clear) up <= 1'b0;
        else up <= 1'b1;
    always @(posedge divided or posedge pfd_clear)
        if (pfd_clear) dn <= 1'b0;
        else dn <= 1'b1;

    // Arbiter and lock detector
    // dn is sampled on the fref edge before the clear acts: a pending divider edge means DN.
    reg       decision;
    reg [2:0] burst_exp;
    reg [7:0] run;
    reg [7:0] window;
    reg [3:0] changes;
    reg       lock_q;
    wire      next_up = ~dn;
    wire      reversal = next_up != decision;
    wire      long_run = ~reversal & (run == WINDOW);
    wire      counting = (burst_exp == 3'd0) & ~lock_q;
    always @(posedge fref or posedge ref_reset)
        if (ref_reset) begin
            decision  <= 1'b1;
            burst_exp <= 3'd4;
            run       <= 8'd0;
            window    <= 8'd0;
            changes   <= 4'd0;
            lock_q    <= 1'b0;
        end else begin
            decision <= next_up;
            run <= reversal ? 8'd0 : (long_run ? run : run + 8'd1);

            if (long_run) burst_exp <= 3'd4;
            else if (reversal && burst_exp != 3'd0) burst_exp <= burst_exp - 3'd1;

            if (long_run || !counting || window == WINDOW) begin
                window  <= 8'd0;
                changes <= 4'd0;
            end else begin
                window <= window + 8'd1;
                if (reversal) changes <= changes + 4'd1;
            end

            if (long_run) lock_q <= 1'b0;
            else if (counting && reversal && changes == LOCK_CHANGES - 1) lock_q <= 1'b1;
        end
    assign lock = lock_q;

    // Hand-over between boost and reference
    reg       select_boost;
    reg [4:0] burst_size;
    reg       ref_on;
    reg       boost_on;
    always @(posedge fref or posedge ref_reset)
        if (ref_reset) begin
            select_boost <= 1'b1;
            boost_en     <= 1'b0;
            burst_size   <= 5'd0;
        end else begin
            select_boost <= ~lock_q & (select_boost | boost_en);
            boost_en     <= ~lock_q | ~ref_on;
            burst_size   <= (~lock_q & select_boost & ~ref_on & boost_en) ? (5'd1 << burst_exp) : 5'd0;
        end

    // Glitch-free clock switch
    // The reference side runs on ~fref, so lock-mode filter steps fall mid-cycle, clear of the decision edge.
    reg ref_meta;
    reg boost_meta;
    always @(posedge fref or posedge ref_reset)
        if (ref_reset) {ref_meta, ref_on} <= 2'b00;
        else {ref_meta, ref_on} <= {~select_boost & ~boost_on, ref_meta};
    always @(negedge fboost or posedge boost_reset)
        if (boost_reset) {boost_meta, boost_on} <= 2'b00;
        else {boost_meta, boost_on} <= {select_boost & ~ref_on, boost_meta};

    // Burst counter
    // At the slowest ring (6.25 ns), 16 pulses and the synchroniser's latency overrun a reference
    // cycle. A burst still running when this domain sees the next fref edge is cut on the falling
    // ring edge that sees it, which also takes the next burst's direction. Pulses between the fref
    // edge and that point keep the old direction, and the next burst starts one ring period later.
    wire      ref_seen;
    reg       ref_last;
    reg [4:0] pulses;
    reg       gate;
    reg       burst_up;
    wire      ref_rise = ref_seen & ~ref_last;
    dldo_sync u_ref_edge (.clock(fboost), .reset(boost_reset), .data(fref), .synced(ref_seen));
    always @(posedge fboost or posedge boost_reset)
        if (boost_reset) begin
            ref_last <= 1'b0;
            pulses   <= 5'd0;
        end else begin
            ref_last <= ref_seen;
            if (ref_rise) pulses <= burst_size;
            else if (pulses != 5'd0) pulses <= pulses - 5'd1;
        end
    always @(negedge fboost or posedge boost_reset)
        if (boost_reset) gate <= 1'b0;
        else gate <= (pulses != 5'd0) & ~ref_rise;

    // Hold the direction for the whole burst
    // No reset: every burst loads it on the falling edge before pulses loads.
    always @(negedge fboost)
        if (ref_rise) burst_up <= decision;

    wire filter_clock = (~fref & ref_on) | (fboost & gate & boost_on);

    // Loop filter
    // Steps scale with the code, because VREG moves less per LSB the more devices are on. In lock the
    // kick is taken in velocity form, twice the kick with the integral step at each reversal, so the code
    // itself is the accumulator. Burst pulses are at most one LSB, and the mean at a reversal keeps the
    // fraction, since at no load the lock code is under one LSB.
    reg  [W-1:0] acc;
    reg          last_down;
    reg  [W-1:0] reversal_acc;
    reg          reversal_seen;
    wire [W-1:0] integral = (acc >> I_SHIFT) | I;
    wire [W-1:0] kick = (acc >> P_SHIFT) | P;
    wire [W-1:0] pulse = (acc >= (LSB << B_SHIFT)) ? LSB : ((acc >> B_SHIFT) | B);
    wire         rising = ref_on ? decision : burst_up;
    wire         reversal_step = rising == last_down;
    wire [W-1:0] step = ref_on ? (reversal_step ? integral + (kick << 1) : integral) : pulse;

    // Step with one adder, saturating at both ends
    wire [W:0]   moved = rising ? {1'b0, acc} + {1'b0, step} : {1'b0, acc} - {1'b0, step};
    wire [W-1:0] stepped = moved[W] ? (rising ? FULL : {W{1'b0}}) : moved[W-1:0];
    wire [W:0]   mean = {1'b0, acc} + {1'b0, reversal_acc};
    wire         reload = ~ref_on & reversal_step & reversal_seen;
    wire [W-1:0] acc_next = reload ? mean[W:1] : stepped;

    // The filter clock is stopped in reset, and a reset already high at time zero gives these
    // flops no edge in simulation. Their reset values are all zero, so power-up matches a restart.
    always @(posedge filter_clock or posedge ref_reset)
        if (ref_reset) begin
            acc           <= {W{1'b0}};
            last_down     <= 1'b0;
            reversal_acc  <= {W{1'b0}};
            reversal_seen <= 1'b0;
        end else begin
            acc       <= acc_next;
            last_down <= ~rising;
            if (ref_on) reversal_seen <= 1'b0;
            else if (reversal_step) begin
                reversal_acc  <= acc;
                reversal_seen <= 1'b1;
            end
        end
    assign sw = acc[W-1:F];

    // Sigma-delta dither at F_REG / 2
    reg  [F-1:0] residue;
    wire [F:0]   residue_sum = {1'b0, residue} + {1'b0, acc[F-1:0]};
    always @(posedge freg or posedge reg_reset)
        if (reg_reset) begin
            residue <= {F{1'b0}};
            swd     <= 1'b0;
        end else begin
            residue <= residue_sum[F-1:0];
            swd     <= residue_sum[F];
        end
endmodule
