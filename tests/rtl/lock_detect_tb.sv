// =============================================================================
// lock_detect_tb.sv  Lock detector on locked, slipping and offset counts
// =============================================================================

`timescale 1ps / 1ps

module lock_detect_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic [15:0] count_in = '0;
    logic        locked;

    lock_detect dut (.clk, .rst_n, .enable, .count_in, .locked);

    always #2000 clk = ~clk;

    // divided edges seen at ref edge k: floor(k + phase), phase in divided cycles
    real    offset = 0.5, drift = 0.0, jitter = 0.0;
    longint cycle = 0;
    int     seed = 7;

    always @(posedge clk) begin
        real phase;
        phase    = offset + drift * cycle + jitter * ($dist_uniform(seed, -1000, 1000) / 1000.0);
        count_in <= 16'($rtoi($floor(cycle + phase)) % 65536);
        cycle    <= cycle + 1;
    end

    `include "check.svh"

    // cycles to the first lock, the longest locked stretch and the losses over a run
    int first_lock, longest, losses;

    task automatic observe(input int cycles);
        int stretch;
        logic was_locked;
        first_lock = -1;
        longest    = 0;
        losses     = 0;
        stretch    = 0;
        was_locked = 1'b0;
        for (int i = 0; i < cycles; i++) begin
            @(negedge clk);
            if (locked && first_lock < 0) first_lock = i;
            stretch = locked ? stretch + 1 : 0;
            if (stretch > longest) longest = stretch;
            if (was_locked && !locked) losses++;
            was_locked = locked;
        end
    endtask

    task automatic restart(input real new_offset, input real new_drift, input real new_jitter);
        enable = 1'b0;
        repeat (4) @(negedge clk);
        offset = new_offset;
        drift  = new_drift;
        jitter = new_jitter;
        cycle  = 0;
        @(negedge clk);
        enable = 1'b1;
    endtask

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // locked, edges halfway between samples, large jitter
        restart(0.5, 0.0, 0.45);
        observe(12000);
        $display("locked: first lock %0d, losses %0d", first_lock, losses);
        check("locked: lock after four windows", first_lock >= 1024 && first_lock <= 1040);
        check("locked: no loss", losses == 0);

        // locked, edges on the sampling edge, so every count is a coin toss
        restart(0.0, 0.0, 0.2);
        observe(12000);
        $display("edges on samples: first lock %0d, losses %0d", first_lock, losses);
        check("edges on samples: lock", first_lock >= 1024 && first_lock <= 1040);
        check("edges on samples: no loss", losses == 0);

        // slow slip, 0.37 of a count a window: no window alone sees two counts
        restart(0.5, 1.0 / 700.0, 0.05);
        observe(20000);
        $display("slow slip: first lock %0d, longest %0d, losses %0d", first_lock, longest, losses);
        check("slow slip: no lock held", longest < 2048);

        // 1 % off in frequency never locks
        restart(0.5, 0.01, 0.0);
        observe(8000);
        check("offset: no lock", first_lock < 0);

        // disable drops lock at once
        restart(0.5, 0.0, 0.1);
        observe(1100);
        check("relock before disable", locked);
        enable = 1'b0;
        @(negedge clk);
        check("disable drops lock", !locked);

        // a whole slip in lock is flagged
        restart(0.5, 0.0, 0.0);
        observe(1500);
        offset = 2.5;
        observe(10);
        check("step of two counts: loss", losses == 1);

        finish();
    end

endmodule
