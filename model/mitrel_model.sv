// =============================================================================
// mitrel_model.sv  Reference, analog loop and logic with the model scenarios
// =============================================================================

`timescale 1ps / 1fs

module mitrel_model;

    // -------------------------------------------------------------------------
    // Loop
    // -------------------------------------------------------------------------
    logic        ref_clk = 1'b0;
    logic        div_clk;
    logic        rst_n;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'd8;
    logic [31:0] reg_wdata = '0;
    logic [31:0] reg_rdata;
    logic        en_bias, en_vco, en_div, en_pfd, en_cp, en_buf;
    logic [1:0]  coarse, preset, s;
    logic [4:0]  band;
    logic [6:0]  fine;
    logic [5:0]  trim;
    logic [2:0]  m;
    logic        strobe, mon_hi, mon_lo;
    logic        locked, cal_done, fail, recal;
    logic        clk_out, gate_open;
    real         temp_c;

    mitrel_analog analog (
        .ref_clk(ref_clk), .div_clk(div_clk),
        .en_bias(en_bias), .en_vco(en_vco), .en_div(en_div), .en_pfd(en_pfd), .en_cp(en_cp),
        .en_buf(en_buf), .coarse(coarse), .band(band), .fine(fine), .trim(trim),
        .preset(preset), .strobe(strobe), .mon_hi(mon_hi), .mon_lo(mon_lo), .m(m), .s(s),
        .clk_out(clk_out), .gate_open(gate_open), .temp_c(temp_c)
    );

    mitrel_ctrl control (
        .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .en_bias(en_bias), .en_vco(en_vco), .en_div(en_div), .en_pfd(en_pfd), .en_cp(en_cp),
        .en_buf(en_buf), .coarse(coarse), .band(band), .fine(fine), .trim(trim),
        .preset(preset), .strobe(strobe), .mon_hi(mon_hi), .mon_lo(mon_lo), .m(m), .s(s),
        .locked(locked), .cal_done(cal_done), .fail(fail), .recal(recal)
    );

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------
    string  scenario, out_dir;
    int     n_int, frac, code, refresh, summary, events, records, steps;
    real    value, ratio, t_period, step, ppm, ramp_a, ramp_b, ramp_ms, stop_us, temp_start;
    logic   has_ramp_b;

    initial begin
        if (!$value$plusargs("scenario=%s", scenario)) scenario = "cold";
        if (!$value$plusargs("out=%s", out_dir)) out_dir = ".";
        n_int = $value$plusargs("n_int=%d", code) ? code : 19;
        frac  = $value$plusargs("frac=%d", code) ? code : 6207570;
        if ($value$plusargs("ratio=%f", ratio)) begin
            n_int = $rtoi($floor(ratio));
            frac  = $rtoi($floor((ratio - n_int) * 16777216.0 + 0.5));
        end
        temp_c   = $value$plusargs("temp=%f", value) ? value : analog.P_TEMP_NOM;
        temp_start = temp_c;
        step     = ($value$plusargs("step_ps=%f", value) ? value : 0.0) * 1.0e-12;
        ppm      = $value$plusargs("ref_ppm=%f", value) ? value : 0.0;
        refresh  = $value$plusargs("refresh=%d", code) ? code : 12500;
        ramp_a   = $value$plusargs("ramp_a=%f", value) ? value : analog.P_TEMP_NOM;
        has_ramp_b = $value$plusargs("ramp_b=%f", ramp_b);
        ramp_ms  = $value$plusargs("ramp_ms=%f", value) ? value : 2.0;
        t_period = 1.0 / analog.P_F_REF;
        events  = $fopen({out_dir, "/events.txt"}, "w");
        records = $fopen({out_dir, "/ref.txt"}, "w");
        steps   = $fopen({out_dir, "/steps.txt"}, "w");
        $fwrite(events, "# t kind value\n");
        $fwrite(records, "# k t_nom phase f e_div fine gate\n");
        $fwrite(steps, "# step k t_nom phase f fine temp\n");
    end

    // -------------------------------------------------------------------------
    // Reference source
    // -------------------------------------------------------------------------
    // Edges lie on a grid k / fref (times 1 + ppm), moved by the shift once the
    // step is applied. The nominal edge time of cycle k is where records are taken.
    // The source's reals sit in an array, which Icarus reads far faster than scalars.
    localparam int NOMINAL = 0, EDGE = 1, SHIFT = 2, GRID = 3;
    real  clock [0:3];
    int   k_ref = 0;
    logic record_ref = 1'b0;

    task write_record(input int k, input real t);
        analog.peek(t);
        $fwrite(records, "%0d %.12e %.15e %.9e %.6e %0d %0d\n", k, t, analog.pk_phase,
                analog.pk_freq, analog.last_err, fine, analog.gate_open && t >= analog.t_gate_open);
    endtask

    initial begin
        #1;
        clock[SHIFT] = 0.0;
        clock[GRID] = t_period * (1.0 + 1.0e-6 * ppm) * 1.0e12;
        forever begin
            k_ref = k_ref + 1;
            clock[NOMINAL] = k_ref * clock[GRID];
            clock[EDGE] = clock[NOMINAL] + clock[SHIFT];
            if (clock[SHIFT] >= 0.0) begin
                #(clock[NOMINAL] - $realtime);
                if (record_ref) write_record(k_ref, clock[NOMINAL] * 1.0e-12);
                #(clock[EDGE] - $realtime);
                ref_clk = 1'b1;
            end else begin
                #(clock[EDGE] - $realtime);
                ref_clk = 1'b1;
                #(clock[NOMINAL] - $realtime);
                if (record_ref) write_record(k_ref, clock[NOMINAL] * 1.0e-12);
            end
            #(clock[EDGE] + 0.5 * clock[GRID] - $realtime);
            ref_clk = 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Register port
    // -------------------------------------------------------------------------
    task write_reg(input logic [3:0] addr, input logic [31:0] data);
        @(negedge ref_clk);
        reg_we = 1'b1;
        reg_addr = addr;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_we = 1'b0;
        reg_addr = 4'd8;

        // a refused write would leave the scenario on the old value unnoticed
        #1;
        if (reg_rdata[11]) begin
            $display("model: register %0d refused the value %0d", addr, data);
            $fatal(1);
        end
    endtask

    task cycles(input int n);
        repeat (n) @(posedge ref_clk);
    endtask

    logic [31:0] ctrl_word = '0;

    task set_ctrl(input int bit_index, input logic value);
        ctrl_word[bit_index] = value;
        write_reg(4'd0, ctrl_word);
    endtask

    // -------------------------------------------------------------------------
    // Events
    // -------------------------------------------------------------------------
    real t_lock = -1.0;
    real t_cal = -1.0;
    real vtune_lock = 0.0;
    real t_step = -1.0;
    real t_exit = -1.0;
    int  fine_low = 127;
    int  fine_high = 0;
    int  lock_losses = 0;
    logic in_standby = 1'b0;

    function real now_s();
        return $realtime * 1.0e-12;
    endfunction

    always @(posedge locked) begin
        $fwrite(events, "%.9e locked 1\n", now_s());
        if (t_lock < 0.0) begin
            t_lock = now_s();
            analog.peek(now_s());
            vtune_lock = analog.pk_vtune;
        end
    end

    always @(negedge locked) if (rst_n === 1'b1) begin
        $fwrite(events, "%.9e locked 0\n", now_s());
        if (!in_standby && !ctrl_word[1]) lock_losses = lock_losses + 1;
    end

    always @(posedge cal_done) begin
        $fwrite(events, "%.9e cal_done 1\n", now_s());
        $fwrite(events, "%.9e fine %0d\n", now_s(), fine);
        t_cal = now_s();
        fine_low = fine;
        fine_high = fine;
    end

    always @(posedge fail) $fwrite(events, "%.9e fail %0d\n", now_s(), reg_rdata[7:4]);
    always @(posedge recal) $fwrite(events, "%.9e recal 1\n", now_s());
    always @(posedge gate_open) $fwrite(events, "%.9e gate %.9e\n", now_s(), analog.t_gate_open);

    always @(fine) if (cal_done === 1'b1) begin
        $fwrite(events, "%.9e fine %0d\n", now_s(), fine);
        if (fine < fine_low) fine_low = fine;
        if (fine > fine_high) fine_high = fine;
    end

    // -------------------------------------------------------------------------
    // Fine step windows (ramp)
    // -------------------------------------------------------------------------
    // Each strobe starts a buffer of up to 16 cycles. A fine change within them
    // writes the buffer and the next 1024 cycles; otherwise the buffer is dropped.
    logic watch_steps = 1'b0;
    int   step_index = 0;
    int   buffer_k [0:15];
    real  buffer_t [0:15];
    real  buffer_phase [0:15];
    real  buffer_f [0:15];
    int   buffer_fine [0:15];
    real  buffer_temp [0:15];

    always @(posedge strobe) if (watch_steps) begin : fine_window
        int   n, start_fine;
        real  t;
        start_fine = fine;
        for (n = 0; n < 16 && fine == start_fine; n++) begin
            @(posedge ref_clk);
            t = k_ref * t_period;
            analog.peek(t);
            buffer_k[n] = k_ref;
            buffer_t[n] = t;
            buffer_phase[n] = analog.pk_phase;
            buffer_f[n] = analog.pk_freq;
            buffer_fine[n] = fine;
            buffer_temp[n] = temp_c;
        end
        if (fine != start_fine) begin
            for (int i = 0; i < n; i++)
                $fwrite(steps, "%0d %0d %.12e %.15e %.9e %0d %.3f\n", step_index, buffer_k[i],
                        buffer_t[i], buffer_phase[i], buffer_f[i], buffer_fine[i], buffer_temp[i]);
            repeat (1024) begin
                @(posedge ref_clk);
                t = k_ref * t_period;
                analog.peek(t);
                $fwrite(steps, "%0d %0d %.12e %.15e %.9e %0d %.3f\n", step_index, k_ref, t,
                        analog.pk_phase, analog.pk_freq, fine, temp_c);
            end
            step_index = step_index + 1;
        end
    end

    // -------------------------------------------------------------------------
    // Scenario steps
    // -------------------------------------------------------------------------
    task cold_start();
        rst_n = 1'b0;
        cycles(4);
        rst_n = 1'b1;
        cycles(2);
        write_reg(4'd1, n_int);
        write_reg(4'd2, frac);
        if ($value$plusargs("trim_target=%d", code)) write_reg(4'd3, code);
        if ($value$plusargs("wake_open=%d", code)) write_reg(4'd5, code);
        if ($value$plusargs("preset_wait=%d", code)) write_reg(4'd6, code);
        if ($value$plusargs("gate=%d", code)) write_reg(4'd7, code);
        write_reg(4'd4, refresh);
        set_ctrl(0, 1'b1);
        fork
            wait (locked === 1'b1);
            wait (fail === 1'b1);
        join_any
        disable fork;
        if (fail === 1'b1) finish_run();
    endtask

    task strobes(input int n);
        repeat (n) @(posedge strobe);
    endtask

    real t_sleep, interval;

    task ramp_leg(input real t_from, input real t_to);
        int updates;
        $fwrite(events, "%.9e temp %.3f\n", now_s(), t_to);
        updates = $rtoi(ramp_ms * 1.0e-3 / (256.0 * t_period));
        for (int i = 1; i <= updates; i++) begin
            cycles(256);
            temp_c = t_from + (t_to - t_from) * i / updates;
        end
    endtask

    // step on every reference edge after the 256th recorded one
    task run_cold();
        cold_start();
        step_pair_window();
    endtask

    // calibrate at +temp, ramp to +ramp_a, let track centre fine, then the step
    task run_drift();
        cold_start();
        cycles(4096);
        ramp_leg(temp_start, ramp_a);
        centre_fine();
        step_pair_window();
    endtask

    // until a strobe after the ramp leaves fine where it was
    task centre_fine();
        int last;
        last = -1;
        while (fine != last) begin
            last = fine;
            strobes(1);
            cycles(8);
        end
    endtask

    task step_pair_window();
        strobes(2);
        record_ref = 1'b1;
        analog.rec_div = 1'b1;
        cycles(256);
        @(negedge ref_clk);
        t_step = (k_ref + 1) * t_period;
        clock[SHIFT] = step * 1.0e12;
        cycles(3840);
        record_ref = 1'b0;
        analog.rec_div = 1'b0;
    endtask

    task run_spread();
        cold_start();
        cycles(1024);
        set_ctrl(2, 1'b1);
        cycles(2000);
        record_ref = 1'b1;
        cycles(18000);
        record_ref = 1'b0;
    endtask

    // The exit comes 6 cycles before the next refresh would start, after the
    // longest droop. The interval is measured, not assumed from REFRESH.
    task run_standby();
        cold_start();
        cycles(4096);
        in_standby = 1'b1;
        set_ctrl(1, 1'b1);
        $fwrite(events, "%.9e standby 1\n", now_s());
        @(negedge en_vco);
        t_sleep = now_s();
        @(posedge en_vco);
        interval = now_s() - t_sleep;
        $fwrite(events, "%.9e refresh %.9e\n", now_s(), interval);
        @(negedge en_vco);
        cycles($rtoi(interval / t_period) - 70);
        record_ref = 1'b1;
        cycles(64);
        assert (en_vco === 1'b0) else $fatal(1, "refresh began before the exit");

        // exit request, taken on the next reference edge
        ctrl_word[1] = 1'b0;
        @(negedge ref_clk);
        reg_we = 1'b1;
        reg_addr = 4'd0;
        reg_wdata = ctrl_word;
        @(posedge ref_clk);
        t_exit = now_s();
        $fwrite(events, "%.9e exit 1\n", t_exit);
        @(negedge ref_clk);
        reg_we = 1'b0;
        reg_addr = 4'd8;
        in_standby = 1'b0;
        cycles(2048 - 2);
        record_ref = 1'b0;
    endtask

    task run_ramp();
        cold_start();
        cycles(4096);
        watch_steps = 1'b1;
        ramp_leg(temp_start, ramp_a);
        ramp_leg(ramp_a, temp_start);
        if (has_ramp_b) begin
            ramp_leg(temp_start, ramp_b);
            ramp_leg(ramp_b, temp_start);
        end
        cycles(1100);
    endtask

    initial begin
        #2;
        if (!$value$plusargs("stop_us=%f", stop_us)) stop_us = 0.0;
        if (scenario == "cold") run_cold();
        else if (scenario == "spread") run_spread();
        else if (scenario == "standby") run_standby();
        else if (scenario == "ramp") run_ramp();
        else if (scenario == "drift") run_drift();
        else $fatal(1, "unknown scenario %s", scenario);
        finish_run();
    end

    initial begin
        #3;
        if (stop_us > 0.0) begin
            #(stop_us * 1.0e6);
            $fatal(1, "scenario %s did not finish within %.1f us", scenario, stop_us);
        end
    end

    // -------------------------------------------------------------------------
    // Summary
    // -------------------------------------------------------------------------
    task finish_run();
        reg_addr = 4'd8;
        #1;
        summary = $fopen({out_dir, "/summary.txt"}, "w");
        $fwrite(summary, "scenario = %s\n", scenario);
        $fwrite(summary, "n_int = %0d\nfrac = %0d\n", n_int, frac);
        $fwrite(summary, "temp_start = %.3f\ntemp_end = %.3f\n", temp_start, temp_c);
        $fwrite(summary, "coarse = %0d\nband = %0d\nfine = %0d\ntrim = %0d\n",
                coarse, band, fine, trim);
        $fwrite(summary, "fail_cause = %0d\n", reg_rdata[7:4]);
        $fwrite(summary, "cal_done_s = %.9e\nlock_s = %.9e\n", t_cal, t_lock);
        $fwrite(summary, "vtune_lock = %.6f\n", vtune_lock);
        $fwrite(summary, "step_s = %.6e\nt_step_s = %.9e\n", step, t_step);
        $fwrite(summary, "t_exit_s = %.9e\nt_gate_s = %.9e\n", t_exit, analog.t_gate_open);
        $fwrite(summary, "fine_low = %0d\nfine_high = %0d\n", fine_low, fine_high);
        $fwrite(summary, "lock_losses = %0d\nfine_steps = %0d\n", lock_losses, step_index);
        $fwrite(summary, "recal = %0d\n", recal);
        $fwrite(summary, "end_s = %.9e\n", now_s());
        $fwrite(summary, "assertions = 0\n");
        $fclose(summary);
        $fclose(events);
        $fclose(records);
        $fclose(steps);
        $fclose(analog.div_file);
        $finish;
    endtask

endmodule
