// =============================================================================
// logic_tb.sv  Self-checking logic bench around the loop model
// =============================================================================

`timescale 1ps / 1fs

module logic_tb;

    // register addresses
    localparam int CTRL        = 0;
    localparam int N_INT       = 1;
    localparam int FRAC        = 2;
    localparam int TRIM_TARGET = 3;
    localparam int REFRESH     = 4;
    localparam int WAKE_OPEN   = 5;
    localparam int PRESET_WAIT = 6;
    localparam int GATE        = 7;
    localparam int STATUS      = 8;
    localparam int CODES       = 9;

    localparam int RUN         = 32'h1;
    localparam int STANDBY     = 32'h2;
    localparam int SPREAD      = 32'h4;
    localparam int RECAL       = 32'h8;

    localparam int RATIO_INT   = 19;
    localparam int RATIO_FRAC  = 6207570;
    localparam real RATIO      = 19.37;

    localparam int CALIBRATION_LIMIT = 80000;

    // TRIM_TARGET that calibrates at every corner
    localparam int TRIM_TARGET_LOWEST  = 29952;
    localparam int TRIM_TARGET_HIGHEST = 42496;

    // =========================================================================
    // Reference, controller and model
    // =========================================================================

    real  ref_half_ps = 2000.0;
    logic ref_clk = 1'b0;

    always #(ref_half_ps) ref_clk = ~ref_clk;

    logic        rst_n = 1'bx;     // falls at the first restart, as a power-up reset
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [31:0] reg_wdata = '0;
    logic [31:0] reg_rdata;

    logic        div_clk;
    logic        en_bias, en_vco, en_div, en_pfd, en_cp, en_buf, strobe;
    logic [1:0]  coarse, preset, s;
    logic [4:0]  band;
    logic [6:0]  fine;
    logic [5:0]  trim;
    logic [2:0]  m;
    logic        locked, cal_done, fail, recal;
    logic        analog_hi, analog_lo, clk_out, gate_open;
    real         temp_c;

    // fault hooks of the bench: a pump that stops, a monitor stuck at one reading,
    // a high trim preset that stays at the low voltage
    logic pump_cut          = 1'b0;
    logic stuck_hi          = 1'b0;
    logic stuck_lo          = 1'b0;
    logic high_preset_stuck = 1'b0;
    logic [15:0] forced_target;

    mitrel_ctrl ctrl (
        .ref_clk, .div_clk, .rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .en_bias, .en_vco, .en_div, .en_pfd, .en_cp, .en_buf, .coarse, .band, .fine, .trim,
        .preset, .strobe,
        .mon_hi ((analog_hi || stuck_hi) && !stuck_lo),
        .mon_lo ((analog_lo || stuck_lo) && !stuck_hi),
        .m, .s, .locked, .cal_done, .fail, .recal
    );

    mitrel_analog analog (
        .ref_clk, .div_clk, .en_bias, .en_vco, .en_div, .en_pfd,
        .en_cp (en_cp && !pump_cut),
        .en_buf, .coarse, .band, .fine, .trim,
        .preset ((high_preset_stuck && preset == 2'b11) ? 2'b01 : preset),
        .strobe,
        .mon_hi (analog_hi), .mon_lo (analog_lo), .m, .s, .clk_out, .gate_open, .temp_c
    );

    // =========================================================================
    // Records
    // =========================================================================

    longint  cycle = 0;
    longint  vco_rise, div_rise, buf_rise;
    realtime pfd_rise_at, div_rise_at;
    int      strobes = 0, losses = 0, buf_rises = 0, vco_rises = 0, refresh_locks = 0;

    always @(posedge ref_clk) cycle++;

    always @(posedge en_vco) begin vco_rise = cycle; vco_rises++; end
    always @(posedge en_buf) begin buf_rise = cycle; buf_rises++; end
    always @(posedge en_pfd) pfd_rise_at = $realtime;
    always @(posedge strobe) strobes++;
    always @(negedge locked) losses++;

    int strobes_at_lock = 0;
    always @(posedge locked) strobes_at_lock = strobes;
    always @(posedge ctrl.lock_flag) if (ctrl.standby_state == 4'd9) refresh_locks++;

    always @(posedge en_div) begin
        div_rise    = cycle;
        div_rise_at = $realtime;
    end

    // divided and reference edges kept while a wake is watched
    logic    keep_edges = 1'b0;
    realtime divided_edges[$], reference_edges[$];

    always @(posedge div_clk) if (keep_edges) divided_edges.push_back($realtime);
    always @(posedge ref_clk) if (keep_edges) reference_edges.push_back($realtime);

    // output pulse widths while measure_output is set
    logic    measure_output = 1'b0;
    realtime output_rise = 0.0, output_fall = 0.0;
    real     shortest_high, shortest_low;
    int      output_rises = 0;

    always @(posedge clk_out) begin
        if (measure_output && output_rises > 0 && $realtime - output_fall < shortest_low)
            shortest_low = $realtime - output_fall;
        output_rise = $realtime;
        output_rises++;
    end

    always @(negedge clk_out) begin
        if (measure_output && $realtime - output_rise < shortest_high)
            shortest_high = $realtime - output_rise;
        output_fall = $realtime;
    end

    // =========================================================================
    // Cases
    // =========================================================================

    int    cases = 0, failures = 0;
    logic  case_ok;
    string case_name;

    task automatic begin_case(input string name);
        case_name = name;
        case_ok   = 1'b1;
    endtask

    task automatic expect_that(input logic condition, input string what);
        if (!condition) begin
            case_ok = 1'b0;
            $display("  %s: not met: %s", case_name, what);
        end
    endtask

    task automatic end_case();
        cases++;
        if (!case_ok) failures++;
        $display("case %s %s", case_name, case_ok ? "pass" : "fail");
    endtask

    // =========================================================================
    // Register port and waits
    // =========================================================================

    task automatic write_reg(input int address, input logic [31:0] data);
        @(negedge ref_clk);
        reg_we    = 1'b1;
        reg_addr  = address[3:0];
        reg_wdata = data;
        @(negedge ref_clk);
        reg_we    = 1'b0;
        reg_addr  = 4'(CTRL);
    endtask

    // a read spans one rising edge, which clears STATUS.refused
    task automatic read_reg(input int address, output logic [31:0] data);
        @(negedge ref_clk);
        reg_addr = address[3:0];
        #1;
        data = reg_rdata;
        @(negedge ref_clk);
        reg_addr = 4'(CTRL);
    endtask

    task automatic run_cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    task automatic wait_calibration(input int limit, output int waited);
        waited = 0;
        while (!cal_done && !fail && waited < limit) begin
            @(posedge ref_clk);
            waited++;
        end
    endtask

    task automatic wait_locked(input int limit, output int waited);
        waited = 0;
        while (!locked && waited < limit) begin
            @(posedge ref_clk);
            waited++;
        end
    endtask

    task automatic wait_failed(input int limit, output int waited);
        waited = 0;
        while (!fail && waited < limit) begin
            @(posedge ref_clk);
            waited++;
        end
    endtask

    task automatic restart(input int n_int, input int frac);
        rst_n = 1'b0;
        run_cycles(4);
        rst_n = 1'b1;
        run_cycles(2);
        write_reg(N_INT, n_int);
        write_reg(FRAC, frac);
        write_reg(CTRL, RUN);
    endtask

    // oscillator phase in cycles at the present time, from the model's closed form
    task automatic oscillator_phase(output real phase);
        analog.peek($realtime * 1.0e-12);
        phase = analog.pk_phase;
    endtask

    // lowest, highest and mean of the oscillator frequency averaged over 64 reference
    // cycles, each window taken from the phase at its two ends
    task automatic frequency_windows(input int windows, output real lowest, output real highest,
                                     output real mean);
        real     average, total, phase_start, phase_end;
        realtime time_start;
        lowest  = 1.0e30;
        highest = 0.0;
        total   = 0.0;
        @(posedge ref_clk);
        for (int w = 0; w < windows; w++) begin
            oscillator_phase(phase_start);
            time_start = $realtime;
            repeat (64) @(posedge ref_clk);
            oscillator_phase(phase_end);
            average = (phase_end - phase_start) / (($realtime - time_start) * 1.0e-12);
            total += average;
            if (average < lowest)  lowest  = average;
            if (average > highest) highest = average;
        end
        mean = total / windows;
    endtask

    function automatic real target_hz();
        return RATIO * 1.0e12 / (2.0 * ref_half_ps);
    endfunction

    typedef struct packed {
        logic [1:0] coarse;
        logic [4:0] band;
        logic [6:0] fine;
        logic [5:0] trim;
    } codes_t;

    function automatic codes_t codes_now();
        codes_t result;
        result.coarse = coarse;
        result.band   = band;
        result.fine   = fine;
        result.trim   = trim;
        return result;
    endfunction

    // codes equal within the spread of repeated calibrations: same coarse, a band at
    // most one away, trim at most one code away
    function automatic logic repeats(input codes_t a, input codes_t b);
        return a.coarse == b.coarse && int'(a.band) - int'(b.band) <= 1
            && int'(b.band) - int'(a.band) <= 1 && int'(a.trim) - int'(b.trim) <= 1
            && int'(b.trim) - int'(a.trim) <= 1;
    endfunction

    function automatic string codes_text(input codes_t c);
        return $sformatf("coarse %0d band %0d fine %0d trim %0d", c.coarse, c.band, c.fine, c.trim);
    endfunction

    // =========================================================================
    // Sequence
    // =========================================================================

    codes_t      normal;
    logic [31:0] value;
    int          waited;
    real         lowest, highest, mean, tau_cycles;

    initial begin
        temp_c = analog.P_TEMP_NOM;
        // slowest time constant of a preset: C1 charged through the source and R1
        tau_cycles = (analog.P_R_PRE + analog.P_R1) * analog.P_C1 * 250.0e6;

        // ---------------------------------------------------------------------
        begin_case("calibration");
        restart(RATIO_INT, RATIO_FRAC);
        wait_calibration(CALIBRATION_LIMIT, waited);
        normal = codes_now();
        $display("  calibration: %0d cycles, %s", waited, codes_text(normal));
        expect_that(cal_done && !fail, "calibration ends with cal_done");
        wait_locked(100, waited);
        expect_that(locked, "locked pin high at cal_done");
        read_reg(STATUS, value);
        expect_that(value[3:0] == 4'd7 && value[7:4] == 4'd0 && value[9:8] == 2'b11,
                    $sformatf("STATUS %h reads locked state 7, cause 0", value));
        read_reg(CODES, value);
        expect_that(value[19:0] == {6'(normal.trim), 7'(normal.fine), 5'(normal.band), 2'(normal.coarse)},
                    "CODES matches the code pins");
        expect_that(normal.trim >= 6'd16 && normal.trim <= 6'd63, "trim code within 16 to 63");
        run_cycles(1024);
        frequency_windows(8, lowest, highest, mean);
        read_reg(PRESET_WAIT, value);
        $display("  frequency %.6f GHz, preset wait %0d cycles, %.1f time constants",
                 mean * 1e-9, value, value / tau_cycles);
        expect_that(mean / target_hz() - 1.0 < 1e-4 && 1.0 - mean / target_hz() < 1e-4,
                    "locked within 100 ppm of N x fref");
        expect_that(value >= 5.0 * tau_cycles, "default PRESET_WAIT covers five preset time constants");

        // the search leaves nz inside the centring window, so track makes no step
        run_cycles(2 * 4096);
        expect_that(strobes >= 2 && fine == normal.fine, "no centring step after calibration");
        end_case();

        // ---------------------------------------------------------------------
        begin_case("illegal_writes");
        begin
            int          losses_before;
            logic [31:0] previous, after;
            int          addresses[$];
            logic [31:0] data[$];
            addresses = '{N_INT, N_INT, FRAC, N_INT, WAKE_OPEN, WAKE_OPEN, GATE, GATE, REFRESH,
                          PRESET_WAIT, TRIM_TARGET, TRIM_TARGET, TRIM_TARGET, STATUS, CODES, 12,
                          CTRL, CTRL};
            data      = '{21, 12, 32'h0100_0000, 20, 300, 8, 100, 20000, 1000, 100, 0,
                          TRIM_TARGET_LOWEST - 1, TRIM_TARGET_HIGHEST + 1, 0, 0, 5,
                          RECAL, 32'h10 | RUN};
            losses_before = losses;
            // STATUS is compared through its own flag only, because reading it clears that
            foreach (addresses[i]) begin
                read_reg(addresses[i], previous);
                write_reg(addresses[i], data[i]);
                read_reg(STATUS, value);
                expect_that(value[11], $sformatf("write %h to %0d flagged", data[i], addresses[i]));
                if (addresses[i] != STATUS) begin
                    read_reg(addresses[i], after);
                    expect_that(after == previous,
                                $sformatf("write %h to %0d left the register", data[i], addresses[i]));
                end
                read_reg(STATUS, value);
                expect_that(!value[11], "refused flag cleared by the read");
            end

            // a legal write for contrast
            write_reg(WAKE_OPEN, 150);
            read_reg(STATUS, value);
            expect_that(!value[11], "legal write not flagged");
            expect_that(locked && losses == losses_before && ctrl.sequencer_state == 4'd7,
                        "loop still locked");
            expect_that(codes_now() == normal, "codes unchanged");
        end
        end_case();

        // ---------------------------------------------------------------------
        begin_case("spread");
        begin
            int losses_before;
            losses_before = losses;
            write_reg(CTRL, RUN | SPREAD);
            run_cycles(64);
            frequency_windows(160, lowest, highest, mean);
            $display("  spread on: lowest %.4f %%, highest %.4f %%, mean %.4f %%",
                     100.0 * (lowest / target_hz() - 1.0), 100.0 * (highest / target_hz() - 1.0),
                     100.0 * (mean / target_hz() - 1.0));
            expect_that(lowest / target_hz() > 1.0 - 0.0055 && lowest / target_hz() < 1.0 - 0.0045,
                        "deepest average 0.45 to 0.55 % down");
            expect_that(highest / target_hz() < 1.0 + 5e-4 && highest / target_hz() > 1.0 - 5e-4,
                        "top of the profile at N x fref");
            write_reg(CTRL, RUN);
            run_cycles(8000);
            frequency_windows(8, lowest, highest, mean);
            $display("  spread off: %.1f ppm", 1e6 * (mean / target_hz() - 1.0));
            expect_that(mean / target_hz() - 1.0 < 1e-4 && 1.0 - mean / target_hz() < 1e-4,
                        "back within 100 ppm with the spread off");
            expect_that(locked && losses == losses_before, "lock held through the spread");
        end
        end_case();

        // ---------------------------------------------------------------------
        wake_case("gate_timer", -1.0, 100, 1'b1);
        wake_case("wake_after", 1.0, 150, 1'b0);

        // ---------------------------------------------------------------------
        begin_case("refresh");
        begin
            int refreshes_before, gate_before, locks_before;
            write_reg(REFRESH, 2048);
            refreshes_before = vco_rises;
            gate_before      = buf_rises;
            locks_before     = refresh_locks;
            write_reg(CTRL, RUN | STANDBY);

            // three whole refreshes, each back asleep
            waited = 0;
            while (!(vco_rises - refreshes_before == 3 && ctrl.standby_state == 4'd8 && !en_vco)
                   && waited < 3 * (2048 + 8192 + 8)) begin
                @(posedge ref_clk);
                waited++;
            end
            $display("  three refreshes in %0d cycles, %0d of them locked", waited,
                     refresh_locks - locks_before);
            expect_that(vco_rises - refreshes_before == 3 && waited < 3 * (2048 + 2 * 1024 + 64),
                        "three refreshes, each back asleep after lock and 1024 cycles");
            expect_that(refresh_locks - locks_before == 3, "every refresh relocked");
            expect_that(buf_rises == gate_before && !gate_open, "output gated through the refreshes");
            write_reg(CTRL, RUN);
            wait_locked(4096, waited);
            expect_that(locked, "relock after the exit");
            write_reg(REFRESH, 12500);
        end
        end_case();

        // ---------------------------------------------------------------------
        begin_case("slow_slip");
        begin
            int losses_before;
            losses_before = losses;
            pump_cut    = 1'b1;
            ref_half_ps = 2002.0;
            waited = 0;
            while (locked && waited < 8192) begin
                @(posedge ref_clk);
                waited++;
            end
            if (locked) $display("  lock still held after %0d cycles of a 1000 ppm slip", waited);
            else        $display("  lock lost after %0d cycles of a 1000 ppm slip", waited);
            expect_that(!locked && losses == losses_before + 1, "a 0.26 count a window slip is flagged");
            read_reg(STATUS, value);
            expect_that(!value[8], "STATUS.locked low");
            pump_cut    = 1'b0;
            ref_half_ps = 2000.0;
            wait_locked(20000, waited);
            expect_that(locked, "relock once the loop closes again");
        end
        end_case();

        // ---------------------------------------------------------------------
        begin_case("fine_end_stop");
        begin
            int     strobes_before, limit;
            logic   upward;
            codes_t again;
            upward   = fine >= 7'd64;
            stuck_hi = upward;
            stuck_lo = !upward;
            limit    = 4096 * (upward ? 130 - fine : fine + 3);
            waited   = 0;
            while (!recal && waited < limit) begin
                @(posedge ref_clk);
                waited++;
            end
            $display("  end stop after %0d cycles at fine %0d", waited, fine);
            expect_that(recal && fine == (upward ? 7'd127 : 7'd0), "recal flag at the end stop");
            read_reg(STATUS, value);
            expect_that(value[10], "STATUS.recal set");
            strobes_before = strobes;
            run_cycles(8200);
            expect_that(strobes == strobes_before && fine == (upward ? 7'd127 : 7'd0),
                        "track holds at the end stop");
            stuck_hi = 1'b0;
            stuck_lo = 1'b0;

            // recalibration clears the flag and repeats the normal codes within count
            // quantization (a band next to the first, with fine making up the step)
            write_reg(CTRL, RUN | RECAL);
            run_cycles(4);
            wait_calibration(CALIBRATION_LIMIT, waited);
            again = codes_now();
            $display("  recalibration: %s", codes_text(again));
            expect_that(cal_done && !recal, "recalibration ends in lock with the flag cleared");
            expect_that(repeats(again, normal), "recalibration repeats the normal codes");
        end
        end_case();

        // ---------------------------------------------------------------------
        trim_case("trim_low", 8000, 1'b0, 4'd3);
        trim_case("trim_high", TRIM_TARGET_HIGHEST, 1'b1, 4'd4);

        // ---------------------------------------------------------------------
        begin_case("preset_wait_short");
        begin
            codes_t short_wait, normal_wait;
            logic   short_failed;
            write_reg(TRIM_TARGET, 36811);
            write_reg(PRESET_WAIT, 256);
            $display("  the shortest legal wait, 256 cycles, is %.2f preset time constants",
                     256.0 / tau_cycles);
            expect_that(256.0 < 2.0 * tau_cycles, "the short wait is well under five time constants");
            write_reg(CTRL, RUN | RECAL);
            run_cycles(4);
            wait_calibration(CALIBRATION_LIMIT, waited);
            short_wait   = codes_now();
            short_failed = fail;

            // the same calibration with the normal wait, straight after
            write_reg(PRESET_WAIT, 2048);
            write_reg(CTRL, RUN | RECAL);
            run_cycles(4);
            wait_calibration(CALIBRATION_LIMIT, waited);
            normal_wait = codes_now();
            $display("  short wait: %s, fail %b; normal wait: %s", codes_text(short_wait),
                     short_failed, codes_text(normal_wait));
            expect_that(cal_done, "the normal wait calibrates");

            // a preset still settling moves C_lo up and C_hi down, so the trim comes out high
            expect_that(short_failed || !repeats(short_wait, normal_wait)
                        || short_wait.trim >= normal_wait.trim + 6'd2,
                        "calibration goes wrong with the short wait");
        end
        end_case();

        // ---------------------------------------------------------------------
        unreachable_case("unreachable_low", 5000.0, 13, 4'd2);
        unreachable_case("unreachable_high", 500.0, 20, 4'd1);

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

    // =========================================================================
    // Case bodies used twice
    // =========================================================================

    // standby, then an exit with the first divided edge moved one output period
    // earlier (-1) or later (+1) than the model's own wake delay puts it
    task automatic wake_case(input string name, input real first_edge, input int open_cycles,
                             input logic watch_output);
        int      strobes_at_exit;
        realtime period, before_pump, after_pump, reference_after;
        real     phases[$], worst_ppm, error_ps, margin;
        begin_case(name);
        write_reg(WAKE_OPEN, open_cycles);
        analog.wake_hook       = 1'b1;
        analog.wake_first_edge = first_edge;
        write_reg(CTRL, RUN | STANDBY);
        run_cycles(1000);
        read_reg(STATUS, value);
        expect_that(value[3:0] == 4'd8 && !en_vco && !en_buf && !en_pfd && en_bias,
                    "standby: ring, divider, pump and gate off, bias on");

        if (watch_output) begin
            analog.clkout_wave = 1'b1;
            measure_output     = 1'b1;
            shortest_high      = 1.0e9;
            shortest_low       = 1.0e9;
            output_rises       = 0;
        end
        strobes_at_exit = strobes;
        divided_edges.delete();
        reference_edges.delete();
        keep_edges = 1'b1;

        // exit; the write lands on the ref edge half a cycle before write_reg returns
        write_reg(CTRL, RUN);
        period = 2.0 * ref_half_ps;

        // oscillator phase at every reference edge for 2048 cycles
        phases.delete();
        for (int k = 0; k < 2048; k++) begin
            real phase_now;
            @(posedge ref_clk);
            oscillator_phase(phase_now);
            phases.push_back(phase_now);
            if (k == 50) expect_that(ctrl.status_state == 4'd10, "STATUS reads the wake state");
        end
        keep_edges = 1'b0;

        // the detector starts a quarter cycle or more from any divided or reference edge
        before_pump = -1.0e12;
        after_pump  = 1.0e12;
        foreach (divided_edges[i]) begin
            if (divided_edges[i] <= pfd_rise_at) before_pump = divided_edges[i];
            else if (after_pump > 1.0e11)        after_pump  = divided_edges[i];
        end
        reference_after = 1.0e12;
        margin = 1.0e12;
        foreach (reference_edges[i]) begin
            if (reference_edges[i] > pfd_rise_at && reference_after > 1.0e11)
                reference_after = reference_edges[i];
            if (reference_edges[i] - pfd_rise_at < margin && pfd_rise_at - reference_edges[i] < margin)
                margin = reference_edges[i] > pfd_rise_at ? reference_edges[i] - pfd_rise_at
                                                          : pfd_rise_at - reference_edges[i];
        end
        if (pfd_rise_at - before_pump < margin) margin = pfd_rise_at - before_pump;
        if (after_pump - pfd_rise_at < margin)  margin = after_pump - pfd_rise_at;

        // the first comparison pairs the next divided edge with its nearest reference edge
        error_ps = after_pump - reference_after;

        // every 64-cycle average ending 1 us or more after the exit within 100 ppm;
        // phase k was taken k + 1 cycles after the exit
        worst_ppm = 0.0;
        for (int k = 64; k < 2048; k++) begin
            real ppm;
            if ((k + 1) * period >= 1.0e6) begin
                ppm = ((phases[k] - phases[k - 64]) / (64.0 * period * 1.0e-12) / target_hz() - 1.0) * 1.0e6;
                if (ppm < 0.0) ppm = -ppm;
                if (ppm > worst_ppm) worst_ppm = ppm;
            end
        end

        wait_locked(4096, waited);
        $display("  exit: divider %0d, pump %.1f, gate %0d cycles after the ring; pump %.0f ps from the nearest edge; first comparison %.0f ps; worst 64-cycle average from 1 us %.1f ppm",
                 div_rise - vco_rise, (pfd_rise_at - div_rise_at) / period + (div_rise - vco_rise),
                 buf_rise - vco_rise, margin, error_ps, worst_ppm);
        expect_that(div_rise - vco_rise == 2, "divider released two cycles after the ring");
        expect_that(pfd_rise_at - div_rise_at > 0.5 * period - 1.0 && pfd_rise_at - div_rise_at < 0.5 * period + 1.0,
                    "detector and pump on the falling edge half a cycle later");
        expect_that(margin >= 250.0, "detector starts 0.25 ns or more from every edge");
        expect_that(error_ps < 0.5 * period && -error_ps < 0.5 * period,
                    "first comparison within half a reference period");
        expect_that(worst_ppm <= 100.0, "relock within 100 ppm from 1 us after the exit");
        expect_that(buf_rise - vco_rise == open_cycles, "gate opens WAKE_OPEN cycles after the exit");
        expect_that(locked, "lock regained");
        expect_that(strobes_at_lock == strobes_at_exit, "track holds until lock");

        if (watch_output) begin
            real output_period;
            frequency_windows(1, lowest, highest, mean);
            output_period = 1.0e12 / mean;
            $display("  clk_out: %0d pulses, shortest high %.1f ps, low %.1f ps, period %.1f ps",
                     output_rises, shortest_high, shortest_low, output_period);
            expect_that(output_rises > 100, "clk_out runs after the gate opens");
            expect_that(shortest_high > 0.4 * output_period && shortest_low > 0.4 * output_period,
                        "no runt pulse on clk_out");
            analog.clkout_wave = 1'b0;
            measure_output     = 1'b0;
        end
        analog.wake_hook = 1'b0;
        end_case();
    endtask

    // recalibration that puts the trim code out of 16 to 63
    //
    // At tt the code comes out near 27 x TRIM_TARGET / 36811, so no target that the port
    // takes gives such a code. The low case therefore forces its refused target onto the
    // trim's own input, after a refused and an accepted write. The high case writes the
    // highest legal target and holds the high trim preset at the low voltage, which
    // leaves a flat count as a ring that does not tune would.
    task automatic trim_case(input string name, input int target, input logic preset_stuck,
                             input logic [3:0] cause);
        logic [31:0] kept;
        logic        legal;
        begin_case(name);
        legal = target >= TRIM_TARGET_LOWEST && target <= TRIM_TARGET_HIGHEST;
        read_reg(TRIM_TARGET, kept);
        write_reg(TRIM_TARGET, target);
        read_reg(STATUS, value);
        expect_that(value[11] == !legal, $sformatf("TRIM_TARGET %0d %s", target,
                                                   legal ? "taken" : "refused"));
        read_reg(TRIM_TARGET, value);
        expect_that(value == (legal ? target : kept), "TRIM_TARGET reads back as expected");
        if (!legal) begin
            write_reg(TRIM_TARGET, TRIM_TARGET_LOWEST);
            read_reg(STATUS, value);
            expect_that(!value[11], "lowest legal TRIM_TARGET taken");
            read_reg(TRIM_TARGET, value);
            expect_that(value == TRIM_TARGET_LOWEST, "lowest legal TRIM_TARGET reads back");
            forced_target = 16'(target);
            force ctrl.pump_trim.trim_target = forced_target;
        end
        high_preset_stuck = preset_stuck;
        write_reg(CTRL, RUN | RECAL);
        run_cycles(4);
        wait_failed(CALIBRATION_LIMIT, waited);
        high_preset_stuck = 1'b0;
        release ctrl.pump_trim.trim_target;
        read_reg(STATUS, value);
        $display("  %s: STATUS %h after %0d cycles, count difference %0d, solution %0d",
                 name, value, waited, ctrl.pump_trim.dcount, ctrl.pump_trim.code);
        expect_that(fail && value[3:0] == 4'd15 && value[7:4] == cause,
                    $sformatf("fail state with cause %0d", cause));
        expect_that(!cal_done && !locked && en_bias && !en_vco && !en_pfd && !en_buf,
                    "only the bias stays on");
        end_case();
    endtask

    // a reference that puts the target out of the oscillator's reach
    task automatic unreachable_case(input string name, input real half_ps, input int n_int,
                                    input logic [3:0] cause);
        begin_case(name);
        ref_half_ps = half_ps;
        restart(n_int, 0);
        wait_failed(CALIBRATION_LIMIT, waited);
        read_reg(STATUS, value);
        $display("  %s: target %.3f GHz, STATUS %h, %s", name, n_int * 1.0e3 / (2.0 * half_ps),
                 value, codes_text(codes_now()));
        expect_that(fail && value[3:0] == 4'd15 && value[7:4] == cause,
                    $sformatf("fail state with cause %0d", cause));
        expect_that(!cal_done && !en_vco && !en_buf, "oscillator and gate off");
        ref_half_ps = 2000.0;
        end_case();
    endtask

    // a hung wait is a failed run, not a failed case
    initial begin
        #20.0e9;
        $fatal(1, "logic_tb ran past 20 ms");
    end

endmodule
