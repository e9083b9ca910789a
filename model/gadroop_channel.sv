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
    parameter real DELAY_FALL = 290.0e-9, // fall delay on the ramp at SLOPE, node x from its top rail (s)
    parameter real DELAY_RISE = 75.0e-9,  // rise delay on a step of RISE_STEP, node x from its bottom rail (s)
    parameter real RISE_STEP  = PEDESTAL - 1.0e-3  // overdrive of that step (V)
) (
    input  real  vsense,
    input  logic trk_a,
    input  logic bot_a,
    input  logic trk_b,
    input  logic bot_b,
    input  logic ped,
    input  logic ramp,
    input  logic en,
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

    always @(vsense or trk_a or bot_a or trk_b or bot_b or ped or ramp or driven_a or driven_b or en) begin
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
    // The preamp turns the input difference d into a current that charges
    // node x, so x moves at GAIN * d between its rails (0 and 1 here), and
    // cmp is high while x is above the output inverter's THRESHOLD. A rise
    // from the bottom rail on a step of d then takes THRESHOLD / (GAIN * d),
    // and a fall from the top rail on a ramp that crosses the trip point at
    // SLOPE takes sqrt(2 (1 - THRESHOLD) / (GAIN * SLOPE)). The two delays
    // measured on the transistors give GAIN and THRESHOLD. A comparator
    // that leaves the pedestal with x short of its top rail falls early on
    // the ramp. With en low the preamp has no tail current, x is held on
    // its bottom rail and cmp is low.
    localparam real RATIO     = 2.0 * DELAY_RISE * RISE_STEP / (SLOPE * DELAY_FALL * DELAY_FALL);
    localparam real THRESHOLD = RATIO / (1.0 + RATIO);
    localparam real GAIN      = THRESHOLD / (DELAY_RISE * RISE_STEP);

    // Events of node x
    localparam integer INPUT   = 0;
    localparam integer TRIP    = 1;
    localparam integer RAIL    = 2;
    localparam integer RELEASE = 3;

    real    node_x     = 0.0;
    real    x_updated  = 0.0;
    real    difference = 0.0;
    real    trend      = 0.0;
    integer generation = 0;
    logic   powered    = 1'b0;   // en over the last interval

    // x sits on a rail while d pushes it there
    function automatic logic pinned();
        if (node_x >= 1.0)
            return difference > 0.0 || (difference == 0.0 && trend >= 0.0);
        if (node_x <= 0.0)
            return difference < 0.0 || (difference == 0.0 && trend <= 0.0);
        return 1'b0;
    endfunction

    // Time from now at which x reaches a level, over 0.1 ps, or -1 for never
    function automatic real reach(input real level);
        real a;
        real b;
        real c;
        real root;
        real best;
        real discriminant;

        a    = 0.5 * GAIN * trend;
        b    = GAIN * difference;
        c    = node_x - level;
        best = -1.0;
        if (a == 0.0) begin
            if (b != 0.0)
                best = -c / b;
        end else begin
            discriminant = b * b - 4.0 * a * c;
            if (discriminant >= 0.0) begin
                root = (-b - $sqrt(discriminant)) / (2.0 * a);
                if (root > 1.0e-13)
                    best = root;
                root = (-b + $sqrt(discriminant)) / (2.0 * a);
                if (root > 1.0e-13 && (best < 0.0 || root < best))
                    best = root;
            end
        end
        return (best > 1.0e-13) ? best : -1.0;
    endfunction

    task automatic compare();
        step_x(INPUT);
    endtask

    // Bring x up to now on the difference of the last interval, take the
    // new difference, and schedule the next event of x. d is linear in
    // time between events, so x is quadratic and its events are exact.
    task automatic step_x(input integer kind);
        real    now;
        real    elapsed;
        real    wait_s;
        real    candidate;
        integer next_kind;

        now     = $realtime * 1.0e-9;
        elapsed = now - x_updated;
        if (powered && !pinned())
            node_x = node_x + GAIN * (difference * elapsed + 0.5 * trend * elapsed * elapsed);
        x_updated  = now;
        difference = difference + trend * elapsed;

        if (kind == INPUT) begin
            difference = node_a - node_b - OFFSET;
            trend      = rate_a - rate_b;
        end
        if (kind == RAIL)
            node_x = (node_x > 0.5) ? 1.0 : 0.0;
        if (kind == TRIP)
            node_x = THRESHOLD;
        powered = en;
        if (!en)
            node_x = 0.0;
        node_x = (node_x > 1.0) ? 1.0 : (node_x < 0.0) ? 0.0 : node_x;

        // At a trip the direction of x decides the output.
        if (!en)
            cmp = 1'b0;
        else if (kind == TRIP)
            cmp = (difference > 0.0 || (difference == 0.0 && trend > 0.0));
        else if (node_x != THRESHOLD)
            cmp = (node_x > THRESHOLD);

        generation = generation + 1;
        wait_s     = -1.0;
        next_kind  = INPUT;
        if (en && pinned()) begin
            if (trend != 0.0 && difference * trend < 0.0) begin
                wait_s    = -difference / trend;
                next_kind = RELEASE;
            end
        end else if (en) begin
            candidate = reach(THRESHOLD);
            if (candidate > 0.0) begin
                wait_s    = candidate;
                next_kind = TRIP;
            end
            candidate = reach(node_x > THRESHOLD || (node_x == THRESHOLD && difference > 0.0) ? 1.0 : 0.0);
            if (candidate > 0.0 && (wait_s < 0.0 || candidate < wait_s)) begin
                wait_s    = candidate;
                next_kind = RAIL;
            end
        end
        if (wait_s > 0.0)
            fork
                x_after(generation, wait_s, next_kind);
            join_none
    endtask

    // Events land on the next whole picosecond, never ahead of the instant.
    task automatic x_after(input integer token, input real wait_s, input integer kind);
        #($ceil(wait_s * 1.0e12) * 1.0e-3);
        if (token == generation)
            step_x(kind);
    endtask

endmodule
