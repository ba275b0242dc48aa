// =============================================================================
// band_search_tb.sv  Band search against a toy oscillator
// =============================================================================

`timescale 1ps / 1ps

module band_search_tb;

    localparam real F_REF     = 250.0e6;
    localparam real FINE_STEP = 0.0008;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        abort = 1'b0;
    logic [15:0] gate_cycles = 16'd2048;
    logic [43:0] target;
    logic [15:0] count_in = '0;
    logic        step_up = 1'b0, step_down = 1'b0;
    logic [1:0]  coarse;
    logic [4:0]  band;
    logic [6:0]  fine;
    logic        busy, done, fail;
    logic [3:0]  fail_cause;

    band_search dut (
        .clk, .rst_n, .start, .abort, .gate_cycles, .target, .count_in, .step_up,
        .step_down, .coarse, .band, .fine, .busy, .done, .fail, .fail_cause
    );

    always #2000 clk = ~clk;

    // toy ring: coarse steps of 1.5, a 1.7:1 bank, fine about 0.08 % a code
    real scale = 1.0;

    function automatic real oscillator(input int c, input int b, input int f);
        return scale * 2.6e9 * (1.5 ** c) * (1.0 + 0.7 * b / 31.0) * (1.0 + FINE_STEP * (f - 64));
    endfunction

    function automatic real abs(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    // divided edges at ratio 20 as the ref_clk domain sees them
    real edges = 0.0;
    always @(posedge clk) begin
        edges    <= edges + oscillator(coarse, band, fine) / (20.0 * F_REF);
        count_in <= 16'($rtoi(edges) % 65536);
    end

    `include "check.svh"

    task automatic search(input real ratio, input int gate);
        logic [28:0] word;
        word        = 29'($rtoi(ratio * 2.0 ** 24));
        gate_cycles = 16'(gate);
        target      = 44'(gate) * 44'(word);
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        while (!done && !fail) @(negedge clk);
    endtask

    // the search must keep the band nearer the target of the pair around it
    task automatic check_result(input string what, input real ratio);
        real goal, found, other, error;
        int  lowest;
        goal  = ratio * F_REF;
        found = oscillator(coarse, band, fine);
        error = (found - goal) / goal;
        check($sformatf("%s: no fail", what), done && !fail);

        lowest = 0;
        while (lowest < 4 && oscillator(lowest, 31, 64) <= goal) lowest++;
        check($sformatf("%s: coarse %0d, lowest above the target %0d", what, coarse, lowest),
              coarse == lowest);

        // the other band of the pair, with two counts of quantization allowed
        if (oscillator(coarse, band, 64) <= goal) other = oscillator(coarse, band + 1, 64);
        else                                      other = oscillator(coarse, band - 1, 64);
        check($sformatf("%s: band %0d is the nearer of its pair", what, band),
              abs(oscillator(coarse, band, 64) - goal) <= abs(other - goal) + 40.0 * F_REF / gate_cycles);

        // within one fine step, with one count of quantization at the gate
        check($sformatf("%s: error %.4f %% within a fine step", what, 100.0 * error),
              error < FINE_STEP + 20.0 / (ratio * gate_cycles) && -error < FINE_STEP + 20.0 / (ratio * gate_cycles));
        $display("%s: coarse %0d band %0d fine %0d error %.4f %%", what, coarse, band, fine, 100.0 * error);
    endtask

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // reset codes
        check("reset codes", coarse == 2'd0 && band == 5'd31 && fine == 7'd64 && !busy);

        search(19.37, 2048);
        check_result("N 19.37", 19.37);

        search(13.53, 2048);
        check_result("N 13.53", 13.53);

        search(20.0, 512);
        check_result("N 20.0 gate 512", 20.0);

        search(16.8, 4096);
        check_result("N 16.8 gate 4096", 16.8);

        // fine steps from track between searches, with the search held in abort as
        // the sequencer holds it outside its own state
        abort = 1'b1;
        begin
            logic [6:0] before_steps;
            before_steps = fine;
            @(negedge clk); step_up = 1'b1;
            @(negedge clk); step_up = 1'b0;
            @(negedge clk);
            check("step up", fine == before_steps + 7'd1);
            step_down = 1'b1;
            repeat (2) @(negedge clk);
            step_down = 1'b0;
            @(negedge clk);
            check("two steps down", fine == before_steps - 7'd1);
        end
        abort = 1'b0;

        // a slow ring cannot reach the target
        scale = 0.25;
        search(19.37, 512);
        check("slow ring fails", fail && fail_cause == 4'd1 && coarse == 2'd3);

        // a fast ring is above the target at band 0 of coarse 0
        scale = 3.0;
        search(13.53, 512);
        check("fast ring fails", fail && fail_cause == 4'd2 && coarse == 2'd0 && band == 5'd0);

        // a coarse step is taken when the top band of coarse 0 is too slow
        scale = 1.0;
        search(18.0, 512);
        check("coarse 1 for N 18", coarse == 2'd1 && done);

        // abort returns to idle
        @(negedge clk); start = 1'b1;
        @(negedge clk); start = 1'b0;
        repeat (100) @(negedge clk);
        abort = 1'b1;
        @(negedge clk);
        abort = 1'b0;
        @(negedge clk);
        check("abort", !busy);

        finish();
    end

endmodule
