// =============================================================================
// gate_count.sv  Divided edges over a gate of reference cycles
// =============================================================================

`timescale 1ps / 1ps

module gate_count (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [16:0] settle_cycles,
    input  logic [15:0] gate_cycles,
    input  logic [15:0] count_in,
    output logic        done,
    output logic [15:0] result
);

    typedef enum logic [1:0] {IDLE, SETTLE, GATE} phase_t;

    phase_t      phase;
    logic [16:0] timer;
    logic [15:0] count_start;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            done  <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) phase <= IDLE;
            else case (phase)
                IDLE:    if (start) phase <= SETTLE;
                SETTLE:  if (timer >= settle_cycles) phase <= GATE;
                GATE:
                    if (timer >= {1'b0, gate_cycles}) begin
                        phase <= IDLE;
                        done  <= 1'b1;
                    end
                default: phase <= IDLE;
            endcase
        end
    end

    // Timer, start count and result have no reset, because start loads the timer,
    // the end of SETTLE loads the start count, and result is read only at done.
    always_ff @(posedge clk) begin
        if (!abort) case (phase)
            IDLE:
                if (start) timer <= 17'd1;

            SETTLE:
                if (timer >= settle_cycles) begin
                    timer       <= 17'd1;
                    count_start <= count_in;
                end else begin
                    timer <= timer + 17'd1;
                end

            GATE:
                if (timer >= {1'b0, gate_cycles}) result <= count_in - count_start;
                else                               timer  <= timer + 17'd1;

            default: ;
        endcase
    end

endmodule
