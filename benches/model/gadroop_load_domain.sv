// ============================================================================
// gadroop_load_domain.sv
// Regulator, decoupling capacitor and sub-threshold load
// ============================================================================

`timescale 1ns/1ps

module gadroop_load_domain #(
    parameter real    C_DECAP     = 1.0e-9,  // decoupling capacitor (F)
    parameter real    R_REGULATOR = 10.0,    // regulator output resistance (ohm)
    parameter integer OPERATIONS  = 160      // operations in each window
) (
    input  logic reg_en,
    input  logic run,
    input  real  target,
    output real  vsense,
    output logic window_done
);

    // ------------------------------------------------------------------------
    // Load equations
    // ------------------------------------------------------------------------
    // t_op follows the sub-threshold on-current, and leakage rises with V
    // through DIBL. Both are referred to their values at V_REF.

    localparam real C_SWITCHED = 50.0e-15;         // switched capacitance per operation (F)
    localparam real V_REF      = 0.6;              // reference supply (V)
    localparam real T_REF      = 5.0e-9;           // t_op at V_REF (s)
    localparam real I_REF      = 1.3e-6;           // leakage at V_REF (A)
    localparam real SLOPE_V    = 1.5 * 0.025852;   // n kT/q at 300 K (V)
    localparam real DIBL       = 0.1;              // leakage rise per n kT/q of supply

    function automatic real operation_time(input real v);
        return T_REF * (v / V_REF) * $exp((V_REF - v) / SLOPE_V);
    endfunction

    function automatic real leakage(input real v);
        return I_REF * $exp(DIBL * (v - V_REF) / SLOPE_V);
    endfunction

    function automatic real energy_per_operation(input real v);
        return C_SWITCHED * v * v + v * leakage(v) * operation_time(v);
    endfunction

    // ------------------------------------------------------------------------
    // Domain node, 1 ns steps
    // ------------------------------------------------------------------------
    // vsense is published only when it moves by 1 uV or more, so the channel
    // model sees no event while the regulator holds the node.

    localparam real STEP     = 1.0e-9;
    localparam real RESOLVED = 1.0e-6;

    real    voltage  = 0.0;
    real    progress = 0.0;
    real    charge;
    real    operations;

    initial begin
        vsense      = 0.0;
        window_done = 1'b0;
    end

    always #1 begin
        charge = leakage(voltage) * STEP;
        if (reg_en)
            charge = charge - (target - voltage) / R_REGULATOR * STEP;

        // operations of this step, the last one cut at the window's count
        if (run && !window_done) begin
            operations = STEP / operation_time(voltage);
            if (progress + operations >= OPERATIONS) begin
                operations  = OPERATIONS - progress;
                window_done = 1'b1;
            end
            progress = progress + operations;
            charge   = charge + operations * C_SWITCHED * voltage;
        end else if (!run) begin
            progress    = 0.0;
            window_done = 1'b0;
        end

        voltage = voltage - charge / C_DECAP;
        if (voltage - vsense >= RESOLVED || vsense - voltage >= RESOLVED)
            vsense = voltage;
    end

endmodule
