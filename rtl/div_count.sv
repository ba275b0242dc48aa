// =============================================================================
// div_count.sv  Divided-clock edge count seen from ref_clk
// =============================================================================

`timescale 1ps / 1ps

module div_count (
    input  logic        div_clk,
    input  logic        div_rst_n,
    input  logic        ref_clk,
    input  logic        rst_n,
    output logic [15:0] count
);

    // counter and Gray copy, div_clk domain
    logic [15:0] binary, binary_next, gray;

    assign binary_next = binary + 16'd1;

    // The binary counter keeps its reset, because an unknown count would stay
    // unknown in simulation. The Gray copy and the snapshot have none, because every reader
    // takes differences of counts made after div_clk has run for a while.
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) binary <= '0;
        else            binary <= binary_next;
    end

    // div_clk may run at up to 1.8 times ref_clk, so the sampled value can move by
    // two between reads. That is safe because each Gray step flips one bit and steps
    // are over 2 ns apart, far more than the skew across the bus.
    always_ff @(posedge div_clk) gray <= binary_next ^ (binary_next >> 1);

    // snapshot into ref_clk
    logic [15:0] gray_sync, decoded;

    sync2 #(.WIDTH(16), .RESET(1'b0)) gray_sync_flops (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (gray),
        .q     (gray_sync)
    );

    for (genvar i = 0; i < 16; i++) begin : gray_decode
        assign decoded[i] = ^(gray_sync >> i);
    end

    always_ff @(posedge ref_clk) count <= decoded;

endmodule
