// ============================================================================
// gadroop_logic_tb.sv
// Logic bench top: one instance a model parameter set
// ============================================================================

`timescale 1ns/1ps

module gadroop_logic_tb;

    localparam int SETS = 12;

    wire [SETS-1:0] finished;
    int             failures [SETS];
    int             unknown  [SETS];

    gadroop_logic_bench #(.SUITE("nominal"))
        nominal (.failures(failures[0]), .unknown_outputs(unknown[0]), .finished(finished[0]));

    // Comparators that rise 270 ns and 310 ns after the ped edge of the zero
    // conversion, either side of the 290 ns that the sequencer allows. The
    // offset keeps 10 mV of the pedestal and takes node x to its bottom rail
    // while both capacitors track.
    gadroop_logic_bench #(.SUITE("slow"), .OFFSET(6.0e-3), .DELAY_RISE(180.0e-9))
        slow (.failures(failures[1]), .unknown_outputs(unknown[1]), .finished(finished[1]));

    gadroop_logic_bench #(.SUITE("too_slow"), .OFFSET(6.0e-3), .DELAY_RISE(206.7e-9))
        too_slow (.failures(failures[2]), .unknown_outputs(unknown[2]), .finished(finished[2]));

    // Offsets opposing the pedestal (the worst of the mismatch runs, 9 mV,
    // and the 14 mV limit of the raw offset, where node x no longer reaches
    // its rail), one aiding it, one past the pedestal, and one that
    // overranges the zero ramp
    gadroop_logic_bench #(.SUITE("offset_healthy"), .OFFSET(3.0e-3))
        offset_healthy (.failures(failures[3]), .unknown_outputs(unknown[3]), .finished(finished[3]));

    gadroop_logic_bench #(.SUITE("offset_nine"), .OFFSET(9.0e-3))
        offset_nine (.failures(failures[4]), .unknown_outputs(unknown[4]), .finished(finished[4]));

    gadroop_logic_bench #(.SUITE("offset_high"), .OFFSET(14.0e-3))
        offset_high (.failures(failures[5]), .unknown_outputs(unknown[5]), .finished(finished[5]));

    gadroop_logic_bench #(.SUITE("offset_low"), .OFFSET(-13.0e-3))
        offset_low (.failures(failures[6]), .unknown_outputs(unknown[6]), .finished(finished[6]));

    gadroop_logic_bench #(.SUITE("offset_over"), .OFFSET(20.0e-3))
        offset_over (.failures(failures[7]), .unknown_outputs(unknown[7]), .finished(finished[7]));

    gadroop_logic_bench #(.SUITE("offset_far"), .OFFSET(-250.0e-3))
        offset_far (.failures(failures[8]), .unknown_outputs(unknown[8]), .finished(finished[8]));

    // Unequal charge left on the two hold capacitors
    gadroop_logic_bench #(.SUITE("injection"), .INJECT_A(1.5e-3), .INJECT_B(-0.5e-3))
        injection (.failures(failures[9]), .unknown_outputs(unknown[9]), .finished(finished[9]));

    gadroop_logic_bench #(.SUITE("reset"))
        reset (.failures(failures[10]), .unknown_outputs(unknown[10]), .finished(finished[10]));

    // en falling in every phase of a measurement, starts while waking and
    // while powered down
    gadroop_logic_bench #(.SUITE("power"))
        power (.failures(failures[11]), .unknown_outputs(unknown[11]), .finished(finished[11]));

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
