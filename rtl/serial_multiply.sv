// =============================================================================
// serial_multiply.sv  Shift-and-add multiplier shared by the calibration
// =============================================================================

`timescale 1ps / 1ps

module serial_multiply (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [32:0] multiplicand,
    input  logic [15:0] multiplier,
    output logic        busy,
    output logic        done,
    output logic [48:0] product
);

    localparam logic [4:0] STEPS = 5'd16;

    logic [32:0] held;
    logic [48:0] accumulator;
    logic [33:0] sum;
    logic [4:0]  remaining;

    // one multiplier bit a cycle, low bit first
    assign sum  = {1'b0, accumulator[48:16]} + (accumulator[0] ? {1'b0, held} : 34'd0);
    assign busy = remaining != '0;

    // control
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remaining <= '0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remaining <= STEPS;
            end else if (busy) begin
                remaining <= remaining - 5'd1;
                if (remaining == 5'd1) done <= 1'b1;
            end
        end
    end

    // Operands and product have no reset, because start loads the operands and no
    // reader takes the product before the first done. The product changes only at
    // done, so a reader may take it at any time after that.
    always_ff @(posedge clk) begin
        if (start) begin
            held        <= multiplicand;
            accumulator <= {33'b0, multiplier};
        end else if (busy) begin
            accumulator <= {sum, accumulator[15:1]};
            if (remaining == 5'd1) product <= {sum, accumulator[15:1]};
        end
    end

endmodule
