// ============================================================================
// test_wake.sv
// Power-down, wake-up length and early start
// ============================================================================

`timescale 1ns/1ps

module test_wake;

`include "gadroop_harness.svh"

int accepted  = 0;

always @(posedge busy) accepted = accepted + 1;

initial begin
    int waited;
    int bypass_length;
    int wake_length;

    // Powered down from reset: tracking, and start ignored
    en = 1'b0;
    reset_device();
    wait_cycles(1000);
    check_equal("analog_en with en low", analog_en, 0);
    check_equal("bypass with en low",    bypass,    1);
    check_equal("ready with en low",     ready,     0);
    check_equal("switches with en low",  switches,  ALL_TRACKING);
    pulse_start();
    wait_cycles(1000);
    check_equal("starts with en low", accepted, 0);

    // Two synchroniser cycles and one to see the edge
    @(negedge clk);
    en = 1'b1;
    waited = 0;
    while (!analog_en && waited < 100) begin
        @(posedge clk);
        #1;
        waited = waited + 1;
    end
    check_equal("cycles from en to analog_en", waited, SYNC_LATENCY + 1);
    check_equal("bypass as analog_en rises",   bypass, 1);

    bypass_length = 0;
    wake_length   = 0;
    while (!ready && wake_length < 10000) begin
        bypass_length = bypass_length + bypass;
        wake_length   = wake_length + 1;
        @(posedge clk);
        #1;
    end
    check_equal("bypass cycles", bypass_length, dut.BYPASS_CYCLES);
    check_equal("wake cycles",   wake_length,   dut.WAKE_CYCLES);
    check_equal("bypass at ready", bypass, 0);

    // The start taken while en was low is not kept.
    wait_cycles(500);
    check_equal("starts after the wake-up", accepted, 0);
    convert(40, 40 * 600, 0, 0, 0);

    // A start in the wake-up waits for ready.
    @(negedge clk);
    en = 1'b0;
    wait (!analog_en);
    wait_cycles(20);
    @(negedge clk);
    en = 1'b1;
    wait (analog_en);
    wait_cycles(100);
    pulse_start();
    while (!ready) begin
        @(posedge clk);
        #1;
        if (busy) begin
            report_failure("busy before ready");
            break;
        end
    end
    @(posedge clk);
    #1;
    check_equal("busy a cycle after ready", busy, 1);
    wait_done(20000, waited);
    check_equal("droop after an early start", droop, 40);
    check_equal("starts", accepted, 2);

    // en falling in the wake-up
    @(negedge clk);
    en = 1'b0;
    wait (!analog_en);
    wait_cycles(20);
    @(negedge clk);
    en = 1'b1;
    wait_cycles(100);
    @(negedge clk);
    en = 1'b0;
    wait_cycles(SYNC_LATENCY + 1);
    #1;
    check_equal("ready with en falling in the wake-up",     ready,     0);
    check_equal("bypass with en falling in the wake-up",    bypass,    1);
    check_equal("analog_en with en falling in the wake-up", analog_en, 0);
    @(negedge clk);
    en = 1'b1;
    wait (ready);
    convert(40, 40 * 600, 0, 0, 0);
    check_equal("starts at the end", accepted, 3);

    finish_test("wake");
end

endmodule
