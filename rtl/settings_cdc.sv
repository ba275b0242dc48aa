// =============================================================================
// settings_cdc.sv  Toggle handshake of settings into div_clk
// =============================================================================

`timescale 1ps / 1ps

module settings_cdc #(
    parameter int               WIDTH       = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] data_in,
    input  logic             div_clk,
    input  logic             div_rst_n,
    output logic [WIDTH-1:0] data_out
);

    // send side: the shadow holds still from a toggle of request until its acknowledge
    logic [WIDTH-1:0] shadow;
    logic             request, acknowledge_sync;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            shadow  <= RESET_VALUE;
            request <= 1'b0;
        end else if (request == acknowledge_sync && data_in != shadow) begin
            shadow  <= data_in;
            request <= ~request;
        end
    end

    // receive side
    logic request_sync, acknowledge;

    sync2 request_flops (
        .clk   (div_clk),
        .rst_n (div_rst_n),
        .d     (request),
        .q     (request_sync)
    );

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            data_out    <= RESET_VALUE;
            acknowledge <= 1'b0;
        end else if (request_sync != acknowledge) begin
            data_out    <= shadow;
            acknowledge <= request_sync;
        end
    end

    sync2 acknowledge_flops (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (acknowledge),
        .q     (acknowledge_sync)
    );

endmodule
