// =============================================================================
// band_search.sv  Coarse, band and fine search at the middle preset
// =============================================================================

`timescale 1ps / 1ps

module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [15:0] gate_cycles,
    input  logic [43:0] target,         // gate_cycles x N_INT.FRAC, 24 fraction bits
    input  logic [15:0] count_in,
    input  logic        step_up,
    input  logic        step_down,
    output logic [1:0]  coarse,
    output logic [4:0]  band,
    output logic [6:0]  fine,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [3:0]  fail_cause
);

    localparam logic [16:0] SETTLE_CYCLES = 17'd16;
    localparam logic [3:0]  CAUSE_ABOVE   = 4'd1;
    localparam logic [3:0]  CAUSE_BELOW   = 4'd2;

    typedef enum logic [3:0] {
        IDLE, COARSE, BAND_SAR, BAND_LOW, BAND_HIGH, FINE_SAR, FINE_LOW, FINE_HIGH
    } step_t;

    step_t step;

    // probe
    logic        probe_start, probe_done;
    logic [15:0] probe_count;

    gate_count probe (
        .clk           (clk),
        .rst_n         (rst_n),
        .start         (probe_start),
        .abort         (abort),
        .settle_cycles (SETTLE_CYCLES),
        .gate_cycles   (gate_cycles),
        .count_in      (count_in),
        .done          (probe_done),
        .result        (probe_count)
    );

    // error against the target, scaled by 20 x 2^24 (the calibration ratio)
    logic signed [46:0] error;
    logic        [46:0] magnitude, magnitude_low;
    logic        [20:0] count_x20;

    assign count_x20 = {probe_count, 4'b0} + {2'b0, probe_count, 2'b0};
    assign error     = $signed({2'b0, count_x20, 24'b0}) - $signed({3'b0, target});
    assign magnitude = error[46] ? 47'(-error) : 47'(error);

    // search
    logic [6:0] mask, result;
    logic [6:0] result_next, mask_next;

    assign mask_next = mask >> 1;

    always_comb begin
        result_next = result;
        if (step == BAND_SAR && error <= 0) result_next = {2'b0, band};
        if (step == FINE_SAR && error <= 0) result_next = fine;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step        <= IDLE;
            coarse      <= 2'd0;
            band        <= 5'd31;
            fine        <= 7'd64;
            probe_start <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else begin
            probe_start <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;

            // centring steps from track, only outside a search
            if (abort || step == IDLE) begin
                if (step_up && fine != 7'd127)      fine <= fine + 7'd1;
                else if (step_down && fine != 7'd0) fine <= fine - 7'd1;
            end

            if (abort) begin
                step <= IDLE;
            end else case (step)
                IDLE:
                    if (start) begin
                        coarse      <= 2'd0;
                        band        <= 5'd31;
                        fine        <= 7'd64;
                        probe_start <= 1'b1;
                        step        <= COARSE;
                    end

                // lowest coarse whose top band is above the target
                COARSE:
                    if (probe_done) begin
                        if (error > 0) begin
                            band        <= 5'd16;
                            probe_start <= 1'b1;
                            step        <= BAND_SAR;
                        end else if (coarse == 2'd3) begin
                            fail <= 1'b1;
                            step <= IDLE;
                        end else begin
                            coarse      <= coarse + 2'd1;
                            probe_start <= 1'b1;
                        end
                    end

                // highest band at or below the target
                BAND_SAR:
                    if (probe_done) begin
                        band        <= result_next[4:0] | mask_next[4:0];
                        probe_start <= 1'b1;
                        if (mask_next == '0) step <= BAND_LOW;
                    end

                // the band found and the one above: keep the nearer
                BAND_LOW:
                    if (probe_done) begin
                        if (band == 5'd0 && coarse == 2'd0 && error > 0) begin
                            fail <= 1'b1;
                            step <= IDLE;
                        end else if (band == 5'd31) begin
                            fine        <= 7'd64;
                            probe_start <= 1'b1;
                            step        <= FINE_SAR;
                        end else begin
                            band        <= band + 5'd1;
                            probe_start <= 1'b1;
                            step        <= BAND_HIGH;
                        end
                    end

                BAND_HIGH:
                    if (probe_done) begin
                        if (magnitude >= magnitude_low) band <= band - 5'd1;
                        fine        <= 7'd64;
                        probe_start <= 1'b1;
                        step        <= FINE_SAR;
                    end

                // highest fine code at or below the target
                FINE_SAR:
                    if (probe_done) begin
                        fine        <= result_next | mask_next;
                        probe_start <= 1'b1;
                        if (mask_next == '0) step <= FINE_LOW;
                    end

                FINE_LOW:
                    if (probe_done) begin
                        if (fine == 7'd127) begin
                            done <= 1'b1;
                            step <= IDLE;
                        end else begin
                            fine        <= fine + 7'd1;
                            probe_start <= 1'b1;
                            step        <= FINE_HIGH;
                        end
                    end

                FINE_HIGH:
                    if (probe_done) begin
                        if (magnitude >= magnitude_low) fine <= fine - 7'd1;
                        done <= 1'b1;
                        step <= IDLE;
                    end

                default: step <= IDLE;
            endcase
        end
    end

    // Search registers and the fail cause have no reset, because each is loaded
    // before it is read: mask and result on entry to a binary search, the lower
    // magnitude before the upper probe, and the cause with fail.
    always_ff @(posedge clk) begin
        if (!abort) case (step)
            IDLE:
                if (start) fail_cause <= '0;

            COARSE:
                if (probe_done) begin
                    if (error > 0) begin
                        mask   <= 7'd16;
                        result <= '0;
                    end else if (coarse == 2'd3) begin
                        fail_cause <= CAUSE_ABOVE;
                    end
                end

            BAND_SAR, FINE_SAR:
                if (probe_done) begin
                    result <= result_next;
                    mask   <= mask_next;
                end

            BAND_LOW:
                if (probe_done) begin
                    magnitude_low <= magnitude;
                    if (band == 5'd0 && coarse == 2'd0 && error > 0) begin
                        fail_cause <= CAUSE_BELOW;
                    end else if (band == 5'd31) begin
                        mask   <= 7'd64;
                        result <= '0;
                    end
                end

            BAND_HIGH:
                if (probe_done) begin
                    mask   <= 7'd64;
                    result <= '0;
                end

            FINE_LOW:
                if (probe_done) magnitude_low <= magnitude;

            default: ;
        endcase
    end

    assign busy = (step != IDLE);

endmodule
