// ============================================================================
// gadroop_sweep_tb.sv
// Minimum-energy tracking loop on the channel model
// ============================================================================

`timescale 1ns/1ps

module gadroop_sweep_tb #(
    parameter real SLOPE      = 24.8e3,
    parameter real PEDESTAL   = 16.0e-3,
    parameter real INJECT_A   = 0.0,
    parameter real INJECT_B   = 0.0,
    parameter real DRIFT_A    = 0.0,
    parameter real DRIFT_B    = 0.0,
    parameter real OFFSET     = 0.0,
    parameter real DELAY_FALL = 150.0e-9,
    parameter real DELAY_RISE = 200.0e-9
);

    localparam integer START_MV      = 800;
    localparam integer FLOOR_MV      = 450;
    localparam integer STEP_MV       = 50;
    localparam integer SETTLE_CYCLES = 300;
    localparam integer LIMIT_CYCLES  = 120000;

    logic               clk         = 1'b0;
    logic               rst_n       = 1'b0;
    logic               start       = 1'b0;
    logic               en          = 1'b1;
    logic [9:0]         v1_code     = 10'(START_MV);
    real                target      = START_MV * 1.0e-3;

    real                vsense;
    wire                window_done;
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

    gadroop_load_domain domain (
        .reg_en      (reg_en),
        .run         (run),
        .target      (target),
        .vsense      (vsense),
        .window_done (window_done)
    );

    // ------------------------------------------------------------------------
    // One reading at a supply code
    // ------------------------------------------------------------------------

    integer code;
    integer droop_code;
    integer flags;
    real    true_energy;

    task automatic measure(input integer supply_mv);
        v1_code = 10'(supply_mv);
        target  = supply_mv * 1.0e-3;
        repeat (SETTLE_CYCLES) @(posedge clk);
        start <= 1'b1;
        repeat (4) @(posedge clk);
        start <= 1'b0;
        @(posedge done);
        @(negedge clk);
        code        = energy;
        droop_code  = droop;
        flags       = {overrange, clip, timeout};
        true_energy = domain.energy_per_operation(target);
        $display("step supply_mv=%0d energy_code=%0d droop_code=%0d flags=%0d true_energy_fj=%.4f",
                 supply_mv, code, droop_code, flags, true_energy * 1.0e15);
    endtask

    // ------------------------------------------------------------------------
    // Tracking loop
    // ------------------------------------------------------------------------
    // Step down while the energy reading falls. A flagged reading counts as
    // no fall, so the loop never steps past a void reading.

    integer settled_mv;
    integer best;
    logic   falling;
    real    minimum_v;
    real    minimum_energy;
    real    grid_v;

    initial begin
        repeat (4) @(posedge clk);
        rst_n <= 1'b1;

        measure(START_MV);
        settled_mv = START_MV;
        best       = code;
        falling    = (flags == 0);
        while (falling && settled_mv - STEP_MV >= FLOOR_MV) begin
            measure(settled_mv - STEP_MV);
            falling = (flags == 0) && (code < best);
            if (falling) begin
                settled_mv = settled_mv - STEP_MV;
                best       = code;
            end
        end

        // minimum of the load's own equations, 0.1 mV grid
        minimum_v      = FLOOR_MV * 1.0e-3;
        minimum_energy = domain.energy_per_operation(minimum_v);
        for (integer step = 1; step <= (START_MV - FLOOR_MV) * 10; step = step + 1) begin
            grid_v = FLOOR_MV * 1.0e-3 + step * 1.0e-4;
            if (domain.energy_per_operation(grid_v) < minimum_energy) begin
                minimum_v      = grid_v;
                minimum_energy = domain.energy_per_operation(grid_v);
            end
        end

        $display("settled_mv = %0d", settled_mv);
        $display("minimum_mv = %.1f", minimum_v * 1.0e3);
        $finish;
    end

    initial begin
        repeat (LIMIT_CYCLES) @(posedge clk);
        $display("sweep bench: no result within %0d cycles", LIMIT_CYCLES);
        $finish;
    end

endmodule
