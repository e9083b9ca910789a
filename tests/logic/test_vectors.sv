// ============================================================================
// test_vectors.sv
// Switch vector of every state, every cycle
// ============================================================================

`timescale 1ns/1ps

module test_vectors;

`include "gadroop_harness.svh"

logic [9:0] current;
int         segment_index = 0;

task automatic sample();
    @(posedge clk);
    #1;
    current = switches;
endtask

// The segment starts at the sample already held in current.
task automatic expect_segment(input string name, input logic [9:0] expected, input int length);
    segment_index = segment_index + 1;
    for (int i = 0; i < length; i++) begin
        if (current !== expected) begin
            report_failure($sformatf("%s cycle %0d of %0d: %b, expected %b",
                                     name, i, length, current, expected));
            return;
        end
        sample();
    end
endtask

task automatic count_segment(input logic [9:0] expected, input int limit, output int length);
    length = 0;
    while (current === expected && length < limit) begin
        length = length + 1;
        sample();
    end
endtask

// Expected sequence of a clean conversion, from the state table
task automatic expect_conversion();
    expect_segment("hold1 bottom",  ON_TRK_A | ON_TRK_B | ON_BOT_B | ON_BUSY,             1);
    expect_segment("hold1 top",     ON_TRK_B | ON_BOT_B | ON_BUSY,                        1);
    expect_segment("window",        ON_TRK_B | ON_BOT_B | ON_RUN | ON_BUSY,               window_cycles + SYNC_LATENCY);
    expect_segment("settle",        ON_TRK_B | ON_BOT_B | ON_BUSY,                        64);
    expect_segment("hold2 top",     ON_TRK_B | ON_BUSY,                                   1);
    expect_segment("hold2 open",    ON_BUSY,                                              1);
    expect_segment("hold2 gap",     ON_REG_EN | ON_BUSY,                                  1);
    expect_segment("pedestal",      ON_REG_EN | ON_PED | ON_BOT_B | ON_BUSY,              64);
    expect_segment("ramp",          ON_REG_EN | ON_PED | ON_BOT_B | ON_RAMP | ON_BUSY,    measure_fall + SYNC_LATENCY);
    expect_segment("dead",          ON_REG_EN | ON_BUSY,                                  1);
    expect_segment("retrack",       ALL_TRACKING | ON_BUSY,                               128);
    expect_segment("zero bottom",   ON_REG_EN | ON_TRK_A | ON_TRK_B | ON_BUSY,            1);
    expect_segment("zero top",      ON_REG_EN | ON_BUSY,                                  2);
    expect_segment("zero pedestal", ON_REG_EN | ON_PED | ON_BOT_B | ON_BUSY,              64);
    expect_segment("zero ramp",     ON_REG_EN | ON_PED | ON_BOT_B | ON_RAMP | ON_BUSY,    zero_fall + SYNC_LATENCY);
    expect_segment("zero dead",     ON_REG_EN | ON_BUSY,                                  1);
    expect_segment("result",        ALL_TRACKING | ON_DONE,                               1);
endtask

initial begin
    int track_length;

    window_cycles = 37;
    measure_fall  = 90;
    zero_fall     = 41;
    v1_code       = 10'd700;

    // First conversion, start held from reset
    start = 1'b1;
    reset_device();
    current = switches;

    // Release sample, two cycles of reset synchroniser, one reset gap cycle
    expect_segment("reset", ON_REG_EN, 3);
    // en is high from reset, so the wake-up outlasts the 128 track cycles.
    // Two cycles of en's synchroniser and one to see its edge come first.
    count_segment(ALL_TRACKING, 1000, track_length);
    check_equal("track length after reset", track_length, dut.WAKE_CYCLES + 3);
    expect_conversion();
    check_equal("droop",  droop,  49);
    check_equal("energy", energy, 49 * 700);

    // Second conversion, start raised again early in track
    window_cycles = 5;
    measure_fall  = 3;
    zero_fall     = 12;
    fork
        begin
            start = 1'b0;
            repeat (3) @(negedge clk);
            start = 1'b1;
        end
    join_none
    count_segment(ALL_TRACKING, 1000, track_length);
    check_equal("track length after result", track_length, 128);
    expect_conversion();
    check_equal("droop",  droop,  -9);
    check_equal("energy", energy, -9 * 700);

    // Start still held, so no second request

    count_segment(ALL_TRACKING, 2000, track_length);
    check_equal("idle track cycles", track_length, 2000);

    finish_test("vectors");
end

endmodule
