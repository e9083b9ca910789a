// ============================================================================
// rtl_broken.sv
// Bench that does not compile
// ============================================================================

module rtl_broken;

    initial begin
        $display("failures = 0")
        $finish;
    end

endmodule
