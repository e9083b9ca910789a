// ============================================================================
// gadroop_model_tb.sv
// Logic and channel model through one full conversion
// ============================================================================

`timescale 1ns/1ps

module gadroop_model_tb #(
    parameter real SLOPE      = 24.8e3,
    parameter real PEDESTAL   = 16.0e-3,
    parameter real INJECT_A   = 0.0,
    parameter real INJECT_B   = 0.0,
    parameter real DRIFT_A    = 0.0,
    parameter real DRIFT_B    = 0.0,
    parameter real OFFSET     = 0.0,
    parameter real DELAY_FALL = 150.0e-9,
    parameter real DELAY_RISE = 200.0e-9,
    parameter real V1         = 0.6,
    parameter real V2         = 0.58
);

    localparam integer WINDOW_CYCLES = 90;
    localparam real    TIME_LIMIT    = 30.0e3;

    logic               clk         = 1'b0;
    logic               rst_n       = 1'b0;
    logic               start       = 1'b0;
    logic               en          = 1'b1;
    logic               window_done = 1'b0;
    logic [9:0]         v1_code     = 10'($rtoi(V1 * 1.0e3 + 0.5));
    real                vsense      = V1;

    wire                cmp;
    wire                reg_en;
    wire                trk_a;
    wire                bot_a;
    wire                trk_b;
    wire                bot_b;
    wire                ped;
    wire                ramp;
    wire                run;
    wire                busy;
    wire                done;
    wire                analog_en;
    wire                bypass;
    wire                ready;
    wire signed [10:0]  droop;
    wire signed [20:0]  energy;
    wire                overrange;
    wire                clip;
    wire                timeout;
    wire                abort;

    always #5 clk = ~clk;

    gadroop_sensor #(
        .SLOPE      (SLOPE),
        .PEDESTAL   (PEDESTAL),
        .INJECT_A   (INJECT_A),
        .INJECT_B   (INJECT_B),
        .DRIFT_A    (DRIFT_A),
        .DRIFT_B    (DRIFT_B),
        .OFFSET     (OFFSET),
        .DELAY_FALL (DELAY_FALL),
        .DELAY_RISE (DELAY_RISE)
    ) sensor (.*);

    // ------------------------------------------------------------------------
    // Domain
    // ------------------------------------------------------------------------
    // The domain sits at V2 from the start of the window until the regulator
    // is back on.

    always @(posedge run)    vsense = V2;
    always @(posedge reg_en) vsense = V1;

    always @(posedge run) begin
        repeat (WINDOW_CYCLES) @(posedge clk);
        window_done <= 1'b1;
        @(negedge run);
        window_done <= 1'b0;
    end

    // ------------------------------------------------------------------------
    // Ramp edges and comparator falls of both conversions
    // ------------------------------------------------------------------------

    real    ramp_at [0:1];
    real    fall_at [0:1];
    integer ramps = 0;
    integer falls = 0;

    always @(posedge ramp) begin
        if (ramps < 2)
            ramp_at[ramps] = $realtime;
        ramps = ramps + 1;
    end

    always @(negedge cmp) begin
        if (ramp && falls < 2 && falls < ramps) begin
            fall_at[falls] = $realtime;
            falls = falls + 1;
        end
    end

    // ------------------------------------------------------------------------
    // One conversion
    // ------------------------------------------------------------------------

    initial begin
        repeat (4) @(posedge clk);
        rst_n <= 1'b1;
        repeat (140) @(posedge clk);
        start <= 1'b1;
        repeat (4) @(posedge clk);
        start <= 1'b0;
        @(posedge done);
        @(posedge clk);

        if (ramps != 2 || falls != 2)
            $display("model bench: %0d ramps and %0d comparator falls", ramps, falls);
        else begin
            $display("measure_ramp_ns = %.4f", ramp_at[0]);
            $display("measure_fall_ns = %.4f", fall_at[0]);
            $display("zero_ramp_ns = %.4f", ramp_at[1]);
            $display("zero_fall_ns = %.4f", fall_at[1]);
            $display("droop_code = %0d", droop);
            $display("flags = %0d", {overrange, clip, timeout});
        end
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        $display("model bench: no result within %.0f ns", TIME_LIMIT);
        $finish;
    end

endmodule
