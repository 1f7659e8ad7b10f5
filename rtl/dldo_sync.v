// Two-flop synchroniser

module dldo_sync #(
    parameter RESET_VALUE = 1'b0
) (
    input  wire clock,
    input  wire reset,
    input  wire data,
    output wire synced
);
    reg first;
    reg second;

    always @(posedge clock or posedge reset)
        if (reset) begin
            first  <= RESET_VALUE;
            second <= RESET_VALUE;
        end else begin
            first  <= data;
            second <= first;
        end

    assign synced = second;
endmodule
