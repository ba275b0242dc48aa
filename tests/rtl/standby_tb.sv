// =============================================================================
// standby_tb.sv  Enable order of entry, refresh, wake and stop
// =============================================================================

`timescale 1ps / 1ps

module standby_tb;

    localparam logic [3:0] OFF = 4'd0, BIAS = 4'd1, START = 4'd2, LOCK_WAIT = 4'd6,
                           LOCKED = 4'd7, STOP = 4'd11, FAIL = 4'd15;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  state = OFF;
    logic        sleep_request = 1'b0;
    logic [19:0] refresh_interval = 20'd3000;
    logic [9:0]  wake_open = 10'd150;
    logic        locked = 1'b0;
    logic [1:0]  preset_target = 2'b00;
    logic [1:0]  preset;
    logic        en_bias, en_vco, en_div, en_buf, pump_request, en_pfd, en_cp;
    logic [3:0]  status_state;
    logic        tracking;

    standby dut (
        .clk, .rst_n, .state, .preset_target, .sleep_request, .refresh_interval, .wake_open,
        .locked, .en_bias, .en_vco, .en_div, .en_buf, .pump_request, .en_pfd, .en_cp,
        .preset, .status_state, .tracking
    );

    always #2000 clk = ~clk;

    // time of every enable change, in half reference cycles
    function automatic longint half();
        return longint'($time / 2000);
    endfunction

    longint vco_on, vco_off, div_on, div_off, pfd_on, pfd_off, buf_on, buf_off;
    int     vco_rises = 0, buf_rises = 0, gate_openings = 0;
    always @(posedge en_vco)  begin vco_on  = half(); vco_rises++; end
    always @(negedge en_vco)  vco_off = half();
    always @(posedge en_div)  div_on  = half();
    always @(negedge en_div)  div_off = half();
    always @(posedge en_pfd)  pfd_on  = half();
    always @(negedge en_pfd)  pfd_off = half();
    always @(posedge en_buf)  begin buf_on = half(); buf_rises++; end
    always @(negedge en_buf)  buf_off = half();

    `include "check.svh"

    // every enable keeps the ones it rests on, checked once same-time changes settle
    int order_errors = 0;
    always @(en_bias or en_vco or en_div or en_pfd or en_cp or en_buf or preset) begin
        #1;
        if ((en_vco && !en_bias) || (en_cp && !en_bias) || (en_div && !en_vco)
            || (en_pfd && !en_div) || (en_buf && !en_vco) || (en_pfd && preset != 2'b00)) begin
            $display("FAIL order at %0t: bias %b vco %b div %b pfd %b cp %b buf %b preset %b",
                     $time, en_bias, en_vco, en_div, en_pfd, en_cp, en_buf, preset);
            order_errors++;
        end
    end

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    // wait for the standby controller to be asleep
    task automatic until_asleep();
        while (!(status_state == 4'd8 && !en_vco)) @(negedge clk);
    endtask

    initial begin
        cycles(2);
        rst_n = 1'b1;
        check("reset: all off", !en_bias && !en_vco && !en_div && !en_buf && !en_pfd && !en_cp);

        // calibration states, the preset following the sequencer's once the pump is off
        state = BIAS;  cycles(2);
        check("bias", en_bias && !en_vco);
        state = START; preset_target = 2'b10; cycles(2);
        check("start", en_bias && en_vco && en_div && !en_pfd && !en_buf && preset == 2'b10);
        state = LOCK_WAIT; preset_target = 2'b00; cycles(2);
        check("lock wait", en_pfd && en_cp && !en_buf && preset == 2'b00);

        // no lock: fail drops the loop before the divider, and the ring after it
        state = FAIL; preset_target = 2'b10; cycles(3);
        check("fail from lock wait", en_bias && !en_vco && !en_pfd && preset == 2'b10);
        state = START; cycles(3);
        state = LOCK_WAIT; preset_target = 2'b00; cycles(3);

        // recalibration from lock reopens the preset only after the pump is off
        state = LOCKED; cycles(3);
        state = START; preset_target = 2'b10; cycles(3);
        check("recal: preset back, loop open", preset == 2'b10 && !en_pfd && !en_buf && en_vco);
        state = LOCK_WAIT; preset_target = 2'b00; cycles(3);
        state = LOCKED; cycles(2);
        check("locked", en_buf && en_pfd && status_state == 4'd0 && tracking);

        // entry: gate, then pump two cycles later, then ring and divider
        sleep_request = 1'b1;
        cycles(8);
        $display("entry: buf %0d pfd %0d div %0d vco %0d (half cycles)", buf_off, pfd_off, div_off, vco_off);
        check("entry: pump 2.5 cycles after the gate", pfd_off - buf_off == 5);
        check("entry: ring and divider 4 cycles after the gate", vco_off - buf_off == 8 && div_off == vco_off);
        check("entry: status", status_state == 4'd8 && !tracking && en_bias);
        gate_openings = buf_rises;

        // refresh after refresh_interval cycles with the gate closed, back after lock + 1024
        cycles(2990);
        check("asleep before the refresh", !en_vco);
        cycles(20);
        check("refresh: ring on, gate closed", en_vco && !en_buf && status_state == 4'd9);
        check("refresh: interval", vco_on - vco_off == 2 * 3000);
        check("refresh: divider at cycle 2, pump half a cycle later",
              div_on - vco_on == 4 && pfd_on - div_on == 1);
        cycles(500);
        locked = 1'b1;
        cycles(1020);
        check("refresh: held after lock", en_vco && tracking);
        cycles(10);
        locked = 1'b0;
        check("refresh: back to sleep 1024 after lock", !en_vco && !en_buf);

        // a refresh that never locks ends after 8192 cycles
        until_asleep();
        cycles(3000 + 8190);
        check("refresh without lock: still on", en_vco);
        cycles(10);
        check("refresh without lock: ends at 8192", !en_vco && !en_buf);

        // exit: ring at 0, divider at 2, detector and pump at 2.5, gate at wake_open
        until_asleep();
        check("gate closed through the refreshes", buf_rises == gate_openings);
        cycles(100);
        sleep_request = 1'b0;
        cycles(200);
        $display("wake: vco %0d div %0d pfd %0d buf %0d (half cycles)", vco_on, div_on, pfd_on, buf_on);
        check("wake: divider at cycle 2", div_on - vco_on == 4);
        check("wake: pump on the falling edge after", pfd_on - div_on == 1 && en_cp);
        check("wake: gate at wake_open", buf_on - vco_on == 2 * 150);
        check("wake: running", status_state == 4'd0 && en_buf);

        // exit during a refresh: gate wake_open after the request
        wake_open = 10'd16;
        sleep_request = 1'b1;
        until_asleep();
        cycles(3000);
        check("second refresh started", en_vco && !en_div);
        sleep_request = 1'b0;
        begin
            longint request;
            @(posedge clk);
            request = half();
            cycles(40);
            check("exit in refresh: gate 16 after the request", buf_on - request == 2 * 16);
        end

        // stop from lock: gate first, the rest held until the sequencer is off
        state = STOP;
        cycles(2);
        check("stop: gate closed, ring running", !en_buf && en_vco && !en_pfd);
        state = OFF;
        cycles(2);
        check("off", !en_bias && !en_vco && !en_div && !en_pfd);

        // stop while asleep keeps the ring off
        state = LOCKED;
        cycles(3);
        sleep_request = 1'b1;
        until_asleep();
        begin
            int rises;
            rises = vco_rises;
            state = STOP;
            cycles(4);
            state = OFF;
            cycles(2);
            check("stop asleep: ring stays off", vco_rises == rises && !en_vco);
        end

        // fail keeps only the bias
        state = FAIL;
        cycles(2);
        check("fail", en_bias && !en_vco && !en_div && !en_pfd && !en_buf);

        check("enable order held throughout", order_errors == 0);

        finish();
    end

endmodule
