// =============================================================================
// regs_tb.sv  Register port self-check
// =============================================================================

`timescale 1ps / 1ps

module regs_tb;

    // TRIM_TARGET that calibrates at every corner
    localparam int TRIM_TARGET_LOWEST  = 29952;
    localparam int TRIM_TARGET_HIGHEST = 42496;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [31:0] reg_wdata = '0;
    logic [31:0] reg_rdata;
    logic [3:0]  state = 4'd0;

    logic        run, standby, spread_en, recal_request;
    logic [4:0]  n_int;
    logic [23:0] frac;
    logic [15:0] trim_target, preset_wait, gate;
    logic [19:0] refresh;
    logic [9:0]  wake_open;

    regs dut (
        .clk, .rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .state, .fail_cause(4'd3), .locked(1'b1), .cal_done(1'b0), .recal_flag(1'b1),
        .coarse(2'd2), .band(5'd21), .fine(7'd99), .trim(6'd45),
        .run, .standby, .spread_en, .recal_request, .n_int, .frac, .trim_target,
        .refresh, .wake_open, .preset_wait, .gate
    );

    always #2000 clk = ~clk;

    `include "check.svh"
    int recal_pulses = 0;

    always @(posedge clk) if (recal_request) recal_pulses++;

    task automatic write(input int address, input logic [31:0] value);
        @(negedge clk);
        reg_we    = 1'b1;
        reg_addr  = address[3:0];
        reg_wdata = value;
        @(negedge clk);
        reg_we    = 1'b0;
        reg_addr  = 4'd1;
    endtask

    logic [31:0] value;

    task automatic peek(input int address);
        reg_addr = address[3:0];
        #1;
        value = reg_rdata;
    endtask

    // a write and whether it must be taken; a clock edge with STATUS addressed reads it
    task automatic attempt(input string what, input int address, input logic [31:0] data,
                           input logic taken);
        logic [31:0] previous;
        peek(address);
        previous = value;
        write(address, data);
        if (address >= 1 && address <= 7) begin
            peek(address);
            check($sformatf("%s value", what), value == (taken ? data : previous));
        end
        peek(8);
        check($sformatf("%s refused flag", what), value[11] == !taken);
        @(negedge clk);
        peek(8);
        check($sformatf("%s flag cleared", what), !value[11]);
        reg_addr = 4'd1;
    endtask

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // reset values
        peek(0);

        check("CTRL reset", value == 32'd0);
        peek(1);

        check("N_INT reset", value == 32'd19);
        peek(2);

        check("FRAC reset", value == 32'd0);
        peek(3);

        check("TRIM_TARGET reset", value == 32'd36811);
        peek(4);

        check("REFRESH reset", value == 32'd12500);
        peek(5);

        check("WAKE_OPEN reset", value == 32'd150);
        peek(6);

        check("PRESET_WAIT reset", value == 32'd2048);
        peek(7);

        check("GATE reset", value == 32'd2048);
        peek(8);

        check("STATUS fields", value == {20'b0, 1'b0, 1'b1, 1'b0, 1'b1, 4'd3, 4'd0});
        peek(9);

        check("CODES fields", value == {12'b0, 6'd45, 7'd99, 5'd21, 2'd2});
        peek(12);

        check("unknown address", value == 32'd0);

        // ratio
        attempt("N_INT 13",          1, 13, 1);
        attempt("N_INT 12",          1, 12, 0);
        attempt("N_INT 21",          1, 21, 0);
        attempt("N_INT 20",          1, 20, 1);
        attempt("FRAC with N_INT 20", 2, 5, 0);
        attempt("N_INT 19",          1, 19, 1);
        attempt("FRAC 19.37",        2, 6207570, 1);
        attempt("FRAC wide",         2, 32'h0100_0000, 0);
        attempt("N_INT 20 with FRAC", 1, 20, 0);
        attempt("N_INT upper bits",  1, 32'h8000_0013, 0);

        // limits of the timing registers
        attempt("TRIM_TARGET 0",       3, 0, 0);
        attempt("TRIM_TARGET under",   3, TRIM_TARGET_LOWEST - 1, 0);
        attempt("TRIM_TARGET lowest",  3, TRIM_TARGET_LOWEST, 1);
        attempt("TRIM_TARGET highest", 3, TRIM_TARGET_HIGHEST, 1);
        attempt("TRIM_TARGET over",    3, TRIM_TARGET_HIGHEST + 1, 0);
        attempt("TRIM_TARGET top",     3, 32'hffff, 0);
        attempt("TRIM_TARGET wide",    3, 32'h1_0000, 0);
        attempt("TRIM_TARGET back",  3, 36811, 1);
        attempt("REFRESH 2047",      4, 2047, 0);
        attempt("REFRESH 2048",      4, 2048, 1);
        attempt("REFRESH top",       4, 32'hf_ffff, 1);
        attempt("REFRESH wide",      4, 32'h10_0000, 0);
        attempt("WAKE_OPEN 15",      5, 15, 0);
        attempt("WAKE_OPEN 16",      5, 16, 1);
        attempt("WAKE_OPEN 250",     5, 250, 1);
        attempt("WAKE_OPEN 251",     5, 251, 0);
        attempt("PRESET_WAIT 255",   6, 255, 0);
        attempt("PRESET_WAIT 256",   6, 256, 1);
        attempt("GATE 511",          7, 511, 0);
        attempt("GATE 512",          7, 512, 1);
        attempt("GATE 16384",        7, 16384, 1);
        attempt("GATE 16385",        7, 16385, 0);
        attempt("STATUS write",      8, 0, 0);
        attempt("CODES write",       9, 0, 0);
        attempt("address 10",       10, 0, 0);
        attempt("address 15",       15, 0, 0);

        // control
        attempt("CTRL run",            0, 32'h1, 1);
        check("run set", run && !standby && !spread_en);
        attempt("CTRL upper bits",     0, 32'h11, 0);
        attempt("recal while off",     0, 32'h9, 0);
        state = 4'd7;
        attempt("recal in lock",       0, 32'h9, 1);
        peek(0);

        check("recal reads back 0", value == 32'h1);
        check("one recal pulse", recal_pulses == 1);
        state = 4'd8;
        attempt("recal in standby",    0, 32'hb, 0);
        state = 4'd15;
        attempt("recal in fail",       0, 32'h9, 1);
        attempt("recal with run low",  0, 32'h8, 0);
        check("two recal pulses", recal_pulses == 2);
        attempt("standby",             0, 32'h3, 1);
        check("standby set", run && standby);

        // spread floor: the low end of the spread must keep the integer part at 13
        attempt("N_INT 13",            1, 13, 1);
        attempt("FRAC 0",              2, 0, 1);
        attempt("spread at 13.0",      0, 32'h5, 0);
        attempt("FRAC at the floor",    2, 1095854, 1);
        attempt("spread at the floor",  0, 32'h5, 1);
        attempt("FRAC under the floor", 2, 1095853, 0);
        attempt("FRAC 13.53",          2, 8891924, 1);
        attempt("N_INT 20 with spread", 1, 20, 0);
        attempt("spread off",          0, 32'h1, 1);
        check("spread cleared", run && !spread_en);

        // flag set by a refused write holds until STATUS is read
        write(12, 0);
        repeat (5) @(negedge clk);
        peek(8);
        check("flag held", value[11]);
        @(negedge clk);
        peek(8);
        check("flag cleared after read", !value[11]);

        finish();
    end

endmodule
