// ============================================================================
// gadroop_cosim.sv
// Top for d_cosim with a fixed port order
// ============================================================================

// ivlng steps in units of the simulation precision, so this top keeps its
// own timescale in case the logic is ever compiled without one.
`timescale 1ns/1ps

module gadroop_cosim (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        start,
    input  wire        window_done,
    input  wire        cmp,
    input  wire        en,
    input  wire [9:0]  v1_code,

    output wire        reg_en,
    output wire        trk_a,
    output wire        bot_a,
    output wire        trk_b,
    output wire        bot_b,
    output wire        ped,
    output wire        ramp,
    output wire        run,
    output wire        busy,
    output wire        done,
    output wire        analog_en,
    output wire        bypass,
    output wire        ready,
    output wire [10:0] droop,
    output wire [20:0] energy,
    output wire        overrange,
    output wire        clip,
    output wire        timeout,
    output wire        abort
);

    gadroop_logic logic_top (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (start),
        .window_done (window_done),
        .v1_code     (v1_code),
        .cmp         (cmp),
        .en          (en),
        .reg_en      (reg_en),
        .trk_a       (trk_a),
        .bot_a       (bot_a),
        .trk_b       (trk_b),
        .bot_b       (bot_b),
        .ped         (ped),
        .ramp        (ramp),
        .run         (run),
        .busy        (busy),
        .done        (done),
        .analog_en   (analog_en),
        .bypass      (bypass),
        .ready       (ready),
        .droop       (droop),
        .energy      (energy),
        .overrange   (overrange),
        .clip        (clip),
        .timeout     (timeout),
        .abort       (abort)
    );

endmodule
