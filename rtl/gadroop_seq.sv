// ============================================================================
// gadroop_seq.sv
// Conversion sequencer, switch vector, flags and wake-up
// ============================================================================

`timescale 1ns/1ps

module gadroop_seq #(
    parameter int WAKE_CYCLES   = 400,
    parameter int BYPASS_CYCLES = 350
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start_sync,
    input  logic window_sync,
    input  logic cmp_sync,
    input  logic en_sync,
    input  logic count_full,

    output logic reg_en,
    output logic trk_a,
    output logic bot_a,
    output logic trk_b,
    output logic bot_b,
    output logic ped,
    output logic ramp,
    output logic run,
    output logic busy,
    output logic done,
    output logic analog_en,
    output logic bypass,
    output logic ready,
    output logic clip,
    output logic overrange,
    output logic timeout,
    output logic abort,
    output logic void_result,

    output logic accept,
    output logic count_clear,
    output logic count_enable,
    output logic store_measure,
    output logic store_zero,
    output logic publish
);

    // ------------------------------------------------------------------------
    // States and lengths
    // ------------------------------------------------------------------------

    localparam logic [4:0] TRACK         = 5'd0;
    localparam logic [4:0] HOLD1_BOTTOM  = 5'd1;
    localparam logic [4:0] HOLD1_TOP     = 5'd2;
    localparam logic [4:0] WINDOW        = 5'd3;
    localparam logic [4:0] SETTLE        = 5'd4;
    localparam logic [4:0] HOLD2_TOP     = 5'd5;
    localparam logic [4:0] HOLD2_OPEN    = 5'd6;
    localparam logic [4:0] HOLD2_GAP     = 5'd7;
    localparam logic [4:0] PEDESTAL      = 5'd8;
    localparam logic [4:0] RAMP          = 5'd9;
    localparam logic [4:0] DEAD          = 5'd10;
    localparam logic [4:0] RETRACK       = 5'd11;
    localparam logic [4:0] ZERO_BOTTOM   = 5'd12;
    localparam logic [4:0] ZERO_TOP      = 5'd13;
    localparam logic [4:0] ZERO_GAP      = 5'd14;
    localparam logic [4:0] ZERO_PEDESTAL = 5'd15;
    localparam logic [4:0] ZERO_RAMP     = 5'd16;
    localparam logic [4:0] ZERO_DEAD     = 5'd17;
    localparam logic [4:0] RESULT        = 5'd18;
    localparam logic [4:0] RESET_GAP     = 5'd19;

    localparam logic [11:0] TRACK_LAST    = 12'd127;
    localparam logic [11:0] WINDOW_LAST   = 12'd4095;
    localparam logic [11:0] SETTLE_LAST   = 12'd63;
    localparam logic [11:0] PEDESTAL_LAST = 12'd63;
    localparam logic [11:0] RETRACK_LAST  = 12'd127;

    // The synchronised cmp must be high through the last PEDESTAL_HIGH
    // cycles of the pedestal state, so the comparator must rise within
    // about 290 ns of the ped edge. A later rise leaves node x short of its
    // rail when the ramp starts, and the zero ramp then trips early. In
    // offset_reading runs on the channel without the deadline (extracted
    // core, offsets of 9 to 14 mV), the reading moved 0.4 LSB at a rise of
    // about 280 ns at ss_cold, 327 ns at tt and 322 ns at ff_hot, and
    // 1.35 LSB at 324 ns at ss_cold, while a 9 mV offset rose within
    // 158 to 209 ns.
    localparam logic [11:0] PEDESTAL_HIGH = 12'd34;
    localparam logic [11:0] PEDESTAL_LATE = PEDESTAL_LAST - PEDESTAL_HIGH + 12'd1;

    localparam int WAKE_WIDTH = $clog2(WAKE_CYCLES + 1);

    logic [4:0]  state;
    logic [4:0]  state_next;
    logic [11:0] timer;
    logic        start_previous;
    logic        start_pending;
    logic        cmp_late;
    logic        track_ready;
    logic        start_rise;
    logic        cmp_settled;
    logic        flagged;
    logic        set_clip;
    logic        set_overrange;
    logic        set_timeout;
    logic        set_abort;
    logic        measuring;
    logic        at_tracking;
    logic        en_previous;
    logic        waking;
    logic        awake;
    logic [9:0]  vector_next;
    logic [WAKE_WIDTH-1:0] wake_timer;

    assign track_ready = (timer == TRACK_LAST);
    assign start_rise  = start_sync && !start_previous;
    assign cmp_settled = cmp_sync && !cmp_late;
    assign flagged     = clip || overrange || timeout || abort;

    // The result cycle already carries the reading, so en falling there
    // leaves it standing.
    assign measuring   = !(state == TRACK || state == RESULT || state == RESET_GAP);
    assign at_tracking = (state == TRACK || state == RETRACK || state == RESULT);
    assign set_abort   = measuring && !en_sync && !abort;
    assign void_result = flagged || set_abort;
    assign ready       = awake && en_sync;

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------

    always_comb begin
        state_next    = state;
        accept        = 1'b0;
        store_measure = 1'b0;
        store_zero    = 1'b0;
        set_clip      = 1'b0;
        set_overrange = 1'b0;
        set_timeout   = 1'b0;

        // An abort takes every state to the dead cycle, apart from those
        // that lead back to tracking anyway.
        if (set_abort && !(state == DEAD || state == RETRACK || state == ZERO_DEAD))
            state_next = DEAD;
        else case (state)
            TRACK:
                if (track_ready && ready && (start_pending || start_rise)) begin
                    state_next = HOLD1_BOTTOM;
                    accept     = 1'b1;
                end

            HOLD1_BOTTOM: state_next = HOLD1_TOP;
            HOLD1_TOP:    state_next = WINDOW;

            WINDOW:
                if (window_sync)
                    state_next = SETTLE;
                else if (timer == WINDOW_LAST) begin
                    state_next  = DEAD;
                    set_timeout = 1'b1;
                end

            SETTLE:
                if (timer == SETTLE_LAST)
                    state_next = HOLD2_TOP;

            HOLD2_TOP:  state_next = HOLD2_OPEN;
            HOLD2_OPEN: state_next = HOLD2_GAP;
            HOLD2_GAP:  state_next = PEDESTAL;

            PEDESTAL, ZERO_PEDESTAL:
                if (timer == PEDESTAL_LAST) begin
                    if (cmp_settled)
                        state_next = (state == PEDESTAL) ? RAMP : ZERO_RAMP;
                    else begin
                        state_next = DEAD;
                        set_clip   = 1'b1;
                    end
                end

            RAMP:
                if (count_full) begin
                    state_next    = DEAD;
                    set_overrange = 1'b1;
                end else if (!cmp_sync) begin
                    state_next    = DEAD;
                    store_measure = 1'b1;
                end

            DEAD: state_next = RETRACK;

            RETRACK:
                if (timer == RETRACK_LAST)
                    state_next = void_result ? RESULT : ZERO_BOTTOM;

            ZERO_BOTTOM: state_next = ZERO_TOP;
            ZERO_TOP:    state_next = ZERO_GAP;
            ZERO_GAP:    state_next = ZERO_PEDESTAL;

            ZERO_RAMP:
                if (count_full) begin
                    state_next    = DEAD;
                    set_overrange = 1'b1;
                end else if (!cmp_sync) begin
                    state_next = ZERO_DEAD;
                    store_zero = 1'b1;
                end

            ZERO_DEAD: state_next = RESULT;
            RESULT:    state_next = TRACK;
            RESET_GAP: state_next = TRACK;
            default:   state_next = RESET_GAP;
        endcase
    end

    // ------------------------------------------------------------------------
    // Switch vector
    // ------------------------------------------------------------------------

    // Order: reg_en trk_a bot_a trk_b bot_b ped ramp run busy done
    always_comb begin
        case (state_next)
            TRACK:         vector_next = 10'b11111_00000;
            HOLD1_BOTTOM:  vector_next = 10'b01011_00010;
            HOLD1_TOP:     vector_next = 10'b00011_00010;
            WINDOW:        vector_next = 10'b00011_00110;
            SETTLE:        vector_next = 10'b00011_00010;
            HOLD2_TOP:     vector_next = 10'b00010_00010;
            HOLD2_OPEN:    vector_next = 10'b00000_00010;
            HOLD2_GAP:     vector_next = 10'b10000_00010;
            PEDESTAL:      vector_next = 10'b10001_10010;
            RAMP:          vector_next = 10'b10001_11010;
            DEAD:          vector_next = 10'b10000_00010;
            RETRACK:       vector_next = 10'b11111_00010;
            ZERO_BOTTOM:   vector_next = 10'b11010_00010;
            ZERO_TOP:      vector_next = 10'b10000_00010;
            ZERO_GAP:      vector_next = 10'b10000_00010;
            ZERO_PEDESTAL: vector_next = 10'b10001_10010;
            ZERO_RAMP:     vector_next = 10'b10001_11010;
            ZERO_DEAD:     vector_next = 10'b10000_00010;
            RESULT:        vector_next = 10'b11111_00001;
            default:       vector_next = 10'b10000_00000;
        endcase
    end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    // The switch outputs are registered from the next state so that the
    // analog switches never see a decode glitch. Reset opens every switch
    // and leaves the regulator on: a reset that lands while ped is on must
    // not close bot_a in the same instant, so tracking starts one cycle
    // after the release.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= RESET_GAP;
            {reg_en, trk_a, bot_a, trk_b, bot_b, ped, ramp, run, busy, done}
                  <= 10'b10000_00000;
        end else begin
            state <= state_next;
            {reg_en, trk_a, bot_a, trk_b, bot_b, ped, ramp, run, busy, done}
                  <= vector_next;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            timer <= '0;
        else if (state_next != state)
            timer <= '0;
        else if (!(state == TRACK && track_ready))
            timer <= timer + 12'd1;
    end

    // start is taken on its rising edge in TRACK. An edge that comes before
    // the 128 track cycles or during the wake-up waits for them; one that
    // comes while busy or powered down is lost.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_previous <= 1'b0;
            start_pending  <= 1'b0;
        end else begin
            start_previous <= start_sync;
            if (accept || state != TRACK || !en_sync)
                start_pending <= 1'b0;
            else if (start_rise)
                start_pending <= 1'b1;
        end
    end

    // Comparator low late in the pedestal
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cmp_late <= 1'b0;
        else if (state_next != state)
            cmp_late <= 1'b0;
        else if ((state == PEDESTAL || state == ZERO_PEDESTAL) && timer >= PEDESTAL_LATE && !cmp_sync)
            cmp_late <= 1'b1;
    end

    // Flags
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clip      <= 1'b0;
            overrange <= 1'b0;
            timeout   <= 1'b0;
            abort     <= 1'b0;
        end else if (accept) begin
            clip      <= 1'b0;
            overrange <= 1'b0;
            timeout   <= 1'b0;
            abort     <= 1'b0;
        end else begin
            clip      <= clip      || set_clip;
            overrange <= overrange || set_overrange;
            timeout   <= timeout   || set_timeout;
            abort     <= abort     || set_abort;
        end
    end

    // ------------------------------------------------------------------------
    // Power-down and wake-up
    // ------------------------------------------------------------------------

    // analog_en falls only a cycle after the switch vector is back at
    // tracking, so no block powers down while a bottom plate sits on the
    // pedestal tap. bypass stays closed while the channel is off, so the
    // sink's filtered gate is held at its pulled-down reference rather than
    // left on the filter capacitor.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_previous <= 1'b0;
            analog_en   <= 1'b0;
            bypass      <= 1'b1;
            waking      <= 1'b0;
            awake       <= 1'b0;
            wake_timer  <= '0;
        end else begin
            en_previous <= en_sync;
            if (!en_sync) begin
                waking <= 1'b0;
                awake  <= 1'b0;
                if (at_tracking) begin
                    analog_en <= 1'b0;
                    bypass    <= 1'b1;
                end
            end else if (!en_previous) begin
                analog_en  <= 1'b1;
                bypass     <= (BYPASS_CYCLES > 0);
                waking     <= 1'b1;
                awake      <= 1'b0;
                wake_timer <= '0;
            end else if (waking) begin
                wake_timer <= wake_timer + 1'b1;
                if (wake_timer == WAKE_WIDTH'(BYPASS_CYCLES - 1))
                    bypass <= 1'b0;
                if (wake_timer == WAKE_WIDTH'(WAKE_CYCLES - 1)) begin
                    waking <= 1'b0;
                    awake  <= 1'b1;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Counter and result strobes
    // ------------------------------------------------------------------------

    assign count_clear  = !(state == RAMP || state == ZERO_RAMP);
    assign count_enable = cmp_sync;
    assign publish      = (state_next == RESULT);

endmodule
