// =============================================================================
// mitrel_ctrl.sv  Mitrel logic top
// =============================================================================

`timescale 1ps / 1ps

module mitrel_ctrl (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        rst_n,

    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,

    output logic        en_bias,
    output logic        en_vco,
    output logic        en_div,
    output logic        en_pfd,
    output logic        en_cp,
    output logic        en_buf,
    output logic [1:0]  coarse,
    output logic [4:0]  band,
    output logic [6:0]  fine,
    output logic [5:0]  trim,
    output logic [1:0]  preset,
    output logic        strobe,
    input  logic        mon_hi,
    input  logic        mon_lo,
    output logic [2:0]  m,
    output logic [1:0]  s,

    output logic        locked,
    output logic        cal_done,
    output logic        fail,
    output logic        recal
);

    localparam logic [3:0]  STATE_BAND   = 4'd3;
    localparam logic [3:0]  STATE_TRIM   = 4'd4;
    localparam logic [3:0]  STATE_LOCKED = 4'd7;
    localparam logic [3:0]  STATE_FAIL   = 4'd15;

    localparam logic [46:0] SETTINGS_RESET = {1'b0, 17'd101992, 29'd318767104};

    // =========================================================================
    // Registers
    // =========================================================================

    logic        run, sleep_request, spread_en, recal_request;
    logic [4:0]  n_int;
    logic [23:0] frac;
    logic [15:0] trim_target, preset_wait, gate;
    logic [19:0] refresh;
    logic [9:0]  wake_open;
    logic [3:0]  sequencer_state, standby_state, status_state, fail_cause;

    assign status_state = (standby_state != '0) ? standby_state : sequencer_state;

    regs registers (
        .clk           (ref_clk),
        .rst_n         (rst_n),
        .reg_we        (reg_we),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_rdata     (reg_rdata),
        .state         (status_state),
        .fail_cause    (fail_cause),
        .locked        (locked),
        .cal_done      (cal_done),
        .recal_flag    (recal),
        .coarse        (coarse),
        .band          (band),
        .fine          (fine),
        .trim          (trim),
        .run           (run),
        .standby       (sleep_request),
        .spread_en     (spread_en),
        .recal_request (recal_request),
        .n_int         (n_int),
        .frac          (frac),
        .trim_target   (trim_target),
        .refresh       (refresh),
        .wake_open     (wake_open),
        .preset_wait   (preset_wait),
        .gate          (gate)
    );

    logic [28:0] word;

    assign word = {n_int, frac};

    // =========================================================================
    // Divided clock count
    // =========================================================================

    logic        div_rst_n;
    logic [15:0] div_edges;

    reset_sync div_reset (
        .clk       (div_clk),
        .rst_in_n  (rst_n),
        .rst_out_n (div_rst_n)
    );

    div_count divided_count (
        .div_clk   (div_clk),
        .div_rst_n (div_rst_n),
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .count     (div_edges)
    );

    // =========================================================================
    // Sequence and calibration
    // =========================================================================

    logic       search_start, search_done, search_fail;
    logic       trim_start, trim_done, trim_fail;
    logic [3:0] search_cause, trim_cause;
    logic [1:0] trim_preset, preset_target;
    logic       modulator_run, lock_flag, pump_request, tracking;
    logic       step_up, step_down;

    sequencer sequence_control (
        .clk           (ref_clk),
        .rst_n         (rst_n),
        .run           (run),
        .recal_request (recal_request),
        .preset_wait   (preset_wait),
        .search_done   (search_done),
        .search_fail   (search_fail),
        .search_cause  (search_cause),
        .trim_done     (trim_done),
        .trim_fail     (trim_fail),
        .trim_cause    (trim_cause),
        .trim_preset   (trim_preset),
        .locked        (lock_flag),
        .state         (sequencer_state),
        .preset_target (preset_target),
        .search_start  (search_start),
        .trim_start    (trim_start),
        .modulator_run (modulator_run),
        .cal_done      (cal_done),
        .fail_cause    (fail_cause)
    );

    // One serial multiplier serves the band search and the trim, which never run
    // together. In BAND it repeats GATE x N every 17 cycles, so the target follows
    // a register write well before the next gate ends.
    logic        product_start, product_busy, product_done;
    logic        trim_product_start, search_product_start;
    logic [32:0] multiplicand, trim_multiplicand;
    logic [15:0] multiplier, trim_multiplier;
    logic [48:0] product;

    assign search_product_start = sequencer_state == STATE_BAND && !product_busy;
    assign product_start        = search_product_start || trim_product_start;
    assign multiplicand         = trim_product_start ? trim_multiplicand : {4'b0, word};
    assign multiplier           = trim_product_start ? trim_multiplier : {1'b0, gate[14:0]};

    serial_multiply shared_multiply (
        .clk          (ref_clk),
        .rst_n        (rst_n),
        .start        (product_start),
        .multiplicand (multiplicand),
        .multiplier   (multiplier),
        .busy         (product_busy),
        .done         (product_done),
        .product      (product)
    );

    band_search search (
        .clk         (ref_clk),
        .rst_n       (rst_n),
        .start       (search_start),
        .abort       (sequencer_state != STATE_BAND),
        .gate_cycles (gate),
        .target      (product[43:0]),
        .count_in    (div_edges),
        .step_up     (step_up),
        .step_down   (step_down),
        .coarse      (coarse),
        .band        (band),
        .fine        (fine),
        .busy        (),
        .done        (search_done),
        .fail        (search_fail),
        .fail_cause  (search_cause)
    );

    cp_trim pump_trim (
        .clk            (ref_clk),
        .rst_n          (rst_n),
        .start          (trim_start),
        .abort          (sequencer_state != STATE_TRIM),
        .preset_wait    (preset_wait),
        .gate_cycles    (gate),
        .trim_target    (trim_target),
        .n_word         (word),
        .count_in       (div_edges),
        .product_start  (trim_product_start),
        .multiplicand   (trim_multiplicand),
        .multiplier     (trim_multiplier),
        .product_done   (product_done),
        .product        (product),
        .preset_request (trim_preset),
        .trim           (trim),
        .busy           (),
        .done           (trim_done),
        .fail           (trim_fail),
        .fail_cause     (trim_cause)
    );

    // =========================================================================
    // Lock, centring and standby
    // =========================================================================

    lock_detect lock_detector (
        .clk      (ref_clk),
        .rst_n    (rst_n),
        .enable   (pump_request),
        .count_in (div_edges),
        .locked   (lock_flag)
    );

    logic mon_hi_sync, mon_lo_sync;

    // The monitor's bits are read only in the strobe sequence of track, long after
    // reset, so their synchroniser has no reset.
    sync2 #(.WIDTH(2), .RESET(1'b0)) monitor_sync (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     ({mon_hi, mon_lo}),
        .q     ({mon_hi_sync, mon_lo_sync})
    );

    track centring (
        .clk       (ref_clk),
        .rst_n     (rst_n),
        .clear     (sequencer_state != STATE_LOCKED),
        .enable    (tracking && lock_flag),
        .fine      (fine),
        .mon_hi    (mon_hi_sync),
        .mon_lo    (mon_lo_sync),
        .strobe    (strobe),
        .step_up   (step_up),
        .step_down (step_down),
        .at_end    (recal)
    );

    standby power (
        .clk              (ref_clk),
        .rst_n            (rst_n),
        .state            (sequencer_state),
        .preset_target    (preset_target),
        .sleep_request    (sleep_request),
        .refresh_interval (refresh),
        .wake_open        (wake_open),
        .locked           (lock_flag),
        .en_bias          (en_bias),
        .en_vco           (en_vco),
        .en_div           (en_div),
        .en_buf           (en_buf),
        .pump_request     (pump_request),
        .en_pfd           (en_pfd),
        .en_cp            (en_cp),
        .preset           (preset),
        .status_state     (standby_state),
        .tracking         (tracking)
    );

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            locked <= 1'b0;
            fail   <= 1'b0;
        end else begin
            locked <= lock_flag && sequencer_state == STATE_LOCKED && standby_state == '0;
            fail   <= sequencer_state == STATE_FAIL;
        end
    end

    // =========================================================================
    // Modulator, div_clk domain
    // =========================================================================

    // settings cross by a toggle handshake
    logic [16:0] spread_step;
    logic [39:0] slope_product;
    logic [46:0] settings_div;
    logic        modulator_rst_n;
    logic [4:0]  spread_n_int;
    logic [23:0] spread_frac;

    // Offset step of the spread is word x 1342 x 2^-22, in 2^-8 LSB a divided cycle, so
    // 4000 steps make 0.49993 % of N. The constant is written as 2^10 + 2^8 + 2^6 - 2,
    // which synthesises to half the cells of a general product.
    assign slope_product = {word, 10'b0} + {word, 8'b0} + {word, 6'b0} - {word, 1'b0};
    assign spread_step   = slope_product[38:22];

    settings_cdc #(.WIDTH(47), .RESET_VALUE(SETTINGS_RESET)) settings_crossing (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .data_in   ({spread_en && sequencer_state == STATE_LOCKED, spread_step, word}),
        .div_clk   (div_clk),
        .div_rst_n (div_rst_n),
        .data_out  (settings_div)
    );

    // The modulator's reset follows modulator_run through two div_clk flops both ways,
    // so m and s only ever change just after a divided edge, never near a counter load.
    sync2 modulator_reset (
        .clk   (div_clk),
        .rst_n (rst_n),
        .d     (modulator_run),
        .q     (modulator_rst_n)
    );

    spread_profile spread (
        .clk    (div_clk),
        .rst_n  (div_rst_n),
        .run    (modulator_rst_n),
        .enable (settings_div[46]),
        .word   (settings_div[28:0]),
        .step   (settings_div[45:29]),
        .n_int  (spread_n_int),
        .frac   (spread_frac)
    );

    mash2 modulator (
        .clk   (div_clk),
        .rst_n (modulator_rst_n),
        .en    (1'b1),
        .n_int (spread_n_int),
        .frac  (spread_frac),
        .m     (m),
        .s     (s)
    );

endmodule
