// =============================================================================
// trim_range_regs_unbounded.sv  Register check with no named TRIM_TARGET bounds
// =============================================================================

module regs (
    input  logic [31:0] reg_wdata,
    output logic        legal_trim_target
);

    assign legal_trim_target = reg_wdata[31:16] == '0 && reg_wdata[15:0] != '0;

endmodule
