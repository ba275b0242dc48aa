// =============================================================================
// lock_detect.sv  Lock and loss of lock from ref and div counts
// =============================================================================

`timescale 1ps / 1ps

module lock_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [15:0] count_in,
    output logic        locked
);

    localparam int          WINDOW_CYCLES = 256;
    localparam logic [2:0]  CLEAN_NEEDED  = 3'd4;
    localparam logic signed [7:0] SLIP_LIMIT = 8'sd2;

    logic              armed;
    logic [15:0]       count_last;
    logic [1:0]        delta;
    logic signed [7:0] difference, difference_next;
    logic [7:0]        window;
    logic [2:0]        clean;
    logic              slipped;

    // div_clk stays under twice ref_clk, so a cycle adds at most two edges
    assign delta           = 2'(count_in - count_last);
    assign difference_next = difference + 8'sd1 - $signed({6'b0, delta});
    assign slipped         = (difference_next >= SLIP_LIMIT) || (difference_next <= -SLIP_LIMIT);

    // The last count has no reset, because it is loaded in every cycle and read only
    // with the enable high, which comes thousands of cycles after reset.
    always_ff @(posedge clk) count_last <= count_in;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            armed      <= 1'b0;
            difference <= '0;
            window     <= '0;
            clean      <= '0;
            locked     <= 1'b0;
        end else begin
            // start from the first divided edge seen after the enable
            if (!enable) begin
                armed      <= 1'b0;
                difference <= '0;
                window     <= '0;
                clean      <= '0;
                locked     <= 1'b0;
            end else if (!armed) begin
                if (delta != 2'd0) armed <= 1'b1;
            end else if (slipped) begin
                difference <= '0;
                window     <= '0;
                clean      <= '0;
                locked     <= 1'b0;
            end else begin
                difference <= difference_next;
                window     <= window + 8'd1;
                if (window == 8'(WINDOW_CYCLES - 1)) begin
                    if (clean != CLEAN_NEEDED) clean <= clean + 3'd1;
                    if (clean == CLEAN_NEEDED - 3'd1) locked <= 1'b1;
                end
            end
        end
    end

endmodule
