// =============================================================================
// check.svh  Failure count and result line of the unit testbenches
// =============================================================================

    int failures = 0;

    task automatic check(input string what, input logic condition);
        if (!condition) begin
            $display("FAIL %s", what);
            failures++;
        end
    endtask

    task automatic finish;
        if (failures != 0) $fatal(1, "FAIL %0d", failures);
        $display("PASS");
        $finish;
    endtask
