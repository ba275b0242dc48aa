// =============================================================================
// mash2.sv  Second-order MASH 1-1 modulator with M/S split
// =============================================================================

`timescale 1ps / 1ps

module mash2 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [4:0]  n_int,
    input  logic [23:0] frac,
    output logic [2:0]  m,
    output logic [1:0]  s
);

    logic [23:0] acc1, acc2;
    logic        carry2_last;

    // first stage
    logic [24:0] sum1;
    assign sum1 = {1'b0, acc1} + {1'b0, frac};

    // second stage adds the first stage's new residue, so its carry
    // needs only one differentiation to cancel the first-stage error
    logic [24:0] sum2;
    assign sum2 = {1'b0, acc2} + {1'b0, sum1[23:0]};

    // ratio n_int + c1 + c2 - c2[n-1], from n_int - 1 to n_int + 2
    logic signed [6:0] ratio;
    assign ratio = $signed({2'b00, n_int})
                 + $signed({6'b0, sum1[24]})
                 + $signed({6'b0, sum2[24]})
                 - $signed({6'b0, carry2_last});

    // reset holds ratio 20, the calibration ratio, whatever n_int is
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1        <= '0;
            acc2        <= '0;
            carry2_last <= 1'b0;
            m           <= 3'd5;
            s           <= 2'd0;
        end else if (en) begin
            acc1        <= sum1[23:0];
            acc2        <= sum2[23:0];
            carry2_last <= sum2[24];
            m           <= ratio[4:2];
            s           <= ratio[1:0];
        end
    end

endmodule
