// =============================================================================
// track_tb.sv  Centring steps, strobe timing and end stops
// =============================================================================

`timescale 1ps / 1ps

module track_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       clear = 1'b1;
    logic       enable = 1'b0;
    logic [6:0] fine = 7'd64;
    logic       hi_level = 1'b0, lo_level = 1'b0;
    logic       mon_hi = 1'b0, mon_lo = 1'b0;
    logic       hi_sync, lo_sync;
    logic       strobe, step_up, step_down, at_end;

    track dut (
        .clk, .rst_n, .clear, .enable, .fine, .mon_hi(hi_sync), .mon_lo(lo_sync),
        .strobe, .step_up, .step_down, .at_end
    );

    sync2 #(.WIDTH(2)) monitor_sync (.clk, .rst_n, .d({mon_hi, mon_lo}), .q({hi_sync, lo_sync}));

    always #2000 clk = ~clk;

    // monitor: decides 1 ns after the strobe rises and holds to the next strobe
    always @(posedge strobe) begin
        #1000;
        mon_hi = hi_level;
        mon_lo = lo_level;
    end

    // fine code as band_search applies the steps
    always @(posedge clk) begin
        if (step_up && fine != 7'd127)  fine <= fine + 7'd1;
        if (step_down && fine != 7'd0)  fine <= fine - 7'd1;
    end

    `include "check.svh"
    int strobes = 0, wide = 0;
    longint last_strobe = -1, interval = 0;
    longint cycle = 0;

    always @(posedge clk) cycle <= cycle + 1;

    always @(posedge clk) begin
        if (strobe) begin
            if (last_strobe >= 0) interval = cycle - last_strobe;
            last_strobe = cycle;
            strobes++;
        end
    end

    // strobe is one reference cycle wide
    logic strobe_last = 1'b0;
    always @(negedge clk) begin
        if (strobe && strobe_last) wide++;
        strobe_last <= strobe;
    end

    task automatic hold_levels(input logic hi, input logic lo, input int cycles);
        hi_level = hi;
        lo_level = lo;
        repeat (cycles) @(negedge clk);
    endtask

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        clear = 1'b0;

        // disabled: no strobe
        hold_levels(1'b1, 1'b0, 6000);
        check("no strobe while disabled", strobes == 0 && fine == 7'd64);

        // vctrl high: fine rises one step a strobe, every 4096 cycles
        enable = 1'b1;
        hold_levels(1'b1, 1'b0, 3 * 4100);
        $display("high: strobes %0d interval %0d fine %0d", strobes, interval, fine);
        check("three strobes", strobes == 3);
        check("interval 4096", interval == 4096);
        check("fine up three", fine == 7'd67);
        check("strobe one cycle wide", wide == 0);

        // inside the window: hold
        hold_levels(1'b0, 1'b0, 2 * 4100);
        check("inside: fine holds", fine == 7'd67);

        // vctrl low: fine falls
        hold_levels(1'b0, 1'b1, 2 * 4100);
        check("low: fine down two", fine == 7'd65);

        // both set is no reading
        hold_levels(1'b1, 1'b1, 4100);
        check("both: fine holds", fine == 7'd65);

        // a paused timer keeps its count, as over the short relocks of standby refreshes
        begin
            int strobes_before, cycles_after;
            hi_level = 1'b0;
            lo_level = 1'b0;
            @(posedge strobe);
            @(negedge clk);
            hold_levels(1'b0, 1'b0, 2999);
            enable = 1'b0;
            strobes_before = strobes;
            hold_levels(1'b1, 1'b0, 10000);
            check("paused: no strobe, fine holds", fine == 7'd65 && strobes == strobes_before);
            enable = 1'b1;
            cycles_after = 0;
            while (strobes == strobes_before && cycles_after < 5000) begin
                @(negedge clk);
                cycles_after++;
            end
            // 2999 enabled edges before the pause and 1097 after it make the 4096, and
            // the strobe counter sees the strobe one edge later
            check($sformatf("paused: strobe %0d cycles after the pause ends", cycles_after),
                  cycles_after == 4096 - 2999 + 1);
            hold_levels(1'b0, 1'b0, 8);
        end

        // end stop at 127: flag and hold
        fine = 7'd125;
        hold_levels(1'b1, 1'b0, 3 * 4100);
        check("top: flag", at_end && fine == 7'd127);
        begin
            int before_hold;
            before_hold = strobes;
            hold_levels(1'b0, 1'b1, 2 * 4100);
            check("top: holds", fine == 7'd127 && strobes == before_hold);
        end

        // clear and the bottom end stop
        clear = 1'b1;
        @(negedge clk);
        clear = 1'b0;
        check("clear drops flag", !at_end);
        fine = 7'd2;
        hold_levels(1'b0, 1'b1, 3 * 4100);
        check("bottom: flag", at_end && fine == 7'd0);

        finish();
    end

endmodule
