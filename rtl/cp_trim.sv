// =============================================================================
// cp_trim.sv  Pump current trim from counts at the trim presets
// =============================================================================

`timescale 1ps / 1ps

// The code is the rounded solution of
//
//     code x dcount x 2^8 x 2048 = TRIM_TARGET x N x GATE
//
// where dcount = C_hi - C_lo is the count difference over GATE reference cycles at
// ratio 20 and N = N_INT + FRAC / 2^24. TRIM_TARGET is therefore 256 times the
// product code x dcount / N of a 2048-cycle gate, and a change of GATE leaves the
// code unchanged. N enters with 12 fraction bits. A 7-bit SAR sets code to the
// largest value with (2 code - 1) x dcount x 2^30 <= TRIM_TARGET x N x 2^12 x GATE,
// which is round half up; its top bit only tells a code above 63. The right side
// comes from the shared serial multiplier in two passes, and the left side is kept
// as running sums, because code and the trial bit never overlap.

module cp_trim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [15:0] preset_wait,
    input  logic [15:0] gate_cycles,
    input  logic [15:0] trim_target,
    input  logic [28:0] n_word,
    input  logic [15:0] count_in,
    output logic        product_start,
    output logic [32:0] multiplicand,
    output logic [15:0] multiplier,
    input  logic        product_done,
    input  logic [48:0] product,
    output logic [1:0]  preset_request,
    output logic [5:0]  trim,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [3:0]  fail_cause
);

    // the preset pin follows preset_request two cycles later
    localparam logic [16:0] PRESET_LATENCY = 17'd2;

    localparam logic [5:0] TRIM_RESET   = 6'd40;
    localparam logic [6:0] CODE_LOWEST  = 7'd16;
    localparam logic [6:0] CODE_HIGHEST = 7'd63;
    localparam logic [3:0] CAUSE_LOW    = 4'd3;
    localparam logic [3:0] CAUSE_HIGH   = 4'd4;

    localparam logic [1:0] PRESET_LOW    = 2'b01;
    localparam logic [1:0] PRESET_MIDDLE = 2'b10;
    localparam logic [1:0] PRESET_HIGH   = 2'b11;

    typedef enum logic [2:0] {IDLE, COUNT_LOW, COUNT_HIGH, PARTIAL, PRODUCT, SAR} step_t;

    step_t step;

    // counts at the two presets
    logic        probe_start, probe_done;
    logic [15:0] probe_count, count_low;

    logic [16:0] settle_cycles;

    assign settle_cycles = {1'b0, preset_wait} + PRESET_LATENCY;

    gate_count probe (
        .clk           (clk),
        .rst_n         (rst_n),
        .start         (probe_start),
        .abort         (abort),
        .settle_cycles (settle_cycles),
        .gate_cycles   (gate_cycles),
        .count_in      (count_in),
        .done          (probe_done),
        .result        (probe_count)
    );

    // target side, TRIM_TARGET x N[28:12] in PARTIAL, then that x GATE in PRODUCT
    logic [47:0] target;

    assign multiplicand = (step == PRODUCT) ? product[32:0] : {16'b0, n_word[28:12]};
    assign multiplier   = (step == PRODUCT) ? gate_cycles : trim_target;
    assign target       = product[47:0];

    // count side for the trial code
    logic signed [16:0] difference;
    logic        [15:0] dcount;
    logic        [6:0]  code, code_next, bit_mask, trial;
    logic        [22:0] code_scaled, code_scaled_next;
    logic        [21:0] mask_scaled;
    logic        [23:0] trial_scaled;
    logic               accept;

    // (2 (code + bit_mask) - 1) x dcount
    assign trial            = code | bit_mask;
    assign trial_scaled     = {code_scaled + {1'b0, mask_scaled}, 1'b0} - {8'b0, dcount};
    assign accept           = {trial_scaled, 30'b0} <= {6'b0, target};
    assign code_next        = accept ? trial : code;
    assign code_scaled_next = accept ? code_scaled + {1'b0, mask_scaled} : code_scaled;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step           <= IDLE;
            preset_request <= PRESET_MIDDLE;
            trim           <= TRIM_RESET;
            probe_start    <= 1'b0;
            product_start  <= 1'b0;
            done           <= 1'b0;
            fail           <= 1'b0;
        end else begin
            probe_start   <= 1'b0;
            product_start <= 1'b0;
            done          <= 1'b0;
            fail          <= 1'b0;

            if (abort) begin
                step           <= IDLE;
                preset_request <= PRESET_MIDDLE;
            end else case (step)
                IDLE:
                    if (start) begin
                        preset_request <= PRESET_LOW;
                        probe_start    <= 1'b1;
                        step           <= COUNT_LOW;
                    end

                COUNT_LOW:
                    if (probe_done) begin
                        preset_request <= PRESET_HIGH;
                        probe_start    <= 1'b1;
                        step           <= COUNT_HIGH;
                    end

                COUNT_HIGH:
                    if (probe_done) begin
                        product_start <= 1'b1;
                        step          <= PARTIAL;
                    end

                PARTIAL:
                    if (product_done) begin
                        product_start <= 1'b1;
                        step          <= PRODUCT;
                    end

                PRODUCT:
                    if (product_done) step <= SAR;

                SAR:
                    if (bit_mask == 7'd1) begin
                        step           <= IDLE;
                        preset_request <= PRESET_MIDDLE;
                        if (code_next < CODE_LOWEST || code_next > CODE_HIGHEST) begin
                            fail <= 1'b1;
                        end else begin
                            trim <= code_next[5:0];
                            done <= 1'b1;
                        end
                    end

                default: step <= IDLE;
            endcase
        end
    end

    // Counts, SAR registers and the fail cause have no reset, because each step
    // loads the registers that the next one reads, and the cause is read only
    // with fail.
    always_ff @(posedge clk) begin
        if (!abort) case (step)
            IDLE:
                if (start) fail_cause <= '0;

            COUNT_LOW:
                if (probe_done) count_low <= probe_count;

            COUNT_HIGH:
                if (probe_done) difference <= $signed({1'b0, probe_count}) - $signed({1'b0, count_low});

            // a falling or flat count gives dcount 0, which ends above 63
            PARTIAL:
                dcount <= difference[16] ? 16'd0 : difference[15:0];

            PRODUCT:
                if (product_done) begin
                    code        <= '0;
                    code_scaled <= '0;
                    mask_scaled <= {dcount, 6'b0};
                    bit_mask    <= 7'd64;
                end

            SAR: begin
                code        <= code_next;
                code_scaled <= code_scaled_next;
                mask_scaled <= mask_scaled >> 1;
                bit_mask    <= bit_mask >> 1;
                if (bit_mask == 7'd1) begin
                    if (code_next < CODE_LOWEST)       fail_cause <= CAUSE_LOW;
                    else if (code_next > CODE_HIGHEST) fail_cause <= CAUSE_HIGH;
                end
            end

            default: ;
        endcase
    end

    assign busy = (step != IDLE);

endmodule
