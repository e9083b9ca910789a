// ============================================================================
// gadroop_reset_tb.sv
// Reset test top: unknown outputs around the model
// ============================================================================

`timescale 1ns/1ps

module gadroop_reset_tb;

    int   failures;
    int   unknown;
    logic finished;

    gadroop_logic_bench #(.SUITE("reset"))
        reset (.failures(failures), .unknown_outputs(unknown), .finished(finished));

    // A suite that stops early leaves its outputs unwatched, so it gives no
    // figure.
    initial begin
        fork
            wait (finished);
            #1ms;
        join_any
        if (finished)
            $display("unknown_outputs = %0d", unknown);
        else
            $display("  failure: the reset suite did not finish within 1 ms");
        $finish;
    end

endmodule
