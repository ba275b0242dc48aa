// =============================================================================
// track.sv  Background centring of vctrl by the fine code
// =============================================================================

`timescale 1ps / 1ps

module track (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       enable,
    input  logic [6:0] fine,
    input  logic       mon_hi,      // synchronised
    input  logic       mon_lo,      // synchronised
    output logic       strobe,
    output logic       step_up,
    output logic       step_down,
    output logic       at_end
);

    localparam logic [11:0] INTERVAL_LAST = 12'd4095;
    localparam logic [6:0]  FINE_TOP      = 7'd127;
    localparam logic [6:0]  FINE_BOTTOM   = 7'd0;

    typedef enum logic [1:0] {WAIT, STROBE, SETTLE, READ} step_t;

    step_t       step;
    logic [11:0] timer;

    // The timer only runs while enabled and keeps its count in between, so the short
    // relocks of a standby refresh add up to a strobe every few refreshes. It wraps
    // at the strobe, which makes the period exactly 4096 enabled cycles. It has no
    // reset, because clear holds it at zero outside lock.
    always_ff @(posedge clk) begin
        if (clear)       timer <= '0;
        else if (enable) timer <= timer + 12'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step      <= WAIT;
            strobe    <= 1'b0;
            step_up   <= 1'b0;
            step_down <= 1'b0;
            at_end    <= 1'b0;
        end else begin
            strobe    <= 1'b0;
            step_up   <= 1'b0;
            step_down <= 1'b0;

            if (clear) begin
                step   <= WAIT;
                at_end <= 1'b0;
            end else if (!enable) begin
                step <= WAIT;
            end else begin
                case (step)
                    WAIT:
                        if (timer == INTERVAL_LAST && !at_end) begin
                            strobe <= 1'b1;
                            step   <= STROBE;
                        end

                    // the monitor decides on the strobe's rise; its latched result
                    // reaches the synchroniser output two cycles after the strobe falls
                    STROBE: step <= SETTLE;
                    SETTLE: step <= READ;

                    READ: begin
                        step <= WAIT;
                        if (mon_hi && !mon_lo) step_up   <= 1'b1;
                        if (mon_lo && !mon_hi) step_down <= 1'b1;
                    end

                    default: step <= WAIT;
                endcase
            end

            // end stop
            if (!clear && (fine == FINE_TOP || fine == FINE_BOTTOM)) at_end <= 1'b1;
        end
    end

endmodule
