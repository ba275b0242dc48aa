// =============================================================================
// mash2_cosim.sv  mash2 wrapped for ngspice d_cosim
// =============================================================================

`timescale 1ps / 1ps

// d_cosim passes one input and one output vector, most significant bit first:
// control = {clk, rst_n}, ratio = {m2, m1, m0, s1, s0}.
module mash2_cosim #(
    parameter int N_INT = 19,
    parameter int FRAC  = 6207570
) (
    input  wire [1:0] control,
    output wire [4:0] ratio
);

    mash2 modulator (
        .clk   (control[1]),
        .rst_n (control[0]),
        .en    (1'b1),
        .n_int (N_INT[4:0]),
        .frac  (FRAC[23:0]),
        .m     (ratio[4:2]),
        .s     (ratio[1:0])
    );

endmodule
