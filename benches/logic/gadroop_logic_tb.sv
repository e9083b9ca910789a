// ============================================================================
// gadroop_logic_tb.sv
// Logic bench top: one instance a model parameter set
// ============================================================================

`timescale 1ns/1ps

module gadroop_logic_tb;

    localparam int SETS = 9;

    wire [SETS-1:0] finished;
    int             failures [SETS];
    int             unknown  [SETS];

    gadroop_logic_bench #(.SUITE("nominal"))
        nominal (.failures(failures[0]), .unknown_outputs(unknown[0]), .finished(finished[0]));

    // Comparator rising from balance at the 600 ns of its budget, and one
    // 20 ns later, too late for two synchronised cycles in the pedestal state
    gadroop_logic_bench #(.SUITE("slow"), .DELAY_RISE(600.0e-9), .DELAY_FALL(400.0e-9))
        slow (.failures(failures[1]), .unknown_outputs(unknown[1]), .finished(finished[1]));

    gadroop_logic_bench #(.SUITE("too_slow"), .DELAY_RISE(620.0e-9), .DELAY_FALL(400.0e-9))
        too_slow (.failures(failures[2]), .unknown_outputs(unknown[2]), .finished(finished[2]));

    // Offsets near the specification's 14 mV of either sign, one past the
    // pedestal, and one that overranges the zero ramp
    gadroop_logic_bench #(.SUITE("offset_high"), .OFFSET(13.0e-3))
        offset_high (.failures(failures[3]), .unknown_outputs(unknown[3]), .finished(finished[3]));

    gadroop_logic_bench #(.SUITE("offset_low"), .OFFSET(-13.0e-3))
        offset_low (.failures(failures[4]), .unknown_outputs(unknown[4]), .finished(finished[4]));

    gadroop_logic_bench #(.SUITE("offset_over"), .OFFSET(20.0e-3))
        offset_over (.failures(failures[5]), .unknown_outputs(unknown[5]), .finished(finished[5]));

    gadroop_logic_bench #(.SUITE("offset_far"), .OFFSET(-250.0e-3))
        offset_far (.failures(failures[6]), .unknown_outputs(unknown[6]), .finished(finished[6]));

    // Unequal charge left on the two hold capacitors
    gadroop_logic_bench #(.SUITE("injection"), .INJECT_A(1.5e-3), .INJECT_B(-0.5e-3))
        injection (.failures(failures[7]), .unknown_outputs(unknown[7]), .finished(finished[7]));

    gadroop_logic_bench #(.SUITE("reset"))
        reset (.failures(failures[8]), .unknown_outputs(unknown[8]), .finished(finished[8]));

    // ------------------------------------------------------------------------
    // Total
    // ------------------------------------------------------------------------

    initial begin
        int total;

        fork
            wait (&finished);
            begin
                #2ms;
                $display("  failure: the suites did not finish within 2 ms");
            end
        join_any

        total = (&finished) ? 0 : 1;
        foreach (failures[index])
            total = total + failures[index];
        $display("failures = %0d", total);
        $finish;
    end

endmodule
