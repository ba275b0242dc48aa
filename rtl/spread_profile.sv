// =============================================================================
// spread_profile.sv  Triangular down-spread of the ratio word
// =============================================================================

`timescale 1ps / 1ps

module spread_profile (
    input  logic        clk,            // div_clk
    input  logic        rst_n,
    input  logic        run,            // modulator running, synchronous
    input  logic        enable,
    input  logic [28:0] word,           // N_INT.FRAC
    input  logic [16:0] step,           // offset step, 2^-8 of a word LSB
    output logic [4:0]  n_int,
    output logic [23:0] frac
);

    localparam logic [12:0] HALF_PERIOD = 13'd4000;
    localparam logic [12:0] PERIOD_LAST = 13'd7999;

    logic        active;
    logic [12:0] phase;
    logic [28:0] offset;                // 2^-8 of a word LSB
    logic [28:0] offset_up, offset_down;
    logic [28:0] word_out;

    assign offset_up   = offset + {12'b0, step};
    assign offset_down = (offset > {12'b0, step}) ? offset - {12'b0, step} : '0;
    assign word_out    = word - (offset >> 8);

    // A profile starts only from zero offset, and one that is switched off climbs
    // back to zero at its own slope, so neither edge steps the frequency.
    //
    // No flop here has a reset. run is low from reset to LOCK_WAIT and div_clk runs
    // from START, so the profile is cleared and n_int and frac are loaded long
    // before mash2 leaves its own reset. div_clk stops while rst_n is low, so these
    // flops could not take a synchronous reset from it.
    always_ff @(posedge clk) begin
        if (!run) begin
            active <= 1'b0;
            phase  <= '0;
            offset <= '0;
        end else if (!active) begin
            phase  <= '0;
            offset <= offset_down;
            if (enable && offset == '0) active <= 1'b1;
        end else begin
            if (!enable) active <= 1'b0;
            if (phase == PERIOD_LAST) begin
                phase  <= '0;
                offset <= '0;
            end else begin
                phase  <= phase + 13'd1;
                offset <= (phase < HALF_PERIOD) ? offset_up : offset_down;
            end
        end
    end

    always_ff @(posedge clk) {n_int, frac} <= word_out;

endmodule
