// =============================================================================
// mitrel_analog.sv  Event-driven real-number model of the analog loop
// =============================================================================

`timescale 1ps / 1fs

module mitrel_analog (
    input  logic        ref_clk,
    output logic        div_clk,
    input  logic        en_bias,
    input  logic        en_vco,
    input  logic        en_div,
    input  logic        en_pfd,
    input  logic        en_cp,
    input  logic        en_buf,
    input  logic [1:0]  coarse,
    input  logic [4:0]  band,
    input  logic [6:0]  fine,
    input  logic [5:0]  trim,
    input  logic [1:0]  preset,
    input  logic        strobe,
    output logic        mon_hi,
    output logic        mon_lo,
    input  logic [2:0]  m,
    input  logic [1:0]  s,
    output logic        clk_out,
    output logic        gate_open,
    input  real         temp_c
);

`include "params.svh"

    localparam real NEVER = 1.0e30;
    localparam real TOL   = 1.0e-15;

    // A comparison shorter than this is delivered as two charge packets at the
    // centres of the up and dn pulses, exact to second order in width x lambda.
    // +exact_pump sets the limit to zero, so every pulse runs as a current.
    localparam real T_PACKET = 0.5e-9;

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    // Every real of the event path lives in one array, its flags too (1.0 or 0.0).
    // Icarus reads a scalar real or a logic through its VPI layer, which costs
    // several times an array read, and the ramps run millions of cycles.
    localparam int Z0 = 0, Z1 = 1, Z2 = 2;              // modal state
    localparam int G0 = 3, G1 = 4, G2 = 5;              // modal input
    localparam int L0 = 6, L1 = 7, L2 = 8;              // eigenvalues
    localparam int V00 = 9,  V01 = 10, V02 = 11;        // eigenvectors (columns)
    localparam int V10 = 12, V11 = 13, V12 = 14;
    localparam int V20 = 15, V21 = 16, V22 = 17;
    localparam int W00 = 18, W01 = 19, W02 = 20;        // inverse
    localparam int W10 = 21, W11 = 22, W12 = 23;
    localparam int W20 = 24, W21 = 25, W22 = 26;
    localparam int E0 = 27, E1 = 28, E2 = 29;           // exp(l d)
    localparam int P0 = 30, P1 = 31, P2 = 32;           // (exp(l d) - 1) / l
    localparam int Q0 = 33, Q1 = 34, Q2 = 35;           // (p - d) / l
    localparam int TS = 36;                             // time of the state
    localparam int PH = 37;                             // oscillator cycles since time 0
    localparam int VC = 38, VT = 39;                    // vctrl, vtune
    localparam int F0 = 40, KV = 41, V0 = 42;           // tuning linearised at TS
    localparam int SLO = 43, SHI = 44, SF = 45;         // tuning segment in use
    localparam int PTC = 46;                            // phase of the next terminal count
    localparam int TDIV = 47, TLONG = 48, TGATE = 49;   // pending events
    localparam int TNEXT = 50;
    localparam int TTC = 51;                            // terminal count already passed
    localparam int TDF = 52;                            // first divided edge of a loop-only start
    localparam int DDEL = 53;                           // delay of the pending divided edge
    localparam int TUP = 54, TDN = 55;                  // charge not yet delivered from
    localparam int TCR = 56, TCD = 57;                  // edges of the open comparison
    localparam int TREF = 58;                           // last reference edge
    localparam int TMS = 59;                            // last change of m or s
    localparam int GPH = 60;                            // phase of the first gated edge
    localparam int IUP = 61, IDN = 62;                  // pump currents
    localparam int TLIM = 63;                           // longest pulse sent as packets
    localparam int D = 64, A = 65, U = 66, X = 67, Y = 68, IVT = 69, REM = 70, FP = 71;
    localparam int STEP = 72, NOW = 73, TEND = 74, HIT = 75;
    localparam int OSC = 76, DIVON = 77;                // ring running, divider counting
    localparam int UP = 78, DN = 79, LONGP = 80;        // detector outputs, long pulse
    localparam int DUE = 81;                            // a new plan is due
    localparam int ENPFD = 82, ENCP = 83;               // copies of en_pfd and en_cp
    localparam int ITER = 84;                           // Newton steps taken
    localparam int FIRED = 85, GPEND = 86;              // sleeper woke, gate opening pending
    localparam int RATIO = 87, LEGAL = 88, RNOW = 89;   // ratio of m and s, its check, ratio in use
    localparam int KA = 90, KB = 91;                    // times of the two charge packets
    localparam int VPL = 92, VPM = 93, VPH = 94;        // preset voltages at the temperature
    localparam int NR = 95;

    real r [0:NR-1];
    real ftab [0:P_VT_POINTS-1];
    int  preset_mode = -1;

    logic vco_ready = 1'b0;
    logic bias_ready = 1'b0;

    // exported for benches
    real    last_err = 0.0;     // t_div - t_ref of the last comparison
    real    t_gate_open = -1.0; // first clk_out rising edge of the present opening
    int     div_count = 0;
    logic   rec_div = 1'b0;
    integer div_file;
    real    pk_phase, pk_freq, pk_vtune, pk_nz, pk_vctrl;

    real    wake_first_edge;
    logic   wake_hook, clkout_wave;
    string  out_dir;

    // -------------------------------------------------------------------------
    // Tuning table of the active codes at the present temperature
    // -------------------------------------------------------------------------
    function automatic real cap_bank(input int t, input int code);
        real c;
        c = P_C_FIXED[t];
        for (int i = 0; i < 5; i++)
            if (!code[i]) c = c + P_C_BIT[t * 5 + i];
        return c;
    endfunction

    // the two table temperatures around temp_c and the weight of the upper one
    int  temp_a = 1, temp_b = 1;
    real temp_w = 0.0;

    task temp_weights();
        if (temp_c <= P_TEMPS[0]) begin
            temp_a = 0; temp_b = 0; temp_w = 0.0;
        end else if (temp_c <= P_TEMPS[1]) begin
            temp_a = 0; temp_b = 1; temp_w = (temp_c - P_TEMPS[0]) / (P_TEMPS[1] - P_TEMPS[0]);
        end else if (temp_c <= P_TEMPS[2]) begin
            temp_a = 1; temp_b = 2; temp_w = (temp_c - P_TEMPS[1]) / (P_TEMPS[2] - P_TEMPS[1]);
        end else begin
            temp_a = 2; temp_b = 2; temp_w = 0.0;
        end
    endtask

    task build_table();
        int   ta, tb;
        real  a, fa, fb;
        temp_weights();
        ta = temp_a;
        tb = temp_b;
        a = temp_w;
        fa = cap_bank(ta, P_BAND_REF) / cap_bank(ta, band)
           * (1.0 + P_FINE_STEP[ta] * (real'(fine) - 64.0));
        fb = cap_bank(tb, P_BAND_REF) / cap_bank(tb, band)
           * (1.0 + P_FINE_STEP[tb] * (real'(fine) - 64.0));
        for (int j = 0; j < P_VT_POINTS; j++)
            ftab[j] = (1.0 - a) * fa * P_F_TAB[(coarse * 3 + ta) * P_VT_POINTS + j]
                    + a * fb * P_F_TAB[(coarse * 3 + tb) * P_VT_POINTS + j];
        r[SLO] = 1.0;
        r[SHI] = 0.0;
    endtask

    // F0 and KV at VT, extrapolated from the end segments; the segment found last
    // is kept, because a lock point stays inside one table segment for long
    `define MITREL_TUNE_AT \
        if (r[VT] < r[SLO] || r[VT] >= r[SHI]) find_segment(); \
        r[F0] = r[SF] + r[KV] * (r[VT] - r[SLO]); \
        r[V0] = r[VT];

    task find_segment();
        int j;
        begin
            j = int'((r[VT] - P_VT_START) / P_VT_STEP - 0.5);
            if (j < 0) j = 0;
            if (j > P_VT_POINTS - 2) j = P_VT_POINTS - 2;
            r[KV] = (ftab[j + 1] - ftab[j]) / P_VT_STEP;
            r[SF] = ftab[j];
            r[SLO] = P_VT_START + j * P_VT_STEP;
            r[SHI] = r[SLO] + P_VT_STEP;
            if (j == 0) r[SLO] = -1.0;
            if (j == 0) r[SF] = ftab[0] - r[KV] * (P_VT_START + 1.0);
            if (j == P_VT_POINTS - 2) r[SHI] = 2.0;
        end
    endtask

    // -------------------------------------------------------------------------
    // Filter modes
    // -------------------------------------------------------------------------
    task select_mode();
        int want;
        want = (preset == 2'b00) ? 0 : 1;
        if (want == preset_mode) return;
        r[X] = r[V10] * r[Z0] + r[V11] * r[Z1] + r[V12] * r[Z2];
        preset_mode = want;
        for (int i = 0; i < 3; i++)
            r[L0 + i] = want ? P_LAMBDA_PR[i] : P_LAMBDA_CL[i];
        for (int i = 0; i < 9; i++) begin
            r[V00 + i] = want ? P_V_PR[i] : P_V_CL[i];
            r[W00 + i] = want ? P_VINV_PR[i] : P_VINV_CL[i];
        end
        set_voltages(r[VC], r[X], r[VT]);
    endtask

    task set_voltages(input real v_ctrl, input real v_nz, input real v_tune);
        r[Z0] = r[W00] * v_ctrl + r[W01] * v_nz + r[W02] * v_tune;
        r[Z1] = r[W10] * v_ctrl + r[W11] * v_nz + r[W12] * v_tune;
        r[Z2] = r[W20] * v_ctrl + r[W21] * v_nz + r[W22] * v_tune;
        r[VC] = v_ctrl;
        r[VT] = v_tune;
        `MITREL_TUNE_AT
    endtask

    // current into vctrl, the preset source included
    task set_input();
        r[U] = 0.0;
        if (r[ENCP] > 0.5) begin
            r[U] = r[LONGP] * (r[UP] * r[IUP] - r[DN] * r[IDN]);
        end else begin
            r[U] = P_I_LEAK;
        end
        case (preset)
            2'b01:   r[U] = r[U] + r[VPL] / P_R_PRE;
            2'b10:   r[U] = r[U] + r[VPM] / P_R_PRE;
            2'b11:   r[U] = r[U] + r[VPH] / P_R_PRE;
            default: ;
        endcase
        r[U] = r[U] / P_C2;
        r[G0] = r[W00] * r[U];
        r[G1] = r[W10] * r[U];
        r[G2] = r[W20] * r[U];
    endtask

    // pump current of the trim code and the preset voltages, both interpolated
    // between the table temperatures, because both follow ib_cp and ib_pre
    task pump_currents();
        real icp;
        temp_weights();
        icp = (1.0 - temp_w) * P_ICP[temp_a * 64 + trim] + temp_w * P_ICP[temp_b * 64 + trim];
        r[IUP] = icp * (1.0 + 0.5 * P_ICP_MISMATCH);
        r[IDN] = icp * (1.0 - 0.5 * P_ICP_MISMATCH);
        r[VPL] = (1.0 - temp_w) * P_V_PRE_LO[temp_a] + temp_w * P_V_PRE_LO[temp_b];
        r[VPM] = (1.0 - temp_w) * P_V_PRE_MID[temp_a] + temp_w * P_V_PRE_MID[temp_b];
        r[VPH] = (1.0 - temp_w) * P_V_PRE_HI[temp_a] + temp_w * P_V_PRE_HI[temp_b];
    endtask

    // -------------------------------------------------------------------------
    // Closed form between events
    // -------------------------------------------------------------------------
    // For each mode E = exp(l d), P = (E - 1)/l and Q = (P - d)/l over d = r[D],
    // with series near l d = 0 (the closed mode has one eigenvalue at zero). A macro
    // rather than a task, because an Icarus task call costs as much as the block.
    `define MITREL_MODES_AT \
        r[A] = r[L0] * r[D]; \
        if (r[A] > -1.0e-4 && r[A] < 1.0e-4) begin \
            r[E0] = 1.0 + r[A] * (1.0 + 0.5 * r[A]); \
            r[P0] = r[D] * (1.0 + r[A] * (0.5 + r[A] / 6.0)); \
            r[Q0] = 0.5 * r[D] * r[D] * (1.0 + r[A] / 3.0); \
        end else begin \
            r[E0] = $exp(r[A]); \
            r[P0] = (r[E0] - 1.0) / r[L0]; \
            r[Q0] = (r[P0] - r[D]) / r[L0]; \
        end \
        r[A] = r[L1] * r[D]; \
        if (r[A] > -1.0e-4 && r[A] < 1.0e-4) begin \
            r[E1] = 1.0 + r[A] * (1.0 + 0.5 * r[A]); \
            r[P1] = r[D] * (1.0 + r[A] * (0.5 + r[A] / 6.0)); \
            r[Q1] = 0.5 * r[D] * r[D] * (1.0 + r[A] / 3.0); \
        end else begin \
            r[E1] = $exp(r[A]); \
            r[P1] = (r[E1] - 1.0) / r[L1]; \
            r[Q1] = (r[P1] - r[D]) / r[L1]; \
        end \
        r[A] = r[L2] * r[D]; \
        if (r[A] > -1.0e-4 && r[A] < 1.0e-4) begin \
            r[E2] = 1.0 + r[A] * (1.0 + 0.5 * r[A]); \
            r[P2] = r[D] * (1.0 + r[A] * (0.5 + r[A] / 6.0)); \
            r[Q2] = 0.5 * r[D] * r[D] * (1.0 + r[A] / 3.0); \
        end else begin \
            r[E2] = $exp(r[A]); \
            r[P2] = (r[E2] - 1.0) / r[L2]; \
            r[Q2] = (r[P2] - r[D]) / r[L2]; \
        end

    // The per-cycle steps below are macros, each one statement, because Icarus
    // runs every task call as a thread of its own, which costs more than the
    // arithmetic. Each has a task of the same name for the occasional caller.
    // A macro argument must be an r[] entry that the macro does not write.
    `define MITREL_ADVANCE(t) \
        begin \
            r[D] = t - r[TS]; \
            if (!(r[D] <= 0.0)) begin \
                `MITREL_MODES_AT \
                r[IVT] = r[V20] * (r[P0] * r[Z0] + r[Q0] * r[G0]) \
                       + r[V21] * (r[P1] * r[Z1] + r[Q1] * r[G1]) \
                       + r[V22] * (r[P2] * r[Z2] + r[Q2] * r[G2]); \
                r[Z0] = r[E0] * r[Z0] + r[P0] * r[G0]; \
                r[Z1] = r[E1] * r[Z1] + r[P1] * r[G1]; \
                r[Z2] = r[E2] * r[Z2] + r[P2] * r[G2]; \
                r[VC] = r[V00] * r[Z0] + r[V01] * r[Z1] + r[V02] * r[Z2]; \
                r[VT] = r[V20] * r[Z0] + r[V21] * r[Z1] + r[V22] * r[Z2]; \
                r[PH] = r[PH] + r[OSC] * (r[F0] * r[D] + r[KV] * (r[IVT] - r[V0] * r[D])); \
                if (r[PH] >= r[PTC] && r[DIVON] > 0.5 && r[TDF] == NEVER && r[TTC] == NEVER) \
                    r[TTC] = r[TDIV] - r[DDEL]; \
                r[TS] = t; \
                `MITREL_TUNE_AT \
                assert (r[VC] > -0.005 && r[VC] < P_VDD + 0.005) \
                    else $fatal(1, "rail: vctrl %.4f V at %.4e s", r[VC], r[TS]); \
            end \
        end

    task advance(input real t);
        r[KA] = t;
        `MITREL_ADVANCE(r[KA])
    endtask

    // phase, frequency and voltages at t, state left as it is; a time up to a
    // reset pulse before TS is reached by extrapolating the phase linearly
    task peek(input real t);
        r[D] = t - r[TS];
        if (r[D] < 0.0) begin
            pk_vctrl = r[VC];
            pk_nz    = r[V10] * r[Z0] + r[V11] * r[Z1] + r[V12] * r[Z2];
            pk_vtune = r[VT];
            pk_phase = r[PH] + r[OSC] * r[F0] * r[D];
            pk_freq  = r[OSC] * r[F0];
            return;
        end
        `MITREL_MODES_AT
        r[IVT] = r[V20] * (r[P0] * r[Z0] + r[Q0] * r[G0]) + r[V21] * (r[P1] * r[Z1] + r[Q1] * r[G1])
               + r[V22] * (r[P2] * r[Z2] + r[Q2] * r[G2]);
        r[X] = r[E0] * r[Z0] + r[P0] * r[G0];
        r[Y] = r[E1] * r[Z1] + r[P1] * r[G1];
        r[A] = r[E2] * r[Z2] + r[P2] * r[G2];
        pk_vctrl = r[V00] * r[X] + r[V01] * r[Y] + r[V02] * r[A];
        pk_nz    = r[V10] * r[X] + r[V11] * r[Y] + r[V12] * r[A];
        pk_vtune = r[V20] * r[X] + r[V21] * r[Y] + r[V22] * r[A];
        pk_phase = r[PH];
        pk_freq  = 0.0;
        if (r[OSC] > 0.5) begin
            pk_phase = r[PH] + r[F0] * r[D] + r[KV] * (r[IVT] - r[V0] * r[D]);
            pk_freq  = r[F0] + r[KV] * (pk_vtune - r[V0]);
        end
    endtask

    // time at which the phase reaches target with the inputs held, in r[HIT]; the
    // first guess carries the vtune slope, so one Newton step usually ends it.
    // Newton on the phase: the error left after a step of h is about 2e5 h^2 (s),
    // so a step under 10 ps ends it.
    `define MITREL_PHASE_TIME(target) \
        begin \
            r[HIT] = NEVER; \
            if (!(r[OSC] < 0.5)) begin \
                r[HIT] = r[TS]; \
                r[REM] = target - r[PH]; \
                if (!(r[REM] <= 0.0)) begin \
                    assert (r[F0] > 0.0) \
                        else $fatal(1, "ring frequency %.3e Hz at vtune %.4f V", r[F0], r[VT]); \
                    r[D] = r[REM] / r[F0]; \
                    r[Y] = r[V20] * (r[L0] * r[Z0] + r[G0]) + r[V21] * (r[L1] * r[Z1] + r[G1]) \
                         + r[V22] * (r[L2] * r[Z2] + r[G2]); \
                    r[D] = r[D] - 0.5 * r[KV] * r[Y] * r[D] * r[D] / r[F0]; \
                    r[STEP] = 1.0; \
                    r[ITER] = 0.0; \
                    while (r[STEP] > 1.0e-11 || r[STEP] < -1.0e-11) begin \
                        r[ITER] = r[ITER] + 1.0; \
                        assert (r[ITER] < 20.0) \
                            else $fatal(1, "phase solve does not converge at %.4e s", r[TS]); \
                        `MITREL_MODES_AT \
                        r[IVT] = r[V20] * (r[P0] * r[Z0] + r[Q0] * r[G0]) \
                               + r[V21] * (r[P1] * r[Z1] + r[Q1] * r[G1]) \
                               + r[V22] * (r[P2] * r[Z2] + r[Q2] * r[G2]); \
                        r[X] = r[V20] * (r[E0] * r[Z0] + r[P0] * r[G0]) \
                             + r[V21] * (r[E1] * r[Z1] + r[P1] * r[G1]) \
                             + r[V22] * (r[E2] * r[Z2] + r[P2] * r[G2]); \
                        r[FP] = r[F0] + r[KV] * (r[X] - r[V0]); \
                        if (r[FP] < 0.1 * r[F0]) r[FP] = 0.1 * r[F0]; \
                        r[STEP] = (r[F0] * r[D] + r[KV] * (r[IVT] - r[V0] * r[D]) - r[REM]) / r[FP]; \
                        r[D] = r[D] - r[STEP]; \
                    end \
                    r[HIT] = r[TS] + r[D]; \
                end \
            end \
        end

    task time_at_phase(input real target);
        r[KA] = target;
        `MITREL_PHASE_TIME(r[KA])
    endtask

    // charge packets q_a at t_a and q_b at t_b, at most a few hundred ps before
    // TS, so a third-order series stands in for each exponential
    `define MITREL_KICK(q_a, t_a, q_b, t_b) \
        begin \
            r[KA] = t_a; \
            r[KB] = t_b; \
            r[U] = (q_a) / P_C2; \
            r[Y] = (q_b) / P_C2; \
            r[A] = r[L0] * (r[TS] - r[KA]); \
            r[X] = r[L0] * (r[TS] - r[KB]); \
            r[Z0] = r[Z0] + r[W00] * (r[U] * (1.0 + r[A] * (1.0 + r[A] * (0.5 + r[A] / 6.0))) \
                                    + r[Y] * (1.0 + r[X] * (1.0 + r[X] * (0.5 + r[X] / 6.0)))); \
            r[A] = r[L1] * (r[TS] - r[KA]); \
            r[X] = r[L1] * (r[TS] - r[KB]); \
            r[Z1] = r[Z1] + r[W10] * (r[U] * (1.0 + r[A] * (1.0 + r[A] * (0.5 + r[A] / 6.0))) \
                                    + r[Y] * (1.0 + r[X] * (1.0 + r[X] * (0.5 + r[X] / 6.0)))); \
            r[A] = r[L2] * (r[TS] - r[KA]); \
            r[X] = r[L2] * (r[TS] - r[KB]); \
            r[Z2] = r[Z2] + r[W20] * (r[U] * (1.0 + r[A] * (1.0 + r[A] * (0.5 + r[A] / 6.0))) \
                                    + r[Y] * (1.0 + r[X] * (1.0 + r[X] * (0.5 + r[X] / 6.0)))); \
            r[VC] = r[V00] * r[Z0] + r[V01] * r[Z1] + r[V02] * r[Z2]; \
            r[VT] = r[V20] * r[Z0] + r[V21] * r[Z1] + r[V22] * r[Z2]; \
            `MITREL_TUNE_AT \
        end

    // -------------------------------------------------------------------------
    // Scheduling
    // -------------------------------------------------------------------------
    // One sleeper. Every change of plan aborts its wait, so an event that moves
    // earlier is never missed. The sleeper's own plan needs no abort, because it
    // is made after its wait has ended.
    event never;

    `define MITREL_REARM \
        begin \
            r[X] = r[TDIV]; \
            if (r[TLONG] < r[X]) r[X] = r[TLONG]; \
            if (r[GPEND] > 0.5 && r[TGATE] < r[X]) r[X] = r[TGATE]; \
            if (r[X] != r[TNEXT] || r[FIRED] > 0.5) begin \
                r[TNEXT] = r[X]; \
                if (r[FIRED] < 0.5) disable sleep; \
            end \
        end

    `define MITREL_PREDICT \
        begin \
            r[DUE] = 0.0; \
            if (r[DIVON] < 0.5) \
                r[TDIV] = NEVER; \
            else if (r[TDF] < NEVER) \
                r[TDIV] = r[TDF]; \
            else if (r[TTC] < NEVER) \
                r[TDIV] = r[TTC] + r[DDEL]; \
            else begin \
                `MITREL_PHASE_TIME(r[PTC]) \
                r[TDIV] = r[HIT] + r[DDEL]; \
            end \
            if (r[GPEND] > 0.5) begin \
                time_at_phase(r[GPH]); \
                r[TGATE] = r[HIT] + P_T_BUF; \
            end \
            `MITREL_REARM \
        end

    task predict();
        `MITREL_PREDICT
    endtask

    task rearm();
        `MITREL_REARM
    endtask

    // -------------------------------------------------------------------------
    // Divider
    // -------------------------------------------------------------------------
    always @(m or s) begin
        r[TMS] = $realtime * 1.0e-12;
        r[RATIO] = 4 * m + s;
        r[LEGAL] = (m >= 3 && m <= 5 && s <= m && r[RATIO] >= 12.0 && r[RATIO] <= 22.0) ? 1.0 : 0.0;
    end

    // The counter loads at the terminal count, before mash2 moves on this edge.
    // The tuning is linearised at the segment start, so a segment never runs
    // much beyond one divided cycle (a closing comparison advances anyway). A
    // divided edge ahead of the reference leaves the next edge to be planned
    // when the comparison closes.
    `define MITREL_DIVIDED_EDGE \
        begin \
            r[NOW] = r[TDIV]; \
            assert (r[LEGAL] > 0.5) \
                else $fatal(1, "ratio out of range: m %0d s %0d at %.4e s", m, s, r[NOW]); \
            assert (r[TMS] <= r[NOW] - r[DDEL] - 1.0 / r[F0]) \
                else $fatal(1, "m/s changed %.1f ps before a counter load at %.4e s", \
                            (r[NOW] - r[DDEL] - r[TMS]) * 1e12, r[NOW]); \
            if (r[TDF] < NEVER || (r[NOW] - r[TS] > 2.0e-9 && r[ENPFD] * r[UP] < 0.5)) \
                `MITREL_ADVANCE(r[NOW]) \
            if (r[TDF] < NEVER) r[PTC] = r[PH] - r[F0] * P_T_DIV; \
            r[PTC] = r[PTC] + r[RATIO]; \
            r[RNOW] = r[RATIO]; \
            r[TDF] = NEVER; \
            r[TTC] = NEVER; \
            r[DDEL] = P_T_DIV; \
            div_clk = 1'b1; \
            div_clk <= #(4.0e12 / r[F0]) 1'b0; \
            r[DUE] = 1.0; \
            if (r[ENPFD] > r[DN]) begin \
                r[DN] = 1.0; \
                r[TDN] = r[NOW]; \
                r[TCD] = r[NOW]; \
                if (r[UP] > 0.5) begin \
                    `MITREL_CLOSE(r[NOW]) \
                end else begin \
                    r[TLONG] = r[NOW] + r[TLIM]; \
                    r[TDIV] = NEVER; \
                    r[DUE] = 0.0; \
                end \
            end \
        end

    // release: the preset counter gives its first divided edge P_WAKE_PERIODS output
    // periods and P_T_WAKE after en_div; +wake_first_edge moves it by whole periods
    task release_divider();
        advance($realtime * 1.0e-12);
        r[PTC] = r[PH] + P_WAKE_PERIODS + (wake_hook ? wake_first_edge : 0.0);
        r[DDEL] = P_T_WAKE;
        r[TTC] = NEVER;
        r[TDF] = NEVER;
    endtask

    // -------------------------------------------------------------------------
    // Detector and pump
    // -------------------------------------------------------------------------
    // later edge of a comparison: both pulses end P_T_RESET after it
    `define MITREL_CLOSE(t_late) \
        begin \
            if (r[LONGP] > 0.5) begin \
                `MITREL_ADVANCE(t_late) \
                r[TUP] = t_late; \
                r[TDN] = t_late; \
                r[LONGP] = 0.0; \
                set_input(); \
            end \
            r[TEND] = t_late + P_T_RESET; \
            `MITREL_ADVANCE(r[TEND]) \
            if (r[ENCP] > 0.5) \
                `MITREL_KICK(r[IUP] * (r[TEND] - r[TUP]), 0.5 * (r[TUP] + r[TEND]), \
                             -r[IDN] * (r[TEND] - r[TDN]), 0.5 * (r[TDN] + r[TEND])) \
            last_err = r[TCD] - r[TCR]; \
            if (rec_div) \
                $fwrite(div_file, "%0d %.12e %.12e %.12e %0d\n", div_count, r[TCD], r[TCR], \
                        last_err, $rtoi(r[RNOW])); \
            div_count = div_count + 1; \
            r[UP] = 0.0; \
            r[DN] = 0.0; \
            r[TLONG] = NEVER; \
            r[DUE] = 1.0; \
        end

    // still open after r[TLIM]: deliver the charge so far, then run the pump in the segment
    task start_long_pulse();
        r[NOW] = r[TLONG];
        r[TLONG] = NEVER;
        if (r[ENCP] > 0.5)
            `MITREL_KICK(r[UP] * r[IUP] * (r[NOW] - r[TUP]), 0.5 * (r[TUP] + r[NOW]),
                         -r[DN] * r[IDN] * (r[NOW] - r[TDN]), 0.5 * (r[TDN] + r[NOW]))
        r[TUP] = r[NOW];
        r[TDN] = r[NOW];
        r[LONGP] = 1.0;
        set_input();
        r[DUE] = 1.0;
    endtask

    // timer: long pulse, divided edge, gate opening, in that order
    always begin
        r[FIRED] = 0.0;
        begin : sleep
            if (r[TNEXT] < NEVER) #(r[TNEXT] * 1.0e12 - $realtime);
            else @(never);
            r[FIRED] = 1.0;
        end
        if (r[FIRED] > 0.5) begin
            r[NOW] = $realtime * 1.0e-12 + TOL;
            if (r[TLONG] <= r[NOW]) begin
                advance(r[TLONG]);
                start_long_pulse();
            end
            if (r[TDIV] <= r[NOW])
                `MITREL_DIVIDED_EDGE
            if (r[GPEND] > 0.5 && r[TGATE] <= r[NOW]) begin
                r[GPEND] = 0.0;
                gate_open = 1'b1;
                t_gate_open = r[TGATE];
            end
            if (r[DUE] > 0.5) `MITREL_PREDICT
            else `MITREL_REARM
        end
    end

    // -------------------------------------------------------------------------
    // Start
    // -------------------------------------------------------------------------
    task check_filter(input int pr);
        real a [0:8];
        real rebuilt, scale;
        for (int i = 0; i < 9; i++) a[i] = 0.0;
        a[0] = -(1.0 / P_R1 + 1.0 / P_R3) / P_C2 - (pr ? 1.0 / (P_R_PRE * P_C2) : 0.0);
        a[1] = 1.0 / (P_R1 * P_C2);
        a[2] = 1.0 / (P_R3 * P_C2);
        a[3] = 1.0 / (P_R1 * P_C1);
        a[4] = -1.0 / (P_R1 * P_C1);
        a[6] = 1.0 / (P_R3 * P_C3);
        a[8] = -1.0 / (P_R3 * P_C3);
        scale = -a[0];
        for (int row = 0; row < 3; row++)
            for (int c = 0; c < 3; c++) begin
                rebuilt = 0.0;
                for (int k = 0; k < 3; k++)
                    rebuilt = rebuilt + (pr ? P_V_PR[3 * row + k] * P_LAMBDA_PR[k] * P_VINV_PR[3 * k + c]
                                            : P_V_CL[3 * row + k] * P_LAMBDA_CL[k] * P_VINV_CL[3 * k + c]);
                assert ((rebuilt - a[3 * row + c]) / scale < 1.0e-6
                        && (a[3 * row + c] - rebuilt) / scale < 1.0e-6)
                    else $fatal(1, "filter eigen data does not rebuild A (mode %0d, %0d %0d)",
                                pr, row, c);
            end
    endtask

    initial begin
        for (int i = 0; i < NR; i++) r[i] = 0.0;
        r[TDIV] = NEVER;
        r[TLONG] = NEVER;
        r[TGATE] = NEVER;
        r[TNEXT] = NEVER;
        r[TTC] = NEVER;
        r[TDF] = NEVER;
        r[DDEL] = P_T_DIV;
        r[TREF] = -1.0;
        r[TMS] = -1.0e-3;
        r[RATIO] = 20.0;
        r[LEGAL] = 1.0;
        r[SLO] = 1.0;

        check_filter(0);
        check_filter(1);
        assert (P_VT_START <= 0.2 && P_VT_START + (P_VT_POINTS - 1) * P_VT_STEP >= P_VDD - 0.2
                && P_VT_STEP <= 0.0201)
            else $fatal(1, "tuning grid does not cover the window at 20 mV");
        assert (P_TEMPS[0] < P_TEMPS[1] && P_TEMPS[1] < P_TEMPS[2])
            else $fatal(1, "temperatures not ascending");

        if (!$value$plusargs("out=%s", out_dir)) out_dir = ".";
        wake_hook = $value$plusargs("wake_first_edge=%f", wake_first_edge);
        clkout_wave = $test$plusargs("clkout");
        r[TLIM] = $test$plusargs("exact_pump") ? 0.0 : T_PACKET;
        div_file = $fopen({out_dir, "/div.txt"}, "w");
        $fwrite(div_file, "# j t_div t_ref err ratio\n");
        gate_open = 1'b0;
        clk_out = 1'b0;
        div_clk = 1'b0;
        mon_hi = 1'b0;
        mon_lo = 1'b0;
        build_table();
        select_mode();
        pump_currents();
        set_input();
    end

    // loop-only start: ring running now, first divided edge at t_first
    task start_loop(input real v_ctrl, input real v_nz, input real v_tune, input real t_first);
        advance($realtime * 1.0e-12);
        bias_ready = 1'b1;
        vco_ready = 1'b1;
        r[OSC] = 1.0;
        r[DIVON] = 1.0;
        r[TDF] = t_first;
        set_voltages(v_ctrl, v_nz, v_tune);
        set_input();
        predict();
    endtask

    // -------------------------------------------------------------------------
    // Inputs
    // -------------------------------------------------------------------------
    always @(posedge en_bias) bias_ready <= #(P_T_BIAS * 1.0e12) 1'b1;
    always @(negedge en_bias) bias_ready = 1'b0;
    always @(posedge en_vco) vco_ready <= #(P_T_VCO_START * 1.0e12) 1'b1;
    always @(negedge en_vco) vco_ready = 1'b0;

    // order of the enables, checked once same-time changes have settled
    always @(en_bias or en_vco or en_div or en_pfd or en_cp or en_buf or preset) begin
        #1;
        assert (en_vco !== 1'b1 || en_bias === 1'b1)
            else $fatal(1, "en_vco without en_bias at %t", $realtime);
        assert (en_cp !== 1'b1 || en_bias === 1'b1)
            else $fatal(1, "en_cp without en_bias at %t", $realtime);
        assert (en_div !== 1'b1 || en_vco === 1'b1)
            else $fatal(1, "en_div without en_vco at %t", $realtime);
        assert (en_pfd !== 1'b1 || en_div === 1'b1)
            else $fatal(1, "en_pfd without en_div at %t", $realtime);
        assert (en_buf !== 1'b1 || en_vco === 1'b1)
            else $fatal(1, "en_buf without en_vco at %t", $realtime);
        assert (!(en_pfd === 1'b1 && en_cp === 1'b1 && preset !== 2'b00))
            else $fatal(1, "preset on with the loop closed at %t", $realtime);
    end

    always @(vco_ready or bias_ready or en_div) begin
        advance($realtime * 1.0e-12);
        r[OSC] = (vco_ready && bias_ready) ? 1.0 : 0.0;
        if (r[OSC] > 0.5 && en_div && r[DIVON] < 0.5) begin
            r[DIVON] = 1.0;
            release_divider();
        end else if (!(r[OSC] > 0.5 && en_div) && r[DIVON] > 0.5) begin
            r[DIVON] = 0.0;
            div_clk = 1'b0;
        end
        set_input();
        predict();
    end

    always @(coarse or band or fine) begin
        advance($realtime * 1.0e-12);
        build_table();
        `MITREL_TUNE_AT
        predict();
    end

    always @(temp_c) begin
        advance($realtime * 1.0e-12);
        build_table();
        `MITREL_TUNE_AT
        pump_currents();
        set_input();
        predict();
    end

    always @(preset or en_cp or trim or en_pfd) begin
        advance($realtime * 1.0e-12);
        r[ENPFD] = (en_pfd === 1'b1) ? 1.0 : 0.0;
        r[ENCP] = (en_cp === 1'b1) ? 1.0 : 0.0;
        if (r[ENPFD] < 0.5) begin
            r[UP] = 0.0;
            r[DN] = 0.0;
            r[LONGP] = 0.0;
            r[TLONG] = NEVER;
        end
        pump_currents();
        select_mode();
        set_input();
        predict();
    end

    always @(posedge ref_clk) begin
        r[TREF] = $realtime * 1.0e-12;
        if (r[ENPFD] > r[UP]) begin
            r[UP] = 1.0;
            r[TUP] = r[TREF];
            r[TCR] = r[TREF];
            if (r[DN] > 0.5) begin
                `MITREL_CLOSE(r[TREF])
                `MITREL_PREDICT
            end else begin
                r[TLONG] = r[TREF] + r[TLIM];
                `MITREL_REARM
            end
        end
    end

    // -------------------------------------------------------------------------
    // Monitor
    // -------------------------------------------------------------------------
    always @(posedge strobe) begin
        if (en_cp) begin
            peek($realtime * 1.0e-12);
            mon_hi <= #(P_T_MON * 1.0e12) (pk_nz > P_VMON_HI);
            mon_lo <= #(P_T_MON * 1.0e12) (pk_nz < P_VMON_LO);
        end
    end

    always @(negedge en_cp) begin
        mon_hi = 1'b0;
        mon_lo = 1'b0;
    end

    // -------------------------------------------------------------------------
    // Clock gate
    // -------------------------------------------------------------------------
    // en passes two flops on the falling edge of the ring output (phase n + 0.5),
    // then a latch open while that output is low, so the first pulse is whole.
    always @(posedge en_buf) begin
        advance($realtime * 1.0e-12);
        if (r[OSC] > 0.5) begin
            r[GPH] = $floor(r[PH] - 0.5) + 3.0;
            r[GPEND] = 1.0;
        end
        predict();
    end

    always @(negedge en_buf or negedge en_vco) begin
        r[GPEND] = 0.0;
        gate_open = 1'b0;
    end

    // -------------------------------------------------------------------------
    // Output edges (+clkout only)
    // -------------------------------------------------------------------------
    // clk_out edges follow the ring's half periods P_T_BUF later; the gate opens on
    // a rising one
    real edge_time;
    int  edge_half;

    always begin
        wait (clkout_wave && gate_open);
        peek($realtime * 1.0e-12);
        edge_half = $rtoi($floor(2.0 * (pk_phase - pk_freq * P_T_BUF) + 0.5));
        clk_out = 1'b1;
        while (clkout_wave && gate_open) begin
            edge_half = edge_half + 1;
            time_at_phase(0.5 * edge_half);
            edge_time = r[HIT] + P_T_BUF;
            if (edge_time > $realtime * 1.0e-12) #(edge_time * 1.0e12 - $realtime);
            clk_out = gate_open && !clk_out;
        end
        clk_out = 1'b0;
    end

endmodule

`undef MITREL_MODES_AT
`undef MITREL_TUNE_AT
`undef MITREL_ADVANCE
`undef MITREL_PHASE_TIME
`undef MITREL_KICK
`undef MITREL_REARM
`undef MITREL_PREDICT
`undef MITREL_DIVIDED_EDGE
`undef MITREL_CLOSE
