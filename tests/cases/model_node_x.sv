// ============================================================================
// model_node_x.sv
// Channel model: comparator rise and fall through node x
// ============================================================================
// Node A is held at 0.6 V and node B follows vsense, so each step of vsense
// is a step of the comparator's input. The times printed are from the step,
// or from the ramp's crossing of the trip point, to the edge of cmp.

`timescale 1ns/1ps

module model_node_x;

    localparam real SLOPE      = 25.0e3;
    localparam real PEDESTAL   = 16.0e-3;
    localparam real DELAY_RISE = 80.0e-9;
    localparam real DELAY_FALL = 300.0e-9;

    real  vsense = 0.6;
    logic trk_a  = 1'b1;
    logic bot_a  = 1'b1;
    logic trk_b  = 1'b1;
    logic bot_b  = 1'b1;
    logic ped    = 1'b0;
    logic ramp   = 1'b0;
    logic en     = 1'b1;
    wire  cmp;
    real  edge_at;
    int   events = 0;

    gadroop_channel #(
        .SLOPE      (SLOPE),
        .PEDESTAL   (PEDESTAL),
        .DELAY_RISE (DELAY_RISE),
        .DELAY_FALL (DELAY_FALL)
    ) channel (.*);

    task automatic hold_a();
        trk_a  = 1'b1;
        bot_a  = 1'b1;
        ped    = 1'b0;
        ramp   = 1'b0;
        vsense = 0.6;
        #100 bot_a = 1'b0;
        #10  trk_a = 1'b0;
    endtask

    task automatic report(input string name, input real from);
        $display("%s = %.4f", name, $realtime - from);
        events = events + 1;
    endtask

    initial begin
        hold_a();

        // Steps of 15 mV (RISE_STEP) and 7.5 mV from the bottom rail
        vsense = 0.605;
        #2000 vsense = 0.585;
        edge_at = $realtime;
        @(posedge cmp) report("rise_step_ns", edge_at);

        #200 vsense = 0.605;
        #2000 vsense = 0.5925;
        edge_at = $realtime;
        @(posedge cmp) report("rise_half_ns", edge_at);

        // From the top rail: A on the pedestal 20 mV above B, then the ramp
        #200 ped = 1'b1;
        vsense = 0.596;
        #2000 ramp = 1'b1;
        edge_at = $realtime + 20.0e-3 / SLOPE * 1.0e9;
        @(negedge cmp) report("fall_rail_ns", edge_at);

        // The same with the ramp stopped 150 ns past the trip point
        ramp = 1'b0;
        ped  = 1'b0;
        #200 hold_a();
        ped    = 1'b1;
        vsense = 0.596;
        #2000 ramp = 1'b1;
        edge_at = $realtime + 20.0e-3 / SLOPE * 1.0e9;
        #(edge_at + 150.0 - $realtime) ramp = 1'b0;
        @(negedge cmp) report("fall_stopped_ns", edge_at);

        // Short of the rail: 3 mV on the pedestal for 500 ns, then the ramp
        ped = 1'b0;
        #200 hold_a();
        vsense = 0.605;
        #2000 ped = 1'b1;
        vsense = 0.613;
        edge_at = $realtime;
        @(posedge cmp) report("rise_short_ns", edge_at);
        #(500.0 - ($realtime - edge_at)) ramp = 1'b1;
        edge_at = $realtime + 3.0e-3 / SLOPE * 1.0e9;
        @(negedge cmp) report("fall_short_ns", edge_at);
        ramp = 1'b0;

        $display("events = %0d", events);
        $finish;
    end

    initial begin
        #20000;
        $display("model_node_x: cmp edges missing");
        $finish;
    end

endmodule
