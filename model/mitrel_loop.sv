// =============================================================================
// mitrel_loop.sv  Loop-only model run from a given state
// =============================================================================

`timescale 1ps / 1fs

module mitrel_loop;

    logic       ref_clk = 1'b0;
    logic       div_clk;
    logic       en = 1'b0;
    logic       rst_n;
    logic [1:0] coarse;
    logic [4:0] band;
    logic [6:0] fine;
    logic [5:0] trim;
    logic [2:0] m;
    logic [1:0] s;
    logic [4:0] n_int;
    logic [23:0] frac;
    logic       mon_hi, mon_lo, clk_out, gate_open;
    real        temp_c;

    mitrel_analog analog (
        .ref_clk(ref_clk), .div_clk(div_clk),
        .en_bias(en), .en_vco(en), .en_div(en), .en_pfd(en), .en_cp(en), .en_buf(1'b0),
        .coarse(coarse), .band(band), .fine(fine), .trim(trim), .preset(2'b00),
        .strobe(1'b0), .mon_hi(mon_hi), .mon_lo(mon_lo), .m(m), .s(s),
        .clk_out(clk_out), .gate_open(gate_open), .temp_c(temp_c)
    );

    mash2 modulator (
        .clk(div_clk), .rst_n(rst_n), .en(1'b1), .n_int(n_int), .frac(frac), .m(m), .s(s)
    );

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------
    int     code, cycles, summary;
    real    value, v_ctrl, v_nz, v_tune, t_div0, ref_lead, ref_t0, ratio, t_period;
    real    offset_sum, excess, ratio_mean;
    int     acc1, acc2, carry1, carry2, carry_last, next;
    string  out_dir;
    logic   ref_t0_given;

    initial begin
        if (!$value$plusargs("out=%s", out_dir)) out_dir = ".";
        coarse = $value$plusargs("coarse=%d", code) ? code : 1;
        band   = $value$plusargs("band=%d", code) ? code : 18;
        fine   = $value$plusargs("fine=%d", code) ? code : 64;
        trim   = $value$plusargs("trim=%d", code) ? code : 40;
        n_int  = $value$plusargs("n_int=%d", code) ? code : 19;
        frac   = $value$plusargs("frac=%d", code) ? code : 6207570;
        if ($value$plusargs("ratio=%f", ratio)) begin
            n_int = $rtoi($floor(ratio));
            frac  = $rtoi($floor((ratio - n_int) * 16777216.0 + 0.5));
        end
        ratio_mean = n_int + frac / 16777216.0;
        temp_c = $value$plusargs("temp=%f", value) ? value : analog.P_TEMP_NOM;
        v_ctrl = $value$plusargs("vctrl=%f", value) ? value : 0.35;
        v_nz   = $value$plusargs("nz=%f", value) ? value : v_ctrl;
        v_tune = $value$plusargs("vtune=%f", value) ? value : v_ctrl;
        t_div0 = ($value$plusargs("t_div0_ns=%f", value) ? value : 2.0) * 1.0e-9;
        ref_lead = ($value$plusargs("ref_lead_ps=%f", value) ? value : 100.0) * 1.0e-12;
        cycles = $value$plusargs("cycles=%d", code) ? code : 100;
        ref_t0_given = $value$plusargs("ref_t0_ns=%f", value);
        t_period = 1.0 / analog.P_F_REF;

        // mean lag of the divided edges behind a grid at fref from the modulator alone
        offset_sum = 0.0;
        excess = 0.0;
        acc1 = 0;
        acc2 = 0;
        carry_last = 0;
        next = 20;
        for (int k = 0; k < cycles; k++) begin
            offset_sum = offset_sum + excess;
            excess = excess + (next - ratio_mean);
            acc1 = acc1 + frac;
            carry1 = acc1 >> 24;
            acc1 = acc1 & 24'hFFFFFF;
            acc2 = acc2 + acc1;
            carry2 = acc2 >> 24;
            acc2 = acc2 & 24'hFFFFFF;
            next = n_int + carry1 + carry2 - carry_last;
            carry_last = carry2;
        end
        ref_t0 = ref_t0_given ? value * 1.0e-9
               : t_div0 + offset_sum / cycles / (ratio_mean * analog.P_F_REF) - ref_lead;
        assert (ref_t0 > 20.0e-12) else $fatal(1, "first reference edge before 20 ps");

        // start
        rst_n = 1'b0;
        en = 1'b1;
        #0;
        analog.rec_div = 1'b1;
        analog.start_loop(v_ctrl, v_nz, v_tune, t_div0);

        // released before the first divided edge, which loads the reset ratio 20 and
        // is mash2's first clock, as in the transistor loop bench
        #1;
        assert (t_div0 > 2.0e-12) else $fatal(1, "first divided edge before mash2 leaves reset");
        rst_n = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Reference
    // -------------------------------------------------------------------------
    initial begin
        #1;
        #((ref_t0 - 1.0e-12) * 1.0e12);
        forever begin
            ref_clk = 1'b1;
            #(0.5 * t_period * 1.0e12);
            ref_clk = 1'b0;
            #(0.5 * t_period * 1.0e12);
        end
    end

    // -------------------------------------------------------------------------
    // Stop
    // -------------------------------------------------------------------------
    initial begin
        #1;
        wait (analog.div_count >= cycles);
        summary = $fopen({out_dir, "/summary.txt"}, "w");
        $fwrite(summary, "scenario = loop\n");
        $fwrite(summary, "coarse = %0d\nband = %0d\nfine = %0d\ntrim = %0d\n", coarse, band, fine, trim);
        $fwrite(summary, "n_int = %0d\nfrac = %0d\n", n_int, frac);
        $fwrite(summary, "ref_t0_s = %.12e\nt_div0_s = %.12e\n", ref_t0, t_div0);
        analog.peek($realtime * 1.0e-12);
        $fwrite(summary, "vtune_end = %.6f\n", analog.pk_vtune);
        $fwrite(summary, "assertions = 0\n");
        $fclose(summary);
        $fclose(analog.div_file);
        $finish;
    end

    initial begin
        #1;
        #((cycles + 20) * t_period * 1.0e12);
        $fatal(1, "loop run did not reach %0d comparisons", cycles);
    end

endmodule
