// =============================================================================
// serial_multiply_tb.sv  Serial products against the one-cycle product
// =============================================================================

`timescale 1ps / 1ps

module serial_multiply_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [32:0] multiplicand = '0;
    logic [15:0] multiplier = '0;
    logic        busy, done;
    logic [48:0] product;

    serial_multiply dut (.*);

    always #2000 clk = ~clk;

    `include "check.svh"

    // one product, with the operands changed while it runs
    task automatic multiply(input logic [32:0] a, input logic [15:0] b);
        logic [48:0] kept;
        int          cycles;
        kept = product;
        @(negedge clk);
        multiplicand = a;
        multiplier   = b;
        start        = 1'b1;
        @(negedge clk);
        start        = 1'b0;
        multiplicand = ~a;
        multiplier   = ~b;
        cycles       = 1;
        while (!done) begin
            check("product held while busy", product == kept && busy);
            @(negedge clk);
            cycles++;
        end
        check($sformatf("%0d x %0d", a, b), product == 49'(a) * 49'(b));
        check($sformatf("17 cycles, not %0d", cycles), cycles == 17);
        @(negedge clk);
        check("idle after done", !busy && !done && product == 49'(a) * 49'(b));
    endtask

    initial begin
        int seed = 11;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        check("reset", !busy && !done && product == '0);

        // ends of the operand ranges
        multiply('0, '0);
        multiply('1, '1);
        multiply('1, 16'd1);
        multiply(33'd1, '1);
        multiply({4'b0, 29'd318767104}, 16'd2048);
        multiply({16'b0, 17'd79339}, 16'd36811);

        // random operands
        for (int run = 0; run < 200; run++)
            multiply({$random(seed), $random(seed)}, 16'($random(seed)));

        finish();
    end

endmodule
