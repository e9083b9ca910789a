// ============================================================================
// gadroop_harness.svh
// Shared testbench body: clock, model, monitors, tasks
// ============================================================================

// ----------------------------------------------------------------------------
// Clock, stimulus and device under test
// ----------------------------------------------------------------------------

logic               clk         = 1'b0;
logic               rst_n;
logic               start       = 1'b0;
logic               window_done = 1'b0;
logic [9:0]         v1_code     = 10'd600;
logic               cmp         = 1'b0;
logic               en          = 1'b1;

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

gadroop_logic dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (start),
    .window_done (window_done),
    .v1_code     (v1_code),
    .cmp         (cmp),
    .en          (en),
    .reg_en      (reg_en),
    .trk_a       (trk_a),
    .bot_a       (bot_a),
    .trk_b       (trk_b),
    .bot_b       (bot_b),
    .ped         (ped),
    .ramp        (ramp),
    .run         (run),
    .busy        (busy),
    .done        (done),
    .analog_en   (analog_en),
    .bypass      (bypass),
    .ready       (ready),
    .droop       (droop),
    .energy      (energy),
    .overrange   (overrange),
    .clip        (clip),
    .timeout     (timeout),
    .abort       (abort)
);

// Order: reg_en trk_a bot_a trk_b bot_b ped ramp run busy done
wire [9:0] switches = {reg_en, trk_a, bot_a, trk_b, bot_b, ped, ramp, run, busy, done};

localparam logic [9:0] ON_REG_EN = 10'b1000000000;
localparam logic [9:0] ON_TRK_A  = 10'b0100000000;
localparam logic [9:0] ON_BOT_A  = 10'b0010000000;
localparam logic [9:0] ON_TRK_B  = 10'b0001000000;
localparam logic [9:0] ON_BOT_B  = 10'b0000100000;
localparam logic [9:0] ON_PED    = 10'b0000010000;
localparam logic [9:0] ON_RAMP   = 10'b0000001000;
localparam logic [9:0] ON_RUN    = 10'b0000000100;
localparam logic [9:0] ON_BUSY   = 10'b0000000010;
localparam logic [9:0] ON_DONE   = 10'b0000000001;

localparam logic [9:0] ALL_TRACKING = ON_REG_EN | ON_TRK_A | ON_BOT_A | ON_TRK_B | ON_BOT_B;

// Cycles a state outlasts the model's input change (two synchroniser flops)
localparam int SYNC_LATENCY = 2;

// ----------------------------------------------------------------------------
// Comparator and window model
// ----------------------------------------------------------------------------

// Cycle counts are taken on the falling edge, where the model also drives
// its outputs, so that stimulus never races the rising edge. A value of -1
// means never.
int   window_cycles = 100;
int   measure_rise  = 8;
int   zero_rise     = 8;
int   measure_fall  = 100;
int   zero_fall     = 60;
int   zero_dip      = -1;    // pedestal cycle with cmp low in the zero conversion

int   run_cycles    = 0;
int   ped_cycles    = 0;
int   ramp_cycles   = 0;
int   ped_number    = 0;
logic ped_previous  = 1'b0;
logic busy_previous = 1'b0;

always @(negedge clk) begin
    int rise;
    int fall;

    if (busy && !busy_previous)
        ped_number = 0;
    if (ped && !ped_previous)
        ped_number = ped_number + 1;
    busy_previous = busy;
    ped_previous  = ped;

    run_cycles = run ? run_cycles + 1 : 0;
    window_done <= run && window_cycles >= 0 && run_cycles >= window_cycles;

    if (!ped) begin
        ped_cycles  = 0;
        ramp_cycles = 0;
        cmp <= 1'b0;
    end else begin
        ped_cycles  = ped_cycles + 1;
        ramp_cycles = ramp ? ramp_cycles + 1 : 0;
        rise = (ped_number == 1) ? measure_rise : zero_rise;
        fall = (ped_number == 1) ? measure_fall : zero_fall;
        cmp <= rise >= 0 && ped_cycles >= rise
               && !(ramp && fall >= 0 && ramp_cycles >= fall)
               && !(ped_number == 2 && ped_cycles == zero_dip);
    end
end

// ----------------------------------------------------------------------------
// Monitors
// ----------------------------------------------------------------------------

int   failures   = 0;
int   cycle      = 0;
logic ped_last   = 1'b0;
logic bot_a_last = 1'b0;

always @(posedge clk) cycle <= cycle + 1;

// Bottom-plate separation
always @(posedge clk) begin
    #1;
    if (ped && bot_a)
        report_failure($sformatf("ped and bot_a both on at cycle %0d", cycle));
    else if ((ped && bot_a_last) || (bot_a && ped_last))
        report_failure($sformatf("ped and bot_a in adjacent cycles at cycle %0d", cycle));
    ped_last   = ped;
    bot_a_last = bot_a;
end

// ----------------------------------------------------------------------------
// Tasks
// ----------------------------------------------------------------------------

function automatic void report_failure(input string message);
    failures = failures + 1;
    if (failures <= 20)
        $display("  failure: %s", message);
endfunction

task automatic check_equal(input string name, input longint got, input longint expected);
    if (got !== expected)
        report_failure($sformatf("%s = %0d, expected %0d", name, got, expected));
endtask

task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
endtask

task automatic reset_device();
    rst_n = 1'b0;
    wait_cycles(3);
    @(negedge clk);
    rst_n = 1'b1;
endtask

task automatic pulse_start();
    @(negedge clk);
    start = 1'b1;
    repeat (3) @(negedge clk);
    start = 1'b0;
endtask

// Waits for the done pulse; returns the cycles waited, or -1 on the limit.
task automatic wait_done(input int limit, output int waited);
    waited = 0;
    while (!done && waited < limit) begin
        @(posedge clk);
        #1;
        waited = waited + 1;
    end
    if (!done) begin
        report_failure($sformatf("no done within %0d cycles", limit));
        waited = -1;
    end
endtask

// One whole measurement from a start pulse, with the reading checked.
task automatic convert(input int expected_droop, input int expected_energy,
                       input logic expected_clip, input logic expected_overrange,
                       input logic expected_timeout);
    int waited;

    wait (!busy && !done);
    pulse_start();
    wait_done(20000, waited);
    check_equal("droop",     droop,     expected_droop);
    check_equal("energy",    energy,    expected_energy);
    check_equal("clip",      clip,      expected_clip);
    check_equal("overrange", overrange, expected_overrange);
    check_equal("timeout",   timeout,   expected_timeout);
    check_equal("abort",     abort,     0);
    @(posedge clk);
    #1;
    check_equal("busy after result", busy, 0);
endtask

task automatic finish_test(input string name);
    $display("%s failures = %0d", name, failures);
    $finish;
endtask

// Watchdog by cycle count
initial begin
    wait_cycles(200000);
    report_failure("watchdog expired");
    $display("watchdog failures = %0d", failures);
    $finish;
end
