// ============================================================================
// gadroop_channel.sv
// Real-number model of the analog sensing channel
// ============================================================================

`timescale 1ns/1ps

module gadroop_channel #(
    // Block figures at one corner, in volts and seconds
    parameter real SLOPE      = 24.8e3,   // node A ramp rate, I_sink / C_A (V/s)
    parameter real PEDESTAL   = 16.0e-3,  // step on node A when ped closes (V)
    parameter real INJECT_A   = 0.0,      // charge left on A as bot_a opens (V)
    parameter real INJECT_B   = 0.0,      // charge left on B as bot_b opens (V)
    parameter real DRIFT_A    = 0.0,      // held node A drift (V/s)
    parameter real DRIFT_B    = 0.0,      // held node B drift (V/s)
    parameter real OFFSET     = 0.0,      // comparator input offset, A less B at the trip (V)
    parameter real DELAY_FALL = 150.0e-9, // comparator fall delay at the ramp's slope (s)
    parameter real DELAY_RISE = 200.0e-9  // comparator rise delay on the pedestal step (s)
) (
    input  real  vsense,
    input  logic trk_a,
    input  logic bot_a,
    input  logic trk_b,
    input  logic bot_b,
    input  logic ped,
    input  logic ramp,
    output logic cmp
);

    // ------------------------------------------------------------------------
    // Hold capacitor state
    // ------------------------------------------------------------------------
    // charge_a and charge_b are the voltages across the capacitors, top plate
    // less bottom plate. A node whose top and bottom plates both float keeps
    // the voltage that it had.

    real    charge_a    = 0.0;
    real    charge_b    = 0.0;
    real    float_a     = 0.0;
    real    float_b     = 0.0;
    real    rate_a      = 0.0;
    real    rate_b      = 0.0;
    real    node_a      = 0.0;
    real    node_b      = 0.0;
    real    updated     = 0.0;
    logic   bot_a_last  = 1'b0;
    logic   bot_b_last  = 1'b0;
    integer generation  = 0;
    logic   decision    = 1'b0;

    initial cmp = 1'b0;

    // Bottom plates: A goes to vss or to the pedestal tap, B to vss only
    wire driven_a = bot_a || ped;
    wire driven_b = bot_b || ped;

    function automatic real bottom_a();
        return ped ? PEDESTAL : 0.0;
    endfunction

    // ------------------------------------------------------------------------
    // Update on every input event
    // ------------------------------------------------------------------------

    always @(vsense or trk_a or bot_a or trk_b or bot_b or ped or ramp or driven_a or driven_b) begin
        real elapsed;

        // Ramp and drift up to this instant
        elapsed  = $realtime * 1.0e-9 - updated;
        updated  = $realtime * 1.0e-9;
        charge_a = charge_a + rate_a * elapsed;
        charge_b = charge_b + rate_b * elapsed;
        node_a   = node_a + rate_a * elapsed;
        node_b   = node_b + rate_b * elapsed;

        // Node A
        if (trk_a) begin
            if (bot_a_last && !bot_a && !ped)
                charge_a = vsense + INJECT_A;
            else if (driven_a)
                charge_a = vsense - bottom_a();
            node_a = vsense;
        end else if (driven_a)
            node_a = bottom_a() + charge_a;
        rate_a = (!trk_a && driven_a) ? DRIFT_A - (ramp ? SLOPE : 0.0) : 0.0;

        // Node B
        if (trk_b) begin
            if (bot_b_last && !bot_b && !ped)
                charge_b = vsense + INJECT_B;
            else if (driven_b)
                charge_b = vsense;
            node_b = vsense;
        end else if (driven_b)
            node_b = charge_b;
        rate_b = (!trk_b && driven_b) ? DRIFT_B : 0.0;

        bot_a_last = bot_a;
        bot_b_last = bot_b;
        compare();
    end

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------
    // The input difference is linear in time between events, so its zero
    // crossing is found exactly and scheduled. Each event cancels the
    // crossing scheduled before it.

    task automatic compare();
        real difference;
        real trend;
        real crossing;

        difference = node_a - node_b - OFFSET;
        trend      = rate_a - rate_b;
        generation = generation + 1;

        decide(difference > 0.0);
        if (trend != 0.0) begin
            crossing = -difference / trend;
            if (crossing > 0.0)
                fork
                    cross_after(generation, crossing, difference < 0.0);
                join_none
        end
    endtask

    task automatic cross_after(input integer token, input real wait_s, input logic level);
        #(wait_s * 1.0e9);
        if (token == generation)
            decide(level);
    endtask

    // Output follows the decision after the delay of its direction. A
    // decision that reverses before it reaches the output is dropped, as a
    // comparator's output never settles on a level its input has left.
    integer settling = 0;

    task automatic decide(input logic level);
        if (level != decision) begin
            decision = level;
            settling = settling + 1;
            fork
                settle_after(settling, level);
            join_none
        end
    endtask

    task automatic settle_after(input integer token, input logic level);
        #((level ? DELAY_RISE : DELAY_FALL) * 1.0e9);
        if (token == settling)
            cmp = level;
    endtask

endmodule
