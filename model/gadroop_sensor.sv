// ============================================================================
// gadroop_sensor.sv
// Logic driving the real-number channel model
// ============================================================================

`timescale 1ns/1ps

module gadroop_sensor #(
    parameter real SLOPE      = 24.8e3,
    parameter real PEDESTAL   = 16.0e-3,
    parameter real INJECT_A   = 0.0,
    parameter real INJECT_B   = 0.0,
    parameter real DRIFT_A    = 0.0,
    parameter real DRIFT_B    = 0.0,
    parameter real OFFSET     = 0.0,
    parameter real DELAY_FALL = 290.0e-9,
    parameter real DELAY_RISE = 75.0e-9,
    parameter real RISE_STEP  = PEDESTAL - 1.0e-3
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               window_done,
    input  logic [9:0]         v1_code,
    input  logic               en,
    input  real                vsense,

    output logic               cmp,
    output logic               reg_en,
    output logic               trk_a,
    output logic               bot_a,
    output logic               trk_b,
    output logic               bot_b,
    output logic               ped,
    output logic               ramp,
    output logic               run,
    output logic               busy,
    output logic               done,
    output logic               analog_en,
    output logic               bypass,
    output logic               ready,
    output logic signed [10:0] droop,
    output logic signed [20:0] energy,
    output logic               overrange,
    output logic               clip,
    output logic               timeout,
    output logic               abort
);

    gadroop_logic logic_top (.*);

    gadroop_channel #(
        .SLOPE      (SLOPE),
        .PEDESTAL   (PEDESTAL),
        .INJECT_A   (INJECT_A),
        .INJECT_B   (INJECT_B),
        .DRIFT_A    (DRIFT_A),
        .DRIFT_B    (DRIFT_B),
        .OFFSET     (OFFSET),
        .DELAY_FALL (DELAY_FALL),
        .DELAY_RISE (DELAY_RISE),
        .RISE_STEP  (RISE_STEP)
    ) channel (.*, .en(analog_en));

endmodule
