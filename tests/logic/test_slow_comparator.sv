// ============================================================================
// test_slow_comparator.sv
// Comparator rise against the pedestal deadline
// ============================================================================

`timescale 1ns/1ps

module test_slow_comparator;

`include "gadroop_harness.svh"

initial begin
    reset_device();
    measure_fall = 90;
    zero_fall    = 50;

    // Rises 20 cycles into both pedestals
    measure_rise = 20;
    zero_rise    = 20;
    convert(40, 40 * 600, 0, 0, 0);

    // Latest rise that still leaves 34 synchronised high cycles
    measure_rise = 29;
    zero_rise    = 29;
    convert(40, 40 * 600, 0, 0, 0);

    // One cycle later clips, in the zero conversion and in the measurement
    zero_rise = 30;
    convert(0, 0, 1, 0, 0);

    measure_rise = 30;
    zero_rise    = 29;
    convert(0, 0, 1, 0, 0);

    // A one-cycle drop of cmp counts only within the last 34 cycles
    measure_rise = 8;
    zero_rise    = 8;
    zero_dip     = 28;
    convert(40, 40 * 600, 0, 0, 0);

    zero_dip = 29;
    convert(0, 0, 1, 0, 0);

    zero_dip = 62;
    convert(0, 0, 1, 0, 0);

    finish_test("slow_comparator");
end

endmodule
