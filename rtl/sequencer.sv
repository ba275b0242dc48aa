// =============================================================================
// sequencer.sv  Start-up, calibration and lock sequence
// =============================================================================

`timescale 1ps / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        recal_request,
    input  logic [15:0] preset_wait,
    input  logic        search_done,
    input  logic        search_fail,
    input  logic [3:0]  search_cause,
    input  logic        trim_done,
    input  logic        trim_fail,
    input  logic [3:0]  trim_cause,
    input  logic [1:0]  trim_preset,
    input  logic        locked,
    output logic [3:0]  state,
    output logic [1:0]  preset_target,
    output logic        search_start,
    output logic        trim_start,
    output logic        modulator_run,
    output logic        cal_done,
    output logic [3:0]  fail_cause
);

    // state encoding, also STATUS[3:0]
    localparam logic [3:0] OFF       = 4'd0;
    localparam logic [3:0] BIAS      = 4'd1;
    localparam logic [3:0] START     = 4'd2;
    localparam logic [3:0] BAND      = 4'd3;
    localparam logic [3:0] TRIM      = 4'd4;
    localparam logic [3:0] CENTRE    = 4'd5;
    localparam logic [3:0] LOCK_WAIT = 4'd6;
    localparam logic [3:0] LOCKED    = 4'd7;
    localparam logic [3:0] STOP      = 4'd11;
    localparam logic [3:0] FAIL      = 4'd15;

    // The preset reaches its pin two cycles after the state, through this module's flop
    // and the output flop of standby, so the preset waits are that much longer.
    localparam logic [16:0] PRESET_LATENCY = 17'd2;

    // The ring's gate filter (320 ns, 442 ns with slow passives) must settle before the
    // band search counts, so the bias wait is about six of its time constants at ss.
    localparam logic [16:0] BIAS_CYCLES = 17'd640;
    localparam logic [16:0] LOCK_CYCLES = 17'd16384;   // 64 windows of 256
    localparam logic [16:0] STOP_CYCLES = 17'd4;
    localparam logic [3:0]  CAUSE_NO_LOCK = 4'd5;

    localparam logic [1:0] PRESET_CLOSED = 2'b00;
    localparam logic [1:0] PRESET_MIDDLE = 2'b10;

    logic [3:0]  state_next, cause_next;
    logic [16:0] timer;
    logic        timer_clear, expired;

    // limit of the wait in each state
    logic [16:0] limit;
    always_comb begin
        case (state)
            BIAS:      limit = BIAS_CYCLES;
            START:     limit = {1'b0, preset_wait} + PRESET_LATENCY;
            CENTRE:    limit = {1'b0, preset_wait} + PRESET_LATENCY;
            LOCK_WAIT: limit = LOCK_CYCLES;
            STOP:      limit = STOP_CYCLES;
            default:   limit = '1;
        endcase
    end

    assign expired = (timer == limit - 17'd1);

    // next state
    always_comb begin
        state_next = state;
        cause_next = fail_cause;

        if (!run && state != OFF && state != STOP) begin
            state_next = STOP;
        end else case (state)
            OFF:       if (run) state_next = BIAS;
            BIAS:      if (expired) state_next = START;
            START:     if (expired) state_next = BAND;
            BAND:
                if (search_fail) begin
                    state_next = FAIL;
                    cause_next = search_cause;
                end else if (search_done) begin
                    state_next = TRIM;
                end
            TRIM:
                if (trim_fail) begin
                    state_next = FAIL;
                    cause_next = trim_cause;
                end else if (trim_done) begin
                    state_next = CENTRE;
                end
            CENTRE:    if (expired) state_next = LOCK_WAIT;
            LOCK_WAIT:
                if (locked) begin
                    state_next = LOCKED;
                end else if (expired) begin
                    state_next = FAIL;
                    cause_next = CAUSE_NO_LOCK;
                end
            LOCKED:    if (recal_request) state_next = START;
            STOP:      if (expired) state_next = OFF;
            FAIL:      if (recal_request) state_next = START;
            default:   state_next = OFF;
        endcase

        if (state_next == START) cause_next = '0;
    end

    assign timer_clear = (state_next != state);

    // The timer has no reset, because every state change clears it and OFF, the
    // reset state, never reads it.
    always_ff @(posedge clk) timer <= timer_clear ? '0 : timer + 17'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= OFF;
            fail_cause    <= '0;
            preset_target <= PRESET_CLOSED;
            search_start  <= 1'b0;
            trim_start    <= 1'b0;
            modulator_run <= 1'b0;
            cal_done      <= 1'b0;
        end else begin
            state        <= state_next;
            fail_cause   <= cause_next;
            search_start <= timer_clear && state_next == BAND;
            trim_start   <= timer_clear && state_next == TRIM;

            modulator_run <= state_next == LOCK_WAIT || state_next == LOCKED;

            cal_done      <= state_next == LOCKED || (state_next == STOP && cal_done);

            case (state_next)
                START, BAND, CENTRE, FAIL: preset_target <= PRESET_MIDDLE;
                TRIM:                      preset_target <= trim_preset;
                STOP:                      preset_target <= preset_target;
                default:                   preset_target <= PRESET_CLOSED;
            endcase
        end
    end

endmodule
