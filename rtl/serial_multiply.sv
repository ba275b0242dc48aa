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

    // product changes only at done, so a reader may take it at any time
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held        <= '0;
            accumulator <= '0;
            remaining   <= '0;
            done        <= 1'b0;
            product     <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                held        <= multiplicand;
                accumulator <= {33'b0, multiplier};
                remaining   <= STEPS;
            end else if (busy) begin
                accumulator <= {sum, accumulator[15:1]};
                remaining   <= remaining - 5'd1;
                if (remaining == 5'd1) begin
                    product <= {sum, accumulator[15:1]};
                    done    <= 1'b1;
                end
            end
        end
    end

endmodule
