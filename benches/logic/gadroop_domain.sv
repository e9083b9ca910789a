// ============================================================================
// gadroop_domain.sv
// Sensed domain: gated regulator, decoupling and load
// ============================================================================

`timescale 1ns/1ps

module gadroop_domain #(
    parameter real CAPACITANCE = 1.0e-9,  // decoupling (F)
    parameter real RESISTANCE  = 20.0,    // regulator output (ohm)
    parameter real LEAKAGE     = 0.5e-6,  // load with its clock stopped (A)
    parameter real STEP        = 5.0e-9   // integration step (s)
) (
    input  logic reg_en,
    input  logic active,      // load running its operations
    input  real  reference,   // regulator set point (V)
    input  real  load,        // load current while active (A)
    output real  vsense
);

    real voltage = 0.0;

    initial vsense = 0.0;

    // Steps fall half-way between the grid points of the clock edges, so a
    // switch edge never meets a change of vsense in the same time step. A
    // settled domain waits for its next input change and sends no events.
    initial begin
        real current;
        real target;
        real decay;
        real grid;

        decay = $exp(-STEP / (RESISTANCE * CAPACITANCE));
        forever begin
            grid = STEP * 1.0e9;
            #((($floor($realtime / grid) + 0.5) * grid) - $realtime);
            do begin
                current = LEAKAGE + (active ? load : 0.0);
                target  = reference - current * RESISTANCE;
                if (reg_en) begin
                    voltage = target + (voltage - target) * decay;
                    if ($abs(voltage - target) < 1.0e-9)
                        voltage = target;
                end else
                    voltage = voltage - current * STEP / CAPACITANCE;
                vsense = voltage;
                if (!(reg_en && voltage == target))
                    #(grid);
            end while (!(reg_en && voltage == target));
            @(reg_en or active or reference or load);
        end
    end

endmodule
