// ---------------------------------------------------------------------------
// tno_missing.v -- top module without a TNO default
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module sdm2_logic #(
    parameter real TE = 5.0
) (
    input  wire CLK,
    output wire PHI1
);

    assign PHI1 = CLK;

endmodule
