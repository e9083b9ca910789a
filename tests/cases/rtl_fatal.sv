// ============================================================================
// rtl_fatal.sv
// Bench that prints its figure and then fails
// ============================================================================

module rtl_fatal;

    initial begin
        $display("failures = 0");
        $fatal(1, "bench error after the figure");
    end

endmodule
