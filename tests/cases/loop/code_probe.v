// Code probe for the d_cosim boundary

module code_probe (
    input  wire       fref,
    input  wire [5:0] n,
    output wire [9:0] sw,
    output wire       swd
);
    // Put n on the upper bits and a fixed pattern on the lower ones
    assign sw = {n, 4'b0011};
    assign swd = fref;
endmodule
