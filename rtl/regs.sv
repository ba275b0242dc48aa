// =============================================================================
// regs.sv  Register port with refusal of illegal writes
// =============================================================================

`timescale 1ps / 1ps

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,

    // status
    input  logic [3:0]  state,
    input  logic [3:0]  fail_cause,
    input  logic        locked,
    input  logic        cal_done,
    input  logic        recal_flag,
    input  logic [1:0]  coarse,
    input  logic [4:0]  band,
    input  logic [6:0]  fine,
    input  logic [5:0]  trim,

    // settings
    output logic        run,
    output logic        standby,
    output logic        spread_en,
    output logic        recal_request,
    output logic [4:0]  n_int,
    output logic [23:0] frac,
    output logic [15:0] trim_target,
    output logic [19:0] refresh,
    output logic [9:0]  wake_open,
    output logic [15:0] preset_wait,
    output logic [15:0] gate
);

    // addresses
    localparam logic [3:0] ADDR_CTRL        = 4'd0;
    localparam logic [3:0] ADDR_N_INT       = 4'd1;
    localparam logic [3:0] ADDR_FRAC        = 4'd2;
    localparam logic [3:0] ADDR_TRIM_TARGET = 4'd3;
    localparam logic [3:0] ADDR_REFRESH     = 4'd4;
    localparam logic [3:0] ADDR_WAKE_OPEN   = 4'd5;
    localparam logic [3:0] ADDR_PRESET_WAIT = 4'd6;
    localparam logic [3:0] ADDR_GATE        = 4'd7;
    localparam logic [3:0] ADDR_STATUS      = 4'd8;
    localparam logic [3:0] ADDR_CODES       = 4'd9;

    // reset values
    localparam logic [4:0]  N_INT_RESET       = 5'd19;
    localparam logic [15:0] TRIM_TARGET_RESET = 16'd36811;  // trim 40 at N 19.37, Kvco 1.7 GHz/V, dV 100 mV
    localparam logic [19:0] REFRESH_RESET     = 20'd12500;
    localparam logic [9:0]  WAKE_OPEN_RESET   = 10'd150;
    localparam logic [15:0] PRESET_WAIT_RESET = 16'd2048;  // five of the preset's slowest time constants at ss
    localparam logic [15:0] GATE_RESET        = 16'd2048;

    // TRIM_TARGET that calibrates at tt, ss and ff in the model (doc/trim_range.rst)
    localparam logic [15:0] TRIM_TARGET_LOWEST  = 16'd29952;
    localparam logic [15:0] TRIM_TARGET_HIGHEST = 16'd42496;

    // The spread takes the word down by 0.49993 %, so below this word its low end
    // would leave an integer part of 12 and an instantaneous ratio of 11.
    localparam logic [28:0] SPREAD_FLOOR = 29'd219199662;

    localparam logic [3:0] STATE_LOCKED = 4'd7;
    localparam logic [3:0] STATE_FAIL   = 4'd15;

    logic refused;

    // candidate settings after this write
    logic        write_ctrl, write_n_int, write_frac;
    logic [4:0]  n_int_new;
    logic [23:0] frac_new;
    logic        spread_new;
    logic [28:0] word_new;

    assign write_ctrl  = reg_we && reg_addr == ADDR_CTRL;
    assign write_n_int = reg_we && reg_addr == ADDR_N_INT;
    assign write_frac  = reg_we && reg_addr == ADDR_FRAC;

    assign n_int_new  = write_n_int ? reg_wdata[4:0]  : n_int;
    assign frac_new   = write_frac  ? reg_wdata[23:0] : frac;
    assign spread_new = write_ctrl  ? reg_wdata[2]    : spread_en;
    assign word_new   = {n_int_new, frac_new};

    logic ratio_legal;
    assign ratio_legal = n_int_new >= 5'd13 && n_int_new <= 5'd20
                      && !(n_int_new == 5'd20 && frac_new != '0)
                      && !(spread_new && word_new < SPREAD_FLOOR);

    // recalibration only from lock or from the fail state, with run kept high
    logic recal_legal;
    assign recal_legal = !reg_wdata[3]
                      || (run && reg_wdata[0] && (state == STATE_LOCKED || state == STATE_FAIL));

    // field checks
    logic [31:0] data;
    logic        legal_ctrl, legal_n_int, legal_frac, legal_trim_target;
    logic        legal_refresh, legal_wake_open, legal_preset_wait, legal_gate;

    assign data              = reg_wdata;
    assign legal_ctrl        = data[31:4] == '0 && recal_legal && ratio_legal;
    assign legal_n_int       = data[31:5] == '0 && ratio_legal;
    assign legal_frac        = data[31:24] == '0 && ratio_legal;
    assign legal_trim_target = data[31:16] == '0 && data[15:0] >= TRIM_TARGET_LOWEST
                            && data[15:0] <= TRIM_TARGET_HIGHEST;
    assign legal_refresh     = data[31:20] == '0 && data[19:0] >= 20'd2048;
    assign legal_wake_open   = data[31:10] == '0 && data[9:0] >= 10'd16 && data[9:0] <= 10'd250;
    assign legal_preset_wait = data[31:16] == '0 && data[15:0] >= 16'd256;
    assign legal_gate        = data[31:16] == '0 && data[15:0] >= 16'd512 && data[15:0] <= 16'd16384;

    logic legal;
    always_comb begin
        case (reg_addr)
            ADDR_CTRL:        legal = legal_ctrl;
            ADDR_N_INT:       legal = legal_n_int;
            ADDR_FRAC:        legal = legal_frac;
            ADDR_TRIM_TARGET: legal = legal_trim_target;
            ADDR_REFRESH:     legal = legal_refresh;
            ADDR_WAKE_OPEN:   legal = legal_wake_open;
            ADDR_PRESET_WAIT: legal = legal_preset_wait;
            ADDR_GATE:        legal = legal_gate;
            default:          legal = 1'b0;
        endcase
    end

    // registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run           <= 1'b0;
            standby       <= 1'b0;
            spread_en     <= 1'b0;
            recal_request <= 1'b0;
            n_int         <= N_INT_RESET;
            frac          <= '0;
            trim_target   <= TRIM_TARGET_RESET;
            refresh       <= REFRESH_RESET;
            wake_open     <= WAKE_OPEN_RESET;
            preset_wait   <= PRESET_WAIT_RESET;
            gate          <= GATE_RESET;
            refused       <= 1'b0;
        end else begin
            recal_request <= 1'b0;

            if (reg_we && legal) begin
                case (reg_addr)
                    ADDR_CTRL: begin
                        run           <= reg_wdata[0];
                        standby       <= reg_wdata[1];
                        spread_en     <= reg_wdata[2];
                        recal_request <= reg_wdata[3];
                    end
                    ADDR_N_INT:       n_int       <= reg_wdata[4:0];
                    ADDR_FRAC:        frac        <= reg_wdata[23:0];
                    ADDR_TRIM_TARGET: trim_target <= reg_wdata[15:0];
                    ADDR_REFRESH:     refresh     <= reg_wdata[19:0];
                    ADDR_WAKE_OPEN:   wake_open   <= reg_wdata[9:0];
                    ADDR_PRESET_WAIT: preset_wait <= reg_wdata[15:0];
                    ADDR_GATE:        gate        <= reg_wdata[15:0];
                    default: ;
                endcase
            end

            // refused stays set until a cycle that reads STATUS
            if (reg_we && !legal)                       refused <= 1'b1;
            else if (!reg_we && reg_addr == ADDR_STATUS) refused <= 1'b0;
        end
    end

    // read-back
    always_comb begin
        case (reg_addr)
            ADDR_CTRL:        reg_rdata = {28'b0, 1'b0, spread_en, standby, run};
            ADDR_N_INT:       reg_rdata = {27'b0, n_int};
            ADDR_FRAC:        reg_rdata = {8'b0, frac};
            ADDR_TRIM_TARGET: reg_rdata = {16'b0, trim_target};
            ADDR_REFRESH:     reg_rdata = {12'b0, refresh};
            ADDR_WAKE_OPEN:   reg_rdata = {22'b0, wake_open};
            ADDR_PRESET_WAIT: reg_rdata = {16'b0, preset_wait};
            ADDR_GATE:        reg_rdata = {16'b0, gate};
            ADDR_STATUS:      reg_rdata = {20'b0, refused, recal_flag, cal_done, locked,
                                           fail_cause, state};
            ADDR_CODES:       reg_rdata = {12'b0, trim, fine, band, coarse};
            default:          reg_rdata = '0;
        endcase
    end

endmodule
