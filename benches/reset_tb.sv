// =============================================================================
// reset_tb.sv  Unknown outputs of mitrel_ctrl after reset
// =============================================================================

`timescale 1ps / 1ps

module reset_tb;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        div_running = 1'b1;
    logic        rst_n = 1'bx;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [31:0] reg_wdata = '0;
    logic        mon_hi = 1'b0, mon_lo = 1'b0;

    logic [31:0] reg_rdata;
    logic        en_bias, en_vco, en_div, en_pfd, en_cp, en_buf, strobe;
    logic [1:0]  coarse, preset, s;
    logic [4:0]  band;
    logic [6:0]  fine;
    logic [5:0]  trim;
    logic [2:0]  m;
    logic        locked, cal_done, fail, recal;

    mitrel_ctrl dut (.*);

    // ref_clk 250 MHz; div_clk 242 MHz when running, unrelated in phase
    always #2000 ref_clk = ~ref_clk;
    always #2066 if (div_running) div_clk = ~div_clk;

    int unknown = 0;

    task automatic probe(input string name, input logic [31:0] value, input int width);
        for (int i = 0; i < width; i++) begin
            if (value[i] === 1'bx || value[i] === 1'bz) begin
                $display("unknown %s[%0d]", name, i);
                unknown++;
                break;
            end
        end
    endtask

    // one count for each output that has an unknown bit, per check
    task automatic check_outputs(input string when);
        int before_check;
        before_check = unknown;
        probe("reg_rdata", reg_rdata, 32);
        probe("en_bias", en_bias, 1);
        probe("en_vco", en_vco, 1);
        probe("en_div", en_div, 1);
        probe("en_pfd", en_pfd, 1);
        probe("en_cp", en_cp, 1);
        probe("en_buf", en_buf, 1);
        probe("coarse", coarse, 2);
        probe("band", band, 5);
        probe("fine", fine, 7);
        probe("trim", trim, 6);
        probe("preset", preset, 2);
        probe("strobe", strobe, 1);
        probe("m", m, 3);
        probe("s", s, 2);
        probe("locked", locked, 1);
        probe("cal_done", cal_done, 1);
        probe("fail", fail, 1);
        probe("recal", recal, 1);
        $display("check %s: %0d unknown", when, unknown - before_check);
    endtask

    initial begin
        // reset asserted before the first clock edge, so only the asynchronous
        // reset can have set the outputs at the first check
        #500;
        rst_n = 1'b0;
        #500;
        check_outputs("in reset, before any clock edge");
        #100000;
        check_outputs("in reset after 25 cycles");

        // released, registers read back over every address
        @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (100) @(negedge ref_clk);
        for (int address = 0; address < 16; address++) begin
            reg_addr = address[3:0];
            @(negedge ref_clk);
            probe($sformatf("reg_rdata at %0d", address), reg_rdata, 32);
        end
        reg_addr = '0;
        check_outputs("after release");

        // reset again with div_clk stopped, as it is while en_div is low
        div_running = 1'b0;
        @(negedge ref_clk);
        rst_n = 1'b0;
        #1000;
        check_outputs("in reset, div_clk stopped");
        @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (100) @(negedge ref_clk);
        check_outputs("after release, div_clk stopped");

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
