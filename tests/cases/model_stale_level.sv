// ============================================================================
// model_stale_level.sv
// Channel model: comparator level after a short decision
// ============================================================================
// Node A is held at 0.6 V while node B tracks a domain that dips 10 uV below
// it for 10 ns and then rises 20 mV above it. The comparator's decision is
// high for 10 ns, shorter than its rise delay, and then low for good, so cmp
// must be low 1 us later. stale_levels counts a cmp left high.

`timescale 1ns/1ps

module model_stale_level;

    real  vsense = 0.6;
    logic trk_a  = 1'b1;
    logic bot_a  = 1'b1;
    logic trk_b  = 1'b1;
    logic bot_b  = 1'b1;
    logic ped    = 1'b0;
    logic ramp   = 1'b0;
    logic en     = 1'b1;
    wire  cmp;

    gadroop_channel channel (
        .vsense (vsense),
        .trk_a  (trk_a),
        .bot_a  (bot_a),
        .trk_b  (trk_b),
        .bot_b  (bot_b),
        .ped    (ped),
        .ramp   (ramp),
        .en     (en),
        .cmp    (cmp)
    );

    initial begin
        #100 bot_a = 1'b0;
        #10  trk_a = 1'b0;

        #10  vsense = 0.59999;
        #10  vsense = 0.62;

        #1000;
        $display("stale_levels = %0d", cmp === 1'b1 ? 1 : 0);
        $finish;
    end

endmodule
