// ============================================================================
// gadroop_logic_bench.sv
// Self-checking bench of the logic around the channel model
// ============================================================================

`timescale 1ns/1ps

module gadroop_logic_bench #(
    parameter string SUITE      = "nominal",
    parameter real   SLOPE      = 24.8e3,
    parameter real   PEDESTAL   = 16.0e-3,
    parameter real   INJECT_A   = 0.0,
    parameter real   INJECT_B   = 0.0,
    parameter real   OFFSET     = 0.0,
    parameter real   DELAY_FALL = 290.0e-9,
    parameter real   DELAY_RISE = 75.0e-9
) (
    output int   failures,
    output int   unknown_outputs,
    output logic finished
);

    localparam real PERIOD      = 10.0e-9;
    localparam real CAPACITANCE = 1.0e-9;
    localparam real LEAKAGE     = 0.2e-6;
    localparam int  WINDOW      = 200;     // load operations, one a cycle
    localparam int  TIME_OUT    = 4096;
    localparam int  RAMP_LAST   = 1024;    // ramp cycles up to the count of 1023
    localparam int  CMP_HIGH    = 34;      // synchronised cycles cmp must end the pedestal with

    localparam logic [3:0] CLEAN     = 4'b0000;  // clip overrange timeout abort
    localparam logic [3:0] CLIP      = 4'b1000;
    localparam logic [3:0] OVERRANGE = 4'b0100;
    localparam logic [3:0] TIMEOUT   = 4'b0010;
    localparam logic [3:0] ABORT     = 4'b0001;

    // ------------------------------------------------------------------------
    // Logic, channel model and sensed domain
    // ------------------------------------------------------------------------

    logic               clk         = 1'b0;
    logic               rst_n;
    logic               start       = 1'b0;
    logic               en          = 1'b1;
    logic               window_done = 1'b0;
    logic [9:0]         v1_code     = 10'd600;
    real                reference   = 0.6;
    real                load        = 0.0;
    int                 operations  = WINDOW;

    wire                cmp;
    wire                reg_en, trk_a, bot_a, trk_b, bot_b, ped, ramp;
    wire                run, busy, done, overrange, clip, timeout;
    wire                analog_en, bypass, ready, abort;
    wire signed [10:0]  droop;
    wire signed [20:0]  energy;
    real                vsense;

    // Order: reg_en trk_a bot_a trk_b bot_b ped ramp run busy done
    wire [9:0] vector = {reg_en, trk_a, bot_a, trk_b, bot_b, ped, ramp, run, busy, done};
    wire [3:0] flags  = {clip, overrange, timeout, abort};

    // The clock stops with the suite, so a finished instance costs nothing.
    initial
        while (finished !== 1'b1)
            #5 clk = ~clk;

    // Every port of the logic and of the model has a net of its own name.
    gadroop_sensor #(
        .SLOPE      (SLOPE),
        .PEDESTAL   (PEDESTAL),
        .INJECT_A   (INJECT_A),
        .INJECT_B   (INJECT_B),
        .OFFSET     (OFFSET),
        .DELAY_FALL (DELAY_FALL),
        .DELAY_RISE (DELAY_RISE)
    ) sensor (.*);

    gadroop_domain #(
        .CAPACITANCE (CAPACITANCE),
        .LEAKAGE     (LEAKAGE)
    ) domain (
        .reg_en    (reg_en),
        .active    (run && !window_done),
        .reference (reference),
        .load      (load),
        .vsense    (vsense)
    );

    // Load: one operation a cycle while run is high, then window_done
    int performed = 0;

    always @(posedge clk) begin
        if (!run) begin
            performed   <= 0;
            window_done <= 1'b0;
        end else begin
            performed <= performed + 1;
            if (operations >= 0 && performed + 1 >= operations)
                window_done <= 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Domain voltage at the sampling instants
    // ------------------------------------------------------------------------
    // A capacitor samples when its bottom plate opens with its top switch
    // still closed, which is the instant the model takes its charge.

    real held_a;
    real held_b;
    int  captures_a  = 0;
    int  captures_b  = 0;
    int  conversions = 0;

    always @(negedge bot_a)
        if (trk_a === 1'b1) begin
            if (captures_a == 0)
                held_a = vsense;
            captures_a = captures_a + 1;
        end

    always @(negedge bot_b)
        if (trk_b === 1'b1) begin
            if (captures_b == 0)
                held_b = vsense;
            captures_b = captures_b + 1;
        end

    always @(posedge busy)
        conversions = conversions + 1;

    // ------------------------------------------------------------------------
    // Failures
    // ------------------------------------------------------------------------

    initial failures = 0;

    function automatic void fail(input string message);
        failures = failures + 1;
        $display("  failure: %s at %0d ns: %s", SUITE, $time, message);
    endfunction

    // ------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------
    // Watching starts 1 ns after the first reset is asserted, and every
    // change of any output is checked from then on.

    logic [18:0] unknown_seen = '0;
    logic        armed        = 1'b0;

    initial begin
        unknown_outputs = 0;
        wait (rst_n === 1'b0);
        #1 armed = 1'b1;
    end

    always @(armed or reg_en or trk_a or bot_a or trk_b or bot_b or ped or ramp or run or busy
             or done or analog_en or bypass or ready or droop or energy or overrange or clip
             or timeout or abort) begin
        logic [18:0] unknown_now;

        if (armed) begin
            unknown_now = {$isunknown(reg_en), $isunknown(trk_a), $isunknown(bot_a),
                           $isunknown(trk_b), $isunknown(bot_b), $isunknown(ped),
                           $isunknown(ramp), $isunknown(run), $isunknown(busy),
                           $isunknown(done), $isunknown(analog_en), $isunknown(bypass),
                           $isunknown(ready), $isunknown(droop), $isunknown(energy),
                           $isunknown(overrange), $isunknown(clip), $isunknown(timeout),
                           $isunknown(abort)};
            if ((unknown_now & ~unknown_seen) != 0)
                fail($sformatf("outputs %b unknown", unknown_now & ~unknown_seen));
            unknown_seen    = unknown_seen | unknown_now;
            unknown_outputs = $countones(unknown_seen);
        end
    end

    // ------------------------------------------------------------------------
    // Sequence monitor
    // ------------------------------------------------------------------------
    // The switch vector is sampled in the middle of every cycle and followed
    // through the phases of a measurement. Each phase has one whole vector
    // and a length. The next phase is fixed by the path taken, and a voided
    // path (clip, overrange, timeout) must end with a flag set. en falling
    // in a measurement takes any phase to the dead cycle and then to
    // re-track and the result, with abort set.

    localparam int RESET         = 0;
    localparam int TRACK         = 1;
    localparam int HOLD1_BOTTOM  = 2;
    localparam int HOLD1_TOP     = 3;
    localparam int WINDOW_OPEN   = 4;
    localparam int SETTLE        = 5;
    localparam int HOLD2_TOP     = 6;
    localparam int HOLD2_OPEN    = 7;
    localparam int HOLD2_GAP     = 8;
    localparam int PEDESTAL_ON   = 9;
    localparam int RAMP_ON       = 10;
    localparam int DEAD          = 11;
    localparam int RETRACK       = 12;
    localparam int ZERO_BOTTOM   = 13;
    localparam int ZERO_OPEN     = 14;
    localparam int ZERO_PEDESTAL = 15;
    localparam int ZERO_RAMP     = 16;
    localparam int ZERO_DEAD     = 17;
    localparam int RESULT        = 18;

    localparam int ENDLESS       = 32'h7fffffff;

    function automatic string phase_name(input int phase);
        case (phase)
            RESET:         return "reset";
            TRACK:         return "track";
            HOLD1_BOTTOM:  return "hold V1, bottom open";
            HOLD1_TOP:     return "hold V1, top open";
            WINDOW_OPEN:   return "window";
            SETTLE:        return "settle";
            HOLD2_TOP:     return "hold V2, bottom open";
            HOLD2_OPEN:    return "hold V2, top open";
            HOLD2_GAP:     return "hold V2, regulator on";
            PEDESTAL_ON:   return "pedestal";
            RAMP_ON:       return "ramp";
            DEAD:          return "dead cycle";
            RETRACK:       return "re-track";
            ZERO_BOTTOM:   return "zero hold, bottoms open";
            ZERO_OPEN:     return "zero hold, tops open";
            ZERO_PEDESTAL: return "zero pedestal";
            ZERO_RAMP:     return "zero ramp";
            ZERO_DEAD:     return "zero dead cycle";
            RESULT:        return "result";
            default:       return "none";
        endcase
    endfunction

    //                                                  reg_en trk_a bot_a trk_b bot_b
    //                                                  ped ramp run busy done
    function automatic logic [9:0] phase_vector(input int phase);
        case (phase)
            RESET:         return 10'b10000_00000;
            TRACK:         return 10'b11111_00000;
            HOLD1_BOTTOM:  return 10'b01011_00010;
            HOLD1_TOP:     return 10'b00011_00010;
            WINDOW_OPEN:   return 10'b00011_00110;
            SETTLE:        return 10'b00011_00010;
            HOLD2_TOP:     return 10'b00010_00010;
            HOLD2_OPEN:    return 10'b00000_00010;
            HOLD2_GAP:     return 10'b10000_00010;
            PEDESTAL_ON:   return 10'b10001_10010;
            RAMP_ON:       return 10'b10001_11010;
            DEAD:          return 10'b10000_00010;
            RETRACK:       return 10'b11111_00010;
            ZERO_BOTTOM:   return 10'b11010_00010;
            ZERO_OPEN:     return 10'b10000_00010;
            ZERO_PEDESTAL: return 10'b10001_10010;
            ZERO_RAMP:     return 10'b10001_11010;
            ZERO_DEAD:     return 10'b10000_00010;
            RESULT:        return 10'b11111_00001;
            default:       return 10'bxxxxx_xxxxx;
        endcase
    endfunction

    function automatic int shortest(input int phase);
        case (phase)
            RESET, RAMP_ON, ZERO_RAMP:              return 1;
            TRACK, RETRACK:                         return 128;
            SETTLE, PEDESTAL_ON, ZERO_PEDESTAL:     return 64;
            ZERO_OPEN:                              return 2;
            default:                                return 1;
        endcase
    endfunction

    // A reset phase counts one cycle while rst_n is low, so its limit gives
    // the cycles allowed after the release.
    function automatic int longest(input int phase);
        case (phase)
            TRACK:                                  return ENDLESS;
            RESET:                                  return 5;
            WINDOW_OPEN:                            return TIME_OUT;
            RAMP_ON, ZERO_RAMP:                     return RAMP_LAST;
            RETRACK:                                return 128;
            SETTLE, PEDESTAL_ON, ZERO_PEDESTAL:     return 64;
            ZERO_OPEN:                              return 2;
            default:                                return 1;
        endcase
    endfunction

    // en through two flops, released from reset like the logic's own
    // synchroniser, so en_synced is what the sequencer sees
    logic       reset_first    = 1'b0;
    logic       reset_released = 1'b0;
    logic [1:0] en_stages      = 2'b00;
    wire        en_synced      = en_stages[1];
    logic       en_before      = 1'b0;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            {reset_released, reset_first} <= 2'b00;
        else
            {reset_released, reset_first} <= {reset_first, 1'b1};

    always @(posedge clk or negedge reset_released)
        if (!reset_released)
            en_stages <= 2'b00;
        else
            en_stages <= {en_stages[0], en};

    int   phase        = RESET;
    int   length       = 0;
    int   done_late    = 0;    // samples with window_done high
    int   cmp_high     = 0;    // samples with cmp high
    int   cmp_high_end = 0;    // the same, unbroken up to this sample
    int   cmp_low      = 0;    // samples with cmp low
    logic voided       = 1'b0;
    logic lost         = 1'b0;
    logic aborting     = 1'b0;
    int   abort_age    = 0;    // samples since the sequencer saw en low
    int   fall_phase   = RESET;
    int   fall_length  = 0;

    function automatic logic measuring(input int from);
        return !(from == RESET || from == TRACK || from == RESULT);
    endfunction

    // An abort reaches re-track only through a cycle with the dead cycle's
    // vector, which a few phases share.
    function automatic int successor(input int from, input logic [9:0] observed);
        if (aborting && from != RETRACK && from != ZERO_DEAD && measuring(from)) begin
            if (observed === phase_vector(DEAD))
                return DEAD;
            if (phase_vector(from) === phase_vector(DEAD))
                return RETRACK;
        end
        case (from)
            RESET:         return TRACK;
            TRACK:         return HOLD1_BOTTOM;
            HOLD1_BOTTOM:  return HOLD1_TOP;
            HOLD1_TOP:     return WINDOW_OPEN;
            WINDOW_OPEN:   return (observed === phase_vector(DEAD) && length == TIME_OUT) ? DEAD : SETTLE;
            SETTLE:        return HOLD2_TOP;
            HOLD2_TOP:     return HOLD2_OPEN;
            HOLD2_OPEN:    return HOLD2_GAP;
            HOLD2_GAP:     return PEDESTAL_ON;
            PEDESTAL_ON:   return (observed === phase_vector(DEAD)) ? DEAD : RAMP_ON;
            RAMP_ON:       return DEAD;
            DEAD:          return RETRACK;
            RETRACK:       return (voided || aborting) ? RESULT : ZERO_BOTTOM;
            ZERO_BOTTOM:   return ZERO_OPEN;
            ZERO_OPEN:     return ZERO_PEDESTAL;
            ZERO_PEDESTAL: return (observed === phase_vector(DEAD)) ? DEAD : ZERO_RAMP;
            ZERO_RAMP:     return ZERO_DEAD;
            ZERO_DEAD:     return voided ? RETRACK : RESULT;
            default:       return TRACK;
        endcase
    endfunction

    // Checks on leaving a phase, against the inputs seen in it
    task automatic leave(input int from, input int to);
        if (aborting)
            return;
        case (from)
            WINDOW_OPEN:
                if (to == DEAD) begin
                    voided = 1'b1;
                    if (done_late > 0)
                        fail("window timed out after window_done");
                end else begin
                    if (done_late == 0)
                        fail($sformatf("window closed after %0d cycles without window_done", length));
                    if (done_late > 3)
                        fail($sformatf("window closed %0d cycles after window_done", done_late));
                end

            PEDESTAL_ON, ZERO_PEDESTAL:
                // Samples fall mid-cycle, so a cmp that the sequencer saw
                // high for CMP_HIGH cycles shows CMP_HIGH + 1 samples high,
                // and a clipped one at most that many.
                if (to == DEAD) begin
                    voided = 1'b1;
                    if (cmp_high_end >= CMP_HIGH + 2)
                        fail($sformatf("%s clipped with cmp high for its last %0d cycles",
                                       phase_name(from), cmp_high_end));
                end else if (cmp_high_end < CMP_HIGH + 1)
                    fail($sformatf("%s went on to the ramp with cmp high for its last %0d cycles",
                                   phase_name(from), cmp_high_end));

            RAMP_ON, ZERO_RAMP:
                if (length == RAMP_LAST)
                    voided = 1'b1;
                else if (cmp_low == 0)
                    fail($sformatf("%s stopped after %0d cycles with cmp high", phase_name(from), length));
                else if (cmp_low > 3)
                    fail($sformatf("%s ran %0d cycles after cmp fell", phase_name(from), cmp_low));

            default: ;
        endcase
    endtask

    task automatic enter(input int to);
        phase        = to;
        length       = 1;
        done_late    = 0;
        cmp_high     = 0;
        cmp_high_end = 0;
        cmp_low      = 0;
        if (to == HOLD1_BOTTOM) begin
            voided   = 1'b0;
            aborting = 1'b0;
            if (flags !== CLEAN)
                fail($sformatf("flags %b at an accepted start", flags));
        end
        if (to == RESULT && ((flags != 0) !== (voided || aborting) || abort !== aborting))
            fail($sformatf("result with flags %b after a %s conversion", flags,
                           aborting ? "aborted" : voided ? "voided" : "clean"));
        if (to == TRACK)
            aborting = 1'b0;
    endtask

    task automatic observe();
        if (window_done)
            done_late = done_late + 1;
        if (cmp === 1'b1) begin
            cmp_high     = cmp_high + 1;
            cmp_high_end = cmp_high_end + 1;
        end else begin
            cmp_low      = cmp_low + 1;
            cmp_high_end = 0;
        end
    endtask

    always @(negedge clk) begin
        int next;

        if (rst_n !== 1'b1) begin
            if (vector !== phase_vector(RESET))
                fail($sformatf("vector %b in reset", vector));
            phase  = RESET;
            length = 1;
            lost   = 1'b0;
        end else if (lost) begin
            // Take up the sequence again at the next idle tracking cycle.
            if (vector === phase_vector(TRACK)) begin
                enter(TRACK);
                length = shortest(TRACK);
                lost   = 1'b0;
            end
        end else if (vector === phase_vector(phase) && length < longest(phase)) begin
            length = length + 1;
            observe();
        end else begin
            next = successor(phase, vector);
            if (length < shortest(phase) && !aborting)
                fail($sformatf("%s lasted %0d cycles, at least %0d expected",
                               phase_name(phase), length, shortest(phase)));
            if (vector !== phase_vector(next)) begin
                fail($sformatf("vector %b after %0d cycles of %s, %s (%b) expected",
                               vector, length, phase_name(phase), phase_name(next),
                               phase_vector(next)));
                lost = 1'b1;
            end else begin
                leave(phase, next);
                enter(next);
                observe();
            end
        end

        // The phase now shown is the one in which the sequencer first sees
        // the synchronised en low.
        if (rst_n === 1'b1 && en_synced === 1'b0 && en_before === 1'b1) begin
            fall_phase  = phase;
            fall_length = length;
            if (measuring(phase) && !lost && !aborting) begin
                aborting  = 1'b1;
                abort_age = 0;
            end
        end
        if (aborting) begin
            abort_age = abort_age + 1;
            if (abort_age == 3 && reg_en !== 1'b1)
                fail($sformatf("reg_en low two cycles after en fell in the %s", phase_name(fall_phase)));
        end
        en_before = en_synced;
    end

    // ------------------------------------------------------------------------
    // Power-down and wake-up monitor
    // ------------------------------------------------------------------------
    // The wake-up starts a cycle after the synchronised en rises. bypass is
    // high while analog_en is low and for the first BYPASS_CYCLES cycles of
    // the wake-up, and ready rises after WAKE_CYCLES.

    int wake_cycles;
    int bypass_cycles;

    initial begin
        wake_cycles   = sensor.logic_top.WAKE_CYCLES;
        bypass_cycles = sensor.logic_top.BYPASS_CYCLES;
    end

    logic       en_was      = 1'b0;
    logic       analog_was  = 1'b0;
    logic [9:0] vector_was  = '0;
    int         wake_age    = 0;

    always @(negedge clk) begin
        if (rst_n !== 1'b1) begin
            wake_age = 0;
            if ({analog_en, bypass, ready, abort} !== 4'b0100)
                fail($sformatf("analog_en %b, bypass %b, ready %b, abort %b in reset",
                               analog_en, bypass, ready, abort));
        end else begin
            // ready falls with the synchronised en.
            if (en_synced === 1'b0 && ready !== 1'b0)
                fail($sformatf("ready %b with en low", ready));

            // Analog blocks off only with the tracking vector
            if (analog_en !== 1'b1 && phase != RESET && vector[9:3] !== 7'b11111_00)
                fail($sformatf("analog_en %b with the vector %b", analog_en, vector));
            if (analog_was && analog_en !== 1'b1 && vector_was[9:3] !== 7'b11111_00)
                fail($sformatf("analog_en fell a cycle after the vector %b", vector_was));

            // Wake-up, from the cycle after the synchronised en rises
            if (en_synced !== 1'b1)
                wake_age = 0;
            else if (en_was !== 1'b1 || wake_age > 0)
                wake_age = wake_age + 1;
            if (wake_age > 1 && analog_en !== 1'b1)
                fail($sformatf("analog_en low %0d cycles after en rose", wake_age - 1));
            if (analog_en === 1'b1 && !analog_was && wake_age != 2)
                fail("analog_en rose outside a wake-up");
            if (wake_age > 1 && wake_age <= wake_cycles + 2) begin
                if (bypass !== (wake_age <= bypass_cycles + 1))
                    fail($sformatf("bypass %b %0d cycles into the wake-up", bypass, wake_age - 1));
                if (ready !== (wake_age > wake_cycles + 1))
                    fail($sformatf("ready %b %0d cycles into the wake-up", ready, wake_age - 1));
            end
            if ((wake_age < 2 || wake_age > wake_cycles + 2) && bypass !== (analog_en !== 1'b1)
                && !(en_synced === 1'b0 && en_was === 1'b1))
                fail($sformatf("bypass %b with analog_en %b outside a wake-up", bypass, analog_en));
        end
        en_was     = en_synced;
        analog_was = (analog_en === 1'b1);
        vector_was = vector;
    end

    // Bottom-plate separation: a cycle with both off between bot_a and ped
    logic ped_before   = 1'b0;
    logic bot_a_before = 1'b0;

    always @(negedge clk) begin
        if ((ped === 1'b1 && (bot_a === 1'b1 || bot_a_before)) || (bot_a === 1'b1 && ped_before))
            fail($sformatf("ped %b and bot_a %b with ped %b and bot_a %b a cycle before",
                           ped, bot_a, ped_before, bot_a_before));
        ped_before   = (ped === 1'b1);
        bot_a_before = (bot_a === 1'b1);
    end

    // ------------------------------------------------------------------------
    // Conversions
    // ------------------------------------------------------------------------

    task automatic pulse_start();
        @(negedge clk);
        start = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b0;
    endtask

    // The load draws what makes the asked droop over its operations, with
    // the leakage, which flows all the time, taken out.
    task automatic set_up(input int code, input real droop_mv, input int length);
        wait (busy === 1'b0 && done === 1'b0);
        v1_code    = code;
        reference  = code * 1.0e-3;
        operations = length;
        load       = CAPACITANCE * droop_mv * 1.0e-3 / ((length < 0 ? TIME_OUT : length) * PERIOD)
                     - LEAKAGE;
        captures_a = 0;
        captures_b = 0;
    endtask

    task automatic wait_result();
        int waited;

        waited = 0;
        while (done !== 1'b1 && waited < TIME_OUT + 4000) begin
            @(posedge clk);
            #1;
            waited = waited + 1;
        end
        if (done !== 1'b1)
            fail($sformatf("no result within %0d cycles", waited));
    endtask

    task automatic check_reading(input int code, input real droop_mv, input logic [3:0] expected_flags);
        real   sampled_mv;
        real   expected;
        string label;
        int    reading;

        label    = $sformatf("v1 %0d mV, droop %0.1f mV", code, droop_mv);
        reading  = droop;
        expected = 0.0;
        sampled_mv = 0.0;
        if (captures_a > 0 && captures_b > 0) begin
            sampled_mv = (held_a - held_b) * 1.0e3;
            expected   = (held_a - held_b) / (SLOPE * PERIOD);
        end

        $display("%-14s v1 %4d mV  droop %8.3f mV  reads %5d  expected %8.2f  energy %7d  flags %b",
                 SUITE, code, sampled_mv, reading, expected, energy, flags);

        if (flags !== expected_flags)
            fail($sformatf("%s: flags %b, expected %b", label, flags, expected_flags));

        if (expected_flags != CLEAN) begin
            if (droop !== 0 || energy !== 0)
                fail($sformatf("%s: voided reading gave droop %0d, energy %0d", label, droop, energy));
        end else begin
            if (captures_a == 0 || captures_b == 0)
                fail($sformatf("%s: a hold capacitor never sampled the domain", label));
            else if (sampled_mv - droop_mv > 0.5 || droop_mv - sampled_mv > 0.5)
                fail($sformatf("%s: the domain drooped %0.3f mV", label, sampled_mv));
            if ($isunknown(droop) || reading > expected + 1.0 || reading < expected - 1.0)
                fail($sformatf("%s: droop %0d, expected %0.2f within 1", label, reading, expected));
            if ($isunknown(energy) || energy !== code * droop)
                fail($sformatf("%s: energy %0d, expected %0d", label, energy, code * droop));
        end
    endtask

    task automatic convert(input int code, input real droop_mv, input int length,
                           input logic [3:0] expected_flags);
        set_up(code, droop_mv, length);
        pulse_start();
        wait_result();
        check_reading(code, droop_mv, expected_flags);
    endtask

    task automatic read_each(input int code);
        convert(code,  4.0, WINDOW, CLEAN);
        convert(code, 20.0, WINDOW, CLEAN);
        convert(code, 36.0, WINDOW, CLEAN);
        convert(code,  0.0, WINDOW, CLEAN);
    endtask

    task automatic read_each_voided(input int code);
        convert(code,  4.0, WINDOW, CLIP);
        convert(code, 20.0, WINDOW, CLIP);
        convert(code, 36.0, WINDOW, CLIP);
        convert(code,  0.0, WINDOW, CLIP);
    endtask

    // Start pulses in the window, the pedestal and the zero ramp are lost,
    // and the reading then holds with no second conversion.
    task automatic start_while_busy();
        int          started;
        logic [10:0] reading;
        logic [20:0] product;

        set_up(600, 20.0, WINDOW);
        started = conversions;
        pulse_start();
        fork
            wait_result();
            begin
                wait (run === 1'b1);
                pulse_start();
                wait (ped === 1'b1);
                pulse_start();
                wait (ped === 1'b0);
                wait (ramp === 1'b1);
                pulse_start();
            end
        join
        check_reading(600, 20.0, CLEAN);
        reading = droop;
        product = energy;
        repeat (400) @(posedge clk);
        if (conversions != started + 1)
            fail($sformatf("start while busy: %0d conversions from one accepted start",
                           conversions - started));
        if (droop !== reading || energy !== product)
            fail($sformatf("start while busy: reading moved from %0d to %0d", $signed(reading), droop));
    endtask

    // Asynchronous reset part-way through a conversion
    task automatic reset_during(input string where);
        set_up(600, 20.0, WINDOW);
        pulse_start();
        if (where == "window") begin
            wait (run === 1'b1);
            repeat (50) @(posedge clk);
        end else if (where == "pedestal") begin
            wait (ped === 1'b1);
            repeat (20) @(posedge clk);
        end else if (where == "ramp") begin
            wait (ramp === 1'b1);
            repeat (30) @(posedge clk);
        end else begin
            wait (ramp === 1'b1);
            wait (ramp === 1'b0);
            wait (ramp === 1'b1);
            repeat (20) @(posedge clk);
        end

        pulse_reset(where);
    endtask

    task automatic pulse_reset(input string where);
        #3.3 rst_n = 1'b0;
        #0.1;
        if (vector !== phase_vector(RESET) || droop !== 0 || energy !== 0 || flags !== CLEAN
            || {analog_en, bypass, ready} !== 3'b010)
            fail($sformatf("reset in the %s: vector %b, droop %0d, energy %0d, flags %b, analog_en %b, bypass %b, ready %b",
                           where, vector, droop, energy, flags, analog_en, bypass, ready));
        repeat (4) @(posedge clk);
        #2.5 rst_n = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Power-down, wake-up and abort
    // ------------------------------------------------------------------------

    // en changes just after a clock edge, so the sequencer sees it two
    // edges later.
    task automatic set_en(input logic value);
        @(posedge clk);
        #2 en = value;
    endtask

    task automatic power_down();
        set_en(1'b0);
        wait (analog_en === 1'b0 && busy === 1'b0 && done === 1'b0);
        repeat (20) @(posedge clk);
    endtask

    task automatic power_up();
        set_en(1'b1);
        wait (ready === 1'b1);
        repeat (200) @(posedge clk);
    endtask

    // For the sequencer to see en low first in a state that starts at edge
    // P, en falls just after edge P - 2. Here cycles counts edges from the
    // one that started the state whose first sample is awaited.
    task automatic drop_en_after(input int cycles);
        repeat (cycles) @(posedge clk);
        #2 en = 1'b0;
    endtask

    task automatic drop_en_in(input int target, input int target_length);
        case (target)
            // start rises at a sample and is accepted three edges on.
            HOLD1_BOTTOM:  begin @(negedge clk); drop_en_after(1); end
            HOLD1_TOP:     begin @(negedge clk); drop_en_after(2); end
            WINDOW_OPEN:   begin wait (run === 1'b1); drop_en_after(20); end
            SETTLE:        begin wait (phase == SETTLE); drop_en_after(10); end
            HOLD2_TOP:     begin wait (phase == SETTLE); drop_en_after(62); end
            HOLD2_OPEN:    begin wait (phase == SETTLE); drop_en_after(63); end
            HOLD2_GAP:     begin wait (phase == SETTLE); drop_en_after(64); end
            PEDESTAL_ON:   begin wait (phase == PEDESTAL_ON); drop_en_after(10); end
            RAMP_ON:       begin wait (phase == RAMP_ON); drop_en_after(10); end
            RETRACK:       begin wait (phase == RETRACK); drop_en_after(20); end
            ZERO_BOTTOM:   begin wait (phase == RETRACK); drop_en_after(126); end
            ZERO_OPEN:     begin wait (phase == RETRACK); drop_en_after(126 + target_length); end
            ZERO_PEDESTAL: begin wait (phase == ZERO_PEDESTAL); drop_en_after(10); end
            ZERO_RAMP:     begin wait (phase == ZERO_RAMP); drop_en_after(5); end

            // cmp falls in the ramp, its synchronised fall ends the ramp
            // two edges later, and the dead cycle starts on the third.
            DEAD:          begin wait (phase == RAMP_ON); @(negedge cmp); drop_en_after(1); end
            ZERO_DEAD:     begin wait (phase == ZERO_RAMP); @(negedge cmp); drop_en_after(1); end
            RESULT:        begin wait (phase == ZERO_RAMP); @(negedge cmp); drop_en_after(2); end
            default:       fail("no way to drop en in that phase");
        endcase
    endtask

    // en falls in the target phase. Every phase of a measurement voids the
    // reading with abort. The result cycle already carries the reading, so
    // there it stands.
    task automatic abort_in(input int target, input int target_length);
        string       label;
        logic [3:0]  expected;

        label = phase_name(target);
        if (target_length > 0)
            label = $sformatf("%s, cycle %0d", label, target_length);
        expected = (target == RESULT) ? CLEAN : ABORT;
        set_up(600, 20.0, WINDOW);
        repeat (200) @(posedge clk);
        fork
            pulse_start();
            drop_en_in(target, target_length);
        join
        wait_result();
        $display("%-14s en falls in the %s", SUITE, label);
        check_reading(600, 20.0, expected);

        // In the result cycle en is seen low only at the next sample.
        repeat (3) @(posedge clk);
        #1;
        if (fall_phase != target || (target_length > 0 && fall_length != target_length))
            fail($sformatf("en fell in cycle %0d of the %s, the %s aimed at",
                           fall_length, phase_name(fall_phase), label));
        if ({analog_en, ready, busy} !== 3'b000)
            fail($sformatf("%s: analog_en %b, ready %b, busy %b after the result with en low",
                           label, analog_en, ready, busy));

        // Flags hold until the next accepted start.
        power_up();
        if (flags !== expected)
            fail($sformatf("%s: flags %b after the wake-up", label, flags));
    endtask

    // A start while the channel wakes waits for ready.
    task automatic start_while_waking();
        int started;

        power_down();
        set_up(600, 20.0, WINDOW);
        set_en(1'b1);
        wait (analog_en === 1'b1);
        repeat (100) @(posedge clk);
        started = conversions;
        pulse_start();
        while (ready !== 1'b1) begin
            @(negedge clk);
            if (busy !== 1'b0) begin
                fail("start while waking: busy before ready");
                break;
            end
        end
        @(negedge clk);
        if (busy !== 1'b1)
            fail("start while waking: busy not a cycle after ready");
        wait_result();
        check_reading(600, 20.0, CLEAN);
        if (conversions != started + 1)
            fail($sformatf("start while waking: %0d conversions", conversions - started));
    endtask

    // A start while en is low is not kept.
    task automatic start_while_down();
        int started;

        power_down();
        started = conversions;
        pulse_start();
        repeat (300) @(posedge clk);
        power_up();
        repeat (300) @(posedge clk);
        if (conversions != started)
            fail($sformatf("start while en low: %0d conversions", conversions - started));
    endtask

    // en falling during the wake-up leaves ready low, and the next rise
    // starts the wake-up again.
    task automatic fall_while_waking();
        power_down();
        set_en(1'b1);
        wait (analog_en === 1'b1);
        repeat (100) @(posedge clk);
        set_en(1'b0);
        repeat (20) @(posedge clk);
        if ({analog_en, bypass, ready} !== 3'b010)
            fail($sformatf("en low in the wake-up: analog_en %b, bypass %b, ready %b",
                           analog_en, bypass, ready));
        power_up();
    endtask

    // ------------------------------------------------------------------------
    // Suites
    // ------------------------------------------------------------------------

    // Icarus folds a string parameter compared with a literal of another
    // length into a failed assertion, so the suite is compared as a variable.
    string suite;

    initial begin
        suite    = SUITE;
        finished = 1'b0;
        #1 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #2.5 rst_n = 1'b1;

        if (suite == "nominal") begin
            read_each(450);
            convert(450, -8.0, WINDOW, CLEAN);
            read_each(600);
            convert(600, -8.0, WINDOW, CLEAN);
            read_each(800);
            convert(800, -8.0, WINDOW, CLEAN);
            convert(600, -25.0, WINDOW, CLIP);
            convert(800, 260.0, WINDOW, OVERRANGE);
            convert(600,  20.0, -1,     TIMEOUT);
            convert(600,  20.0, WINDOW, CLEAN);
            start_while_busy();
        end else if (suite == "injection") begin
            read_each(600);
            convert(600, -8.0, WINDOW, CLEAN);
            convert(450,  4.0, WINDOW, CLEAN);
            convert(800, 36.0, WINDOW, CLEAN);
        end else if (suite == "slow") begin
            // A droop of -8 mV takes the measurement past the pedestal.
            read_each(600);
            convert(600, -8.0, WINDOW, CLIP);
            convert(450,  4.0, WINDOW, CLEAN);
            convert(800, 36.0, WINDOW, CLEAN);
        end else if (suite == "too_slow") begin
            convert(600, 20.0, WINDOW, CLIP);
        end else if (suite == "offset_healthy") begin
            read_each(450);
            convert(450, -6.0, WINDOW, CLEAN);
            read_each(800);
            convert(800, -6.0, WINDOW, CLEAN);
        end else if (suite == "offset_nine") begin
            // A droop of -5 mV leaves the measurement 2 mV, where node x
            // stays short of its rail and the model reads 15 counts high.
            read_each(450);
            read_each(800);
            convert(600, -5.0, WINDOW, CLIP);
        end else if (suite == "offset_high") begin
            // 2 mV of the pedestal is left, so node x stays short of its
            // rail in every zero conversion and the model reads 15 counts
            // high.
            read_each_voided(450);
            read_each_voided(800);
        end else if (suite == "offset_low") begin
            // The offset adds to the pedestal, so a rise of 25 mV still
            // reads, its measurement rising 281 ns into the pedestal with
            // 4 mV left. At 27 mV 2 mV is left and the reading is voided.
            read_each(450);
            convert(450, -25.0, WINDOW, CLEAN);
            convert(450, -27.0, WINDOW, CLIP);
            read_each(800);
            convert(800, -25.0, WINDOW, CLEAN);
            convert(800, -27.0, WINDOW, CLIP);
        end else if (suite == "offset_over") begin
            convert(600,  0.0, WINDOW, CLIP);
            convert(600, 30.0, WINDOW, CLIP);
        end else if (suite == "offset_far") begin
            convert(600, -30.0, WINDOW, OVERRANGE);
        end else if (suite == "power") begin
            convert(600, 20.0, WINDOW, CLEAN);
            abort_in(HOLD1_BOTTOM, 0);
            convert(600, 20.0, WINDOW, CLEAN);
            abort_in(HOLD1_TOP, 0);
            abort_in(WINDOW_OPEN, 0);
            abort_in(SETTLE, 0);
            abort_in(HOLD2_TOP, 0);
            abort_in(HOLD2_OPEN, 0);
            abort_in(HOLD2_GAP, 0);
            abort_in(PEDESTAL_ON, 0);
            abort_in(RAMP_ON, 0);
            abort_in(DEAD, 0);
            abort_in(RETRACK, 0);
            abort_in(ZERO_BOTTOM, 0);
            abort_in(ZERO_OPEN, 1);
            abort_in(ZERO_OPEN, 2);
            abort_in(ZERO_PEDESTAL, 0);
            abort_in(ZERO_RAMP, 0);
            abort_in(ZERO_DEAD, 0);
            abort_in(RESULT, 0);
            convert(600, 20.0, WINDOW, CLEAN);
            start_while_waking();
            convert(450, 36.0, WINDOW, CLEAN);
            start_while_down();
            convert(800, 4.0, WINDOW, CLEAN);
            fall_while_waking();
            convert(600, 20.0, WINDOW, CLEAN);
        end else if (suite == "reset") begin
            convert(600, 20.0, WINDOW, CLEAN);
            reset_during("window");
            convert(600, 20.0, WINDOW, CLEAN);
            reset_during("pedestal");
            convert(600, 20.0, WINDOW, CLEAN);
            reset_during("ramp");
            convert(600, 20.0, WINDOW, CLEAN);
            reset_during("zero ramp");
            convert(600, 20.0, WINDOW, CLEAN);

            // Reset with en low, then in the wake-up
            power_down();
            @(posedge clk);
            pulse_reset("power-down");
            repeat (300) @(posedge clk);
            set_en(1'b1);
            wait (analog_en === 1'b1);
            repeat (100) @(posedge clk);
            pulse_reset("wake-up");
            wait (ready === 1'b1);
            convert(600, 20.0, WINDOW, CLEAN);
        end else
            fail("unknown suite");

        finished = 1'b1;
    end

endmodule
