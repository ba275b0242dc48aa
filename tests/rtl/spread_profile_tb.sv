// =============================================================================
// spread_profile_tb.sv  Triangle depth, period, symmetry and switching
// =============================================================================

`timescale 1ps / 1ps

module spread_profile_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        run = 1'b0;
    logic        enable = 1'b0;
    logic [28:0] word;
    logic [16:0] step;
    logic [4:0]  n_int;
    logic [23:0] frac;

    spread_profile dut (.clk, .rst_n, .run, .enable, .word, .step, .n_int, .frac);

    always #2000 clk = ~clk;

    `include "check.svh"

    // the step that mitrel_ctrl derives from the word
    task automatic set_ratio(input real ratio);
        logic [39:0] product;
        word    = 29'($rtoi(ratio * 2.0 ** 24));
        product = word * 40'd1342;
        step    = product[38:22];
    endtask

    function automatic real ratio_out();
        return real'({n_int, frac}) / 2.0 ** 24;
    endfunction

    // lowest, highest and mean ratio over a span, the cycle of the lowest and the
    // largest move between two cycles
    real    low, high, mean, largest_move;
    longint low_at, high_after_low;

    task automatic observe(input int cycles);
        real value, previous, total;
        low = 1.0e9; high = 0.0; total = 0.0; largest_move = 0.0;
        previous = ratio_out();
        for (int i = 0; i < cycles; i++) begin
            @(negedge clk);
            value = ratio_out();
            total += value;
            if (value < low) begin
                low    = value;
                low_at = i;
            end
            if (value > high) high = value;
            if (value - previous > largest_move)  largest_move = value - previous;
            if (previous - value > largest_move)  largest_move = previous - value;
            previous = value;
        end
        mean = total / cycles;
    endtask

    initial begin
        set_ratio(19.37);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check("word passes before run", {n_int, frac} == word);

        // off: the word unchanged
        run = 1'b1;
        observe(100);
        check("off: flat", low == high && low == real'(word) / 2.0 ** 24);

        // on: two whole periods
        enable = 1'b1;
        @(negedge clk);
        @(negedge clk);
        observe(16000);
        $display("19.37: low %.6f high %.6f depth %.4f %% mean %.6f move %.2e",
                 low, high, 100.0 * (1.0 - low / 19.37), mean, largest_move);
        check("depth 0.5 %", 1.0 - low / 19.37 > 0.00499 && 1.0 - low / 19.37 < 0.00501);
        check("top at the word", high <= 19.37 + 1e-7 && high > 19.37 - 2e-6);
        check("mean at a quarter of a percent down", mean / 19.37 > 0.99749 && mean / 19.37 < 0.99751);
        check("steps even", largest_move < 19.37 * 0.005 / 4000.0 * 1.01);

        // period: lowest points 8000 cycles apart
        begin
            longint first_low;
            observe(8000);
            first_low = low_at;
            observe(8000);
            check($sformatf("period 8000 (%0d)", low_at - first_low + 8000),
                  low_at - first_low + 8000 == 8000);
        end

        // off in the middle of the fall: climbs back at its own slope, then stays flat
        repeat (1000) @(negedge clk);
        enable = 1'b0;
        observe(6000);
        check("off: no jump", largest_move < 19.37 * 0.005 / 4000.0 * 1.01);
        check("off: back at the word", ratio_out() == real'(word) / 2.0 ** 24);

        // run low clears at once
        enable = 1'b1;
        repeat (3000) @(negedge clk);
        run = 1'b0;
        @(negedge clk);
        @(negedge clk);
        check("run low: word", {n_int, frac} == word);
        run = 1'b1;

        // the low end of the lowest legal spread ratio keeps the integer part at 13
        set_ratio(13.0654);
        observe(8200);
        check("floor: integer part 13", low >= 13.0);

        finish();
    end

endmodule
