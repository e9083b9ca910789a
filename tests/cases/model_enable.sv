// ============================================================================
// model_enable.sv
// Channel model: comparator held low by en
// ============================================================================
// Node A is held at 0.6 V and node B tracks 20 mV below it, so cmp is high.
// en then falls for 1 us, and the time from its rise to the rise of cmp is
// printed.

`timescale 1ns/1ps

module model_enable;

    localparam real DELAY_RISE = 80.0e-9;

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
        .DELAY_RISE (DELAY_RISE)
    ) channel (.*);

    initial begin
        #100 bot_a = 1'b0;
        #10  trk_a = 1'b0;
        #10  vsense = 0.58;

        #2000 $display("cmp_before = %b", cmp);
        events = events + 1;

        en = 1'b0;
        #1000 $display("cmp_disabled = %b", cmp);
        events = events + 1;

        en = 1'b1;
        edge_at = $realtime;
        @(posedge cmp) $display("rise_enabled_ns = %.4f", $realtime - edge_at);
        events = events + 1;

        $display("events = %0d", events);
        $finish;
    end

    initial begin
        #10000;
        $display("model_enable: cmp edge missing");
        $finish;
    end

endmodule
