// ============================================================================
// rtl_known_count.sv
// Bench with three failed checks of five
// ============================================================================

`timescale 1ns/1ps

module rtl_known_count;

    int failures = 0;

    task automatic check(input int got, input int expected);
        if (got != expected) begin
            failures = failures + 1;
            $display("  failure: %0d, expected %0d", got, expected);
        end
    endtask

    initial begin
        check(2 + 2,  4);
        check(2 * 3,  5);
        check(7 - 9,  2);
        check(1 << 4, 16);
        check(9 / 2,  5);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
