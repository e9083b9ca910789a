// ============================================================================
// gadroop_logic.sv
// Gadroop logic top: synchronisers, sequencer, arithmetic
// ============================================================================

`timescale 1ns/1ps

module gadroop_logic #(
    // Wake-up lengths in clock cycles, set from the wake-up run on the
    // transistors
    parameter int WAKE_CYCLES   = 400,
    parameter int BYPASS_CYCLES = 350
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               window_done,
    input  logic [9:0]         v1_code,
    input  logic               cmp,
    input  logic               en,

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

    logic               reset_n;
    logic               start_sync;
    logic               window_sync;
    logic               cmp_sync;
    logic               en_sync;
    logic               void_result;
    logic               accept;
    logic               count_clear;
    logic               count_enable;
    logic               count_full;
    logic               store_measure;
    logic               store_zero;
    logic               publish;
    logic [9:0]         count;
    logic [9:0]         measure_count;
    logic [9:0]         v1_held;
    logic signed [10:0] difference;
    logic signed [21:0] product;

    // ------------------------------------------------------------------------
    // Reset and input synchronisers
    // ------------------------------------------------------------------------

    // Reset is asserted asynchronously and released on the clock.
    gadroop_sync reset_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .in    (1'b1),
        .out   (reset_n)
    );

    gadroop_sync start_sync_stage (
        .clk   (clk),
        .rst_n (reset_n),
        .in    (start),
        .out   (start_sync)
    );

    gadroop_sync window_sync_stage (
        .clk   (clk),
        .rst_n (reset_n),
        .in    (window_done),
        .out   (window_sync)
    );

    gadroop_sync cmp_sync_stage (
        .clk   (clk),
        .rst_n (reset_n),
        .in    (cmp),
        .out   (cmp_sync)
    );

    gadroop_sync en_sync_stage (
        .clk   (clk),
        .rst_n (reset_n),
        .in    (en),
        .out   (en_sync)
    );

    // ------------------------------------------------------------------------
    // Sequencer and counter
    // ------------------------------------------------------------------------

    gadroop_seq #(
        .WAKE_CYCLES   (WAKE_CYCLES),
        .BYPASS_CYCLES (BYPASS_CYCLES)
    ) sequencer (
        .clk           (clk),
        .rst_n         (reset_n),
        .start_sync    (start_sync),
        .window_sync   (window_sync),
        .cmp_sync      (cmp_sync),
        .en_sync       (en_sync),
        .count_full    (count_full),
        .reg_en        (reg_en),
        .trk_a         (trk_a),
        .bot_a         (bot_a),
        .trk_b         (trk_b),
        .bot_b         (bot_b),
        .ped           (ped),
        .ramp          (ramp),
        .run           (run),
        .busy          (busy),
        .done          (done),
        .analog_en     (analog_en),
        .bypass        (bypass),
        .ready         (ready),
        .clip          (clip),
        .overrange     (overrange),
        .timeout       (timeout),
        .abort         (abort),
        .void_result   (void_result),
        .accept        (accept),
        .count_clear   (count_clear),
        .count_enable  (count_enable),
        .store_measure (store_measure),
        .store_zero    (store_zero),
        .publish       (publish)
    );

    gadroop_counter counter (
        .clk    (clk),
        .rst_n  (reset_n),
        .clear  (count_clear),
        .enable (count_enable),
        .count  (count),
        .full   (count_full)
    );

    // ------------------------------------------------------------------------
    // Droop and energy
    // ------------------------------------------------------------------------

    // v1_code is static during a conversion but comes from another domain,
    // so it is captured once at the accepted start.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            v1_held       <= '0;
            measure_count <= '0;
            difference    <= '0;
        end else begin
            if (accept)
                v1_held <= v1_code;
            if (store_measure)
                measure_count <= count;
            if (store_zero)
                difference <= $signed({1'b0, measure_count}) - $signed({1'b0, count});
        end
    end

    assign product = $signed({1'b0, v1_held}) * difference;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            droop  <= '0;
            energy <= '0;
        end else if (accept) begin
            droop  <= '0;
            energy <= '0;
        end else if (publish) begin
            droop  <= void_result ? 11'sd0 : difference;
            energy <= void_result ? 21'sd0 : product[20:0];
        end
    end

endmodule
