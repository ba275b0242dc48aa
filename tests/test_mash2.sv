// =============================================================================
// test_mash2.sv  Self-check of mash2 mean ratio and range
// =============================================================================

`timescale 1ps / 1ps

module test_mash2;

    localparam int CYCLES = 60000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b1;
    logic [4:0]  n_int;
    logic [23:0] frac;
    logic [2:0]  m;
    logic [1:0]  s;

    mash2 dut (.clk, .rst_n, .en, .n_int, .frac, .m, .s);

    always #2000 clk = ~clk;

    int failures = 0;

    task automatic run_case(input int integer_part, input int fraction);
        longint total;
        int     ratio, low, high;
        real    mean, target;

        n_int = integer_part[4:0];
        frac  = fraction[23:0];
        rst_n = 1'b0;
        repeat (2) @(negedge clk);

        // reset holds the calibration ratio 20 whatever n_int is
        assert ((^{m, s}) !== 1'bx && m == 3'd5 && s == 2'd0)
        else begin
            $error("reset: m=%0d s=%0d for n_int=%0d", m, s, integer_part);
            failures++;
        end

        rst_n = 1'b1;
        total = 0;
        low   = 99;
        high  = 0;
        for (int i = 0; i < CYCLES; i++) begin
            @(negedge clk);
            ratio = 4 * m + s;
            assert ((^{m, s}) !== 1'bx && s <= m && m >= 3 && m <= 5)
            else begin
                $error("cycle %0d: m=%0d s=%0d", i, m, s);
                failures++;
            end
            total += ratio;
            if (ratio < low)  low  = ratio;
            if (ratio > high) high = ratio;
        end

        mean   = real'(total) / CYCLES;
        target = integer_part + real'(fraction) / 2.0 ** 24;
        $display("n_int=%0d frac=%0d mean=%.7f target=%.7f range=%0d..%0d",
                 integer_part, fraction, mean, target, low, high);

        assert (mean - target < 1e-4 && target - mean < 1e-4)
        else begin
            $error("mean %.6f against %.6f", mean, target);
            failures++;
        end
        assert (low >= 12 && high <= 22 && low >= integer_part - 1 && high <= integer_part + 2)
        else begin
            $error("range %0d..%0d", low, high);
            failures++;
        end
    endtask

    initial begin
        run_case(19, 6207570);    // 19.37
        run_case(13, 8891924);    // 13.53
        run_case(20, 0);          // 20.0
        run_case(19, 16777215);   // top of the fraction

        // hold while disabled
        en = 1'b0;
        begin
            logic [4:0] held;
            held = {m, s};
            repeat (8) @(negedge clk);
            assert ({m, s} == held)
            else begin
                $error("outputs moved while en was low");
                failures++;
            end
        end

        if (failures != 0) $fatal(1, "FAIL %0d", failures);
        $display("PASS");
        $finish;
    end

endmodule
