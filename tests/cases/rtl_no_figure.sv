// ============================================================================
// rtl_no_figure.sv
// Bench that stops before it prints its figure
// ============================================================================

module rtl_no_figure;

    initial begin
        $display("  failure: stopped early");
        $finish;
        $display("failures = 1");
    end

endmodule
