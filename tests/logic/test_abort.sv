// ============================================================================
// test_abort.sv
// en falling in a measurement voids it
// ============================================================================

`timescale 1ns/1ps

module test_abort;

`include "gadroop_harness.svh"

// Analog blocks off only with the tracking vector
logic [9:0] switches_before = '0;
logic       analog_before   = 1'b0;

always @(posedge clk) begin
    #1;
    if (rst_n && analog_before && !analog_en && switches_before !== ALL_TRACKING)
        report_failure($sformatf("analog_en fell after the vector %b at cycle %0d", switches_before, cycle));
    if (rst_n && analog_before && !analog_en && (switches & ~(ON_BUSY | ON_DONE)) !== ALL_TRACKING)
        report_failure($sformatf("analog_en fell with the vector %b at cycle %0d", switches, cycle));
    switches_before = switches & ~(ON_BUSY | ON_DONE);
    analog_before   = analog_en;
end

// en falls at a falling edge, so the synchronised en falls on the second
// rising edge and reg_en must be high by the fourth.
task automatic abort_now(input string where);
    int waited;

    @(negedge clk);
    en = 1'b0;
    wait_cycles(SYNC_LATENCY + 2);
    #1;
    check_equal({"reg_en after en fell in the ", where}, reg_en, 1);
    check_equal({"ready after en fell in the ", where},  ready,  0);

    wait_done(1000, waited);
    check_equal({"droop after en fell in the ", where},  droop,  0);
    check_equal({"energy after en fell in the ", where}, energy, 0);
    check_equal({"abort after en fell in the ", where},  abort,  1);
    check_equal({"analog_en at the result, ", where},    analog_en, 0);
    check_equal({"switches at the result, ", where},     switches, ALL_TRACKING | ON_DONE);

    // The flag holds through the wake-up.
    wait_cycles(50);
    @(negedge clk);
    en = 1'b1;
    wait (ready);
    wait_cycles(10);
    check_equal({"abort held after the wake-up, ", where}, abort, 1);
endtask

initial begin
    reset_device();
    wait (ready);
    convert(40, 40 * 600, 0, 0, 0);

    pulse_start();
    wait (run);
    wait_cycles(20);
    abort_now("window");

    // The next accepted start clears abort.
    pulse_start();
    wait (busy);
    #1;
    check_equal("abort at the next start", abort, 0);
    wait (ped);
    wait_cycles(10);
    abort_now("pedestal");

    pulse_start();
    wait (ramp);
    wait_cycles(20);
    abort_now("ramp");

    pulse_start();
    wait (ramp);
    wait (!ramp);
    wait (trk_a);
    wait_cycles(20);
    abort_now("re-track");

    pulse_start();
    wait (ramp);
    wait (!ramp);
    wait (ramp);
    wait_cycles(20);
    abort_now("zero ramp");

    convert(40, 40 * 600, 0, 0, 0);

    finish_test("abort");
end

endmodule
