// =============================================================================
// standby.sv  Analog enables, standby, refresh and wake
// =============================================================================

`timescale 1ps / 1ps

module standby (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  state,          // sequencer state
    input  logic [1:0]  preset_target,  // sequencer preset
    input  logic        sleep_request,  // CTRL.standby
    input  logic [19:0] refresh_interval,
    input  logic [9:0]  wake_open,
    input  logic        locked,
    output logic        en_bias,
    output logic        en_vco,
    output logic        en_div,
    output logic        en_buf,
    output logic        pump_request,
    output logic        en_pfd,
    output logic        en_cp,
    output logic [1:0]  preset,
    output logic [3:0]  status_state,   // 0 outside standby
    output logic        tracking        // track may run when locked
);

    localparam logic [3:0] OFF       = 4'd0;
    localparam logic [3:0] BIAS      = 4'd1;
    localparam logic [3:0] LOCK_WAIT = 4'd6;
    localparam logic [3:0] LOCKED    = 4'd7;
    localparam logic [3:0] STOP      = 4'd11;
    localparam logic [3:0] FAIL      = 4'd15;

    localparam logic [3:0] STATUS_STANDBY = 4'd8;
    localparam logic [3:0] STATUS_REFRESH = 4'd9;
    localparam logic [3:0] STATUS_WAKE    = 4'd10;

    localparam logic [19:0] REFRESH_LONGEST = 20'd8191;
    localparam logic [9:0]  LOCK_HOLD_LAST  = 10'd1023;
    localparam logic [1:0]  PRESET_CLOSED   = 2'b00;

    typedef enum logic [2:0] {RUN, ENTRY, ASLEEP, REFRESH, WAKE} phase_t;

    phase_t      phase, phase_next;
    logic [19:0] timer, timer_next;
    logic [9:0]  hold, hold_next;
    logic        pump_release;

    // wanted levels, before the interlocks
    logic want_bias, want_vco, want_div, want_buf, want_pump;

    // =========================================================================
    // Phase and wanted levels
    // =========================================================================

    always_comb begin
        phase_next = phase;
        timer_next = timer + 20'd1;
        hold_next  = hold;
        want_bias  = en_bias;
        want_vco   = en_vco;
        want_div   = en_div;
        want_buf   = en_buf;
        want_pump  = pump_request;

        if (state != LOCKED) begin
            phase_next = RUN;
            timer_next = '0;
            hold_next  = '0;

            // the gate closes first and the rest holds until the sequencer turns off
            want_buf  = 1'b0;
            want_pump = state == LOCK_WAIT;
            if (state != STOP) begin
                want_bias = state != OFF;
                want_vco  = state != OFF && state != BIAS && state != FAIL;
                want_div  = state != OFF && state != BIAS && state != FAIL;
            end
        end else begin
            case (phase)
                RUN: begin
                    {want_bias, want_vco, want_div, want_pump, want_buf} = '1;
                    if (sleep_request) begin
                        want_buf   = 1'b0;
                        phase_next = ENTRY;
                        timer_next = '0;
                    end
                end

                // gate, then pump and detector, then ring and divider
                ENTRY: begin
                    if (timer == 20'd1) want_pump = 1'b0;
                    if (timer == 20'd3) begin
                        want_vco   = 1'b0;
                        want_div   = 1'b0;
                        phase_next = ASLEEP;
                        timer_next = '0;
                    end
                end

                ASLEEP:
                    if (!sleep_request) begin
                        want_vco   = 1'b1;
                        phase_next = WAKE;
                        timer_next = '0;
                    end else if (timer == refresh_interval - 20'd1) begin
                        want_vco   = 1'b1;
                        hold_next  = '0;
                        phase_next = REFRESH;
                        timer_next = '0;
                    end

                // a wake with the gate kept closed, back to sleep after a held lock
                REFRESH: begin
                    if (timer == 20'd1) begin
                        want_div  = 1'b1;
                        want_pump = 1'b1;
                    end
                    if (locked) hold_next = hold + 10'd1;
                    if (!sleep_request) begin
                        phase_next = WAKE;
                        timer_next = '0;
                    end else if (hold == LOCK_HOLD_LAST || timer == REFRESH_LONGEST) begin
                        phase_next = ENTRY;
                        timer_next = '0;
                    end
                end

                // cycle 0 ring, cycle 2 divider, cycle 2.5 detector and pump,
                // cycle wake_open output gate
                WAKE: begin
                    if (timer == 20'd1) begin
                        want_div  = 1'b1;
                        want_pump = 1'b1;
                    end
                    if (timer == {10'b0, wake_open} - 20'd1) begin
                        want_buf   = 1'b1;
                        phase_next = RUN;
                    end
                end

                default: phase_next = RUN;
            endcase
        end
    end

    // =========================================================================
    // Interlocks and output flops
    // =========================================================================

    // Every enable keeps the ones it rests on: pump and detector leave before the
    // divider, the divider and the gate before the ring, the ring before the bias, and
    // the ring runs one cycle past the gate so that the gate can close on its edges. A
    // preset is only applied with the pump and detector off, and they start only with
    // the loop's preset open.
    logic bias_next, vco_next, div_next, buf_next, pump_next;
    logic [1:0] preset_next;

    assign preset_next = (pump_request || pump_release) ? PRESET_CLOSED : preset_target;
    assign pump_next   = want_pump && preset_next == PRESET_CLOSED;
    assign buf_next    = want_buf;
    assign div_next    = want_div || pump_release;
    assign vco_next    = want_vco || div_next || buf_next || en_buf;
    assign bias_next   = want_bias || vco_next || pump_release;

    // Timer and hold count have no reset, because both are held at zero until the
    // sequencer reaches LOCKED.
    always_ff @(posedge clk) begin
        timer <= timer_next;
        hold  <= hold_next;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= RUN;
            en_bias      <= 1'b0;
            en_vco       <= 1'b0;
            en_div       <= 1'b0;
            en_buf       <= 1'b0;
            pump_request <= 1'b0;
            preset       <= PRESET_CLOSED;
        end else begin
            phase        <= phase_next;
            en_bias      <= bias_next;
            en_vco       <= vco_next;
            en_div       <= div_next;
            en_buf       <= buf_next;
            pump_request <= pump_next;
            preset       <= preset_next;
        end
    end

    // Detector and pump change on the falling ref_clk edge after pump_request, half a
    // cycle after the divider release, so that they are armed before the first divided
    // edge (due about one reference cycle after the release) whether it comes just
    // before or just after its reference edge. The path from pump_request is a
    // half-cycle timing path.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) pump_release <= 1'b0;
        else        pump_release <= pump_request;
    end

    assign en_pfd = pump_release;
    assign en_cp  = pump_release;

    always_comb begin
        case (phase)
            ENTRY, ASLEEP: status_state = STATUS_STANDBY;
            REFRESH:       status_state = STATUS_REFRESH;
            WAKE:          status_state = STATUS_WAKE;
            default:       status_state = '0;
        endcase
    end

    assign tracking = (phase == RUN || phase == REFRESH);

endmodule
