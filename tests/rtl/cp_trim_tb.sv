// =============================================================================
// cp_trim_tb.sv  Pump trim against a toy oscillator and forced counts
// =============================================================================

`timescale 1ps / 1ps

module cp_trim_tb;

    localparam real F_REF = 250.0e6;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        abort = 1'b0;
    logic [15:0] preset_wait = 16'd1024;
    logic [15:0] gate_cycles = 16'd2048;
    logic [15:0] trim_target = 16'd36811;
    logic [28:0] n_word;
    logic [15:0] count_in = '0;
    logic [1:0]  preset_request;
    logic [5:0]  trim;
    logic        busy, done, fail;
    logic [3:0]  fail_cause;

    // shared multiplier, as the top wires it in TRIM
    logic        product_start, product_busy, product_done;
    logic [32:0] multiplicand;
    logic [15:0] multiplier;
    logic [48:0] product;

    cp_trim dut (
        .clk, .rst_n, .start, .abort, .preset_wait, .gate_cycles, .trim_target, .n_word,
        .count_in, .product_start, .multiplicand, .multiplier, .product_done, .product,
        .preset_request, .trim, .busy, .done, .fail, .fail_cause
    );

    serial_multiply shared (
        .clk, .rst_n, .start (product_start), .multiplicand, .multiplier,
        .busy (product_busy), .done (product_done), .product
    );

    always #2000 clk = ~clk;

    // toy ring at the three presets; gain in Hz/V, the presets 100 mV apart
    real gain = 1.7e9;
    real centre = 4.8425e9;

    function automatic real oscillator(input logic [1:0] preset);
        case (preset)
            2'b01:   return centre - 0.05 * gain;
            2'b11:   return centre + 0.05 * gain;
            default: return centre;
        endcase
    endfunction

    real edges = 0.0;
    always @(posedge clk) begin
        edges    <= edges + oscillator(preset_request) / (20.0 * F_REF);
        count_in <= 16'($rtoi(edges) % 65536);
    end

    // preset changes must lead the start of each count by at least preset_wait
    int since_change = 0;
    logic [1:0] preset_last = 2'b10;
    always @(posedge clk) begin
        since_change <= (preset_request != preset_last) ? 1 : since_change + 1;
        preset_last  <= preset_request;
    end

    `include "check.svh"
    int short_waits = 0;
    always @(posedge clk)
        if (dut.probe.phase == dut.probe.SETTLE && dut.probe.timer >= preset_wait
            && since_change < preset_wait)
            short_waits++;

    logic failed;

    task automatic trim_run(input real ratio);
        n_word = 29'($rtoi(ratio * 2.0 ** 24));
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        while (!done && !fail) @(negedge clk);
        failed = fail;
        @(negedge clk);
    endtask

    // rounded code from the count difference the trim measured
    function automatic int expected(input real ratio, input int dcount);
        real x;
        if (dcount <= 0) return 127;
        x = trim_target * $floor(ratio * 2.0 ** 12) / 2.0 ** 12 * gate_cycles
            / (real'(dcount) * 2.0 ** 19);
        return $rtoi($floor(x + 0.5));
    endfunction

    // the search with one-cycle products, as the trim computed it before the shared multiplier
    function automatic logic [6:0] reference_code(input logic [15:0] dcount, input logic [15:0] target,
                                                  input logic [28:0] word, input logic [15:0] gate);
        logic [32:0] partial;
        logic [47:0] bound;
        logic [6:0]  code, trial;
        logic [7:0]  trial_odd;
        logic [23:0] trial_scaled;
        partial = target * word[28:12];
        bound   = partial * gate;
        code    = '0;
        for (int bit_index = 6; bit_index >= 0; bit_index--) begin
            trial        = code | 7'(1 << bit_index);
            trial_odd    = {trial, 1'b0} - 8'd1;
            trial_scaled = trial_odd * dcount;
            if ({trial_scaled, 30'b0} <= {6'b0, bound}) code = trial;
        end
        return code;
    endfunction

    // every search ends on the reference code
    int exact_checks = 0;
    always @(posedge clk)
        if (dut.step == dut.SAR && dut.bit_mask == 7'd1) begin
            exact_checks++;
            check($sformatf("bit-exact code at dcount %0d, target %0d, word %0d, gate %0d",
                            dut.dcount, trim_target, n_word, gate_cycles),
                  dut.code_next == reference_code(dut.dcount, trim_target, n_word, gate_cycles));
        end

    int         dcount_seen;
    logic [5:0] trim_kept;
    always @(posedge clk) if (dut.step == dut.PRODUCT) dcount_seen = dut.difference;

    initial begin
        n_word = 29'd0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        check("reset", trim == 6'd40 && preset_request == 2'b10 && !busy);

        // typical loop: dcount near 69.6, code 40
        trim_run(19.37);
        $display("typical: dcount %0d trim %0d", dcount_seen, trim);
        check("typical passes", !failed);
        check("typical code", trim == 6'(expected(19.37, dcount_seen)) && trim >= 6'd39 && trim <= 6'd41);
        check("preset back to middle", preset_request == 2'b10);

        // a longer gate and a higher ratio give the same code within a step
        gate_cycles = 16'd8192;
        trim_run(19.37);
        check("gate 8192 code", trim == 6'(expected(19.37, dcount_seen)) && trim >= 6'd39 && trim <= 6'd41);
        gate_cycles = 16'd2048;

        gain = 1.2e9;
        trim_run(13.53);
        $display("N 13.53, 1.2 GHz/V: dcount %0d trim %0d", dcount_seen, trim);
        check("N 13.53 code", trim == 6'(expected(13.53, dcount_seen)));
        trim_kept = trim;
        gain = 1.7e9;

        // codes outside 16 to 63
        trim_target = 16'd8000;
        trim_run(19.37);
        check("code below 16", failed && fail_cause == 4'd3);
        trim_target = 16'd65000;
        trim_run(19.37);
        check("code above 63", failed && fail_cause == 4'd4);
        check("failed trim keeps the code", trim == trim_kept);

        // a ring that slows as vtune rises gives dcount 0 and the top cause
        trim_target = 16'd36811;
        gain = -1.7e9;
        trim_run(19.37);
        check("falling gain", failed && fail_cause == 4'd4);
        gain = 1.7e9;

        check("preset wait honoured", short_waits == 0);

        // rounding at x = 40.49 and 40.51 with dcount forced to 100 and N = 16:
        // x = TRIM_TARGET / 1600
        force dut.dcount = 16'd100;
        trim_target = 16'd64784;
        trim_run(16.0);
        check("40.49 rounds down", trim == 6'd40);
        trim_target = 16'd64816;
        trim_run(16.0);
        check("40.51 rounds up", trim == 6'd41);
        trim_target = 16'd25599;      // 15.999
        trim_run(16.0);
        check("15.999 is 16", !failed && trim == 6'd16);
        trim_target = 16'd24799;      // 15.499
        trim_run(16.0);
        check("15.499 fails low", failed && fail_cause == 4'd3);
        release dut.dcount;

        // random counts, targets, ratios and gates against the reference search
        begin
            int seed = 7;
            for (int run = 0; run < 24; run++) begin
                trim_target = 16'($unsigned($random(seed)) % 65536);
                gate_cycles = 16'(512 + $unsigned($random(seed)) % 15873);
                force dut.dcount = 16'($unsigned($random(seed)) % (run < 20 ? 1024 : 65536));
                trim_run(13.0 + 7.0 * ($unsigned($random(seed)) % 1000) / 1000.0);
                release dut.dcount;
            end
            gate_cycles = 16'd2048;
            trim_target = 16'd36811;
        end
        $display("bit-exact checks: %0d", exact_checks);
        check("every search checked", exact_checks == 34);

        finish();
    end

endmodule
