// ---------------------------------------------------------------------------
// tno_garbled.v -- top module whose TNO default is not a number
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module sdm2_logic #(
    parameter real TNO = 1O.0,
    parameter real TE  = 5.0
) (
    input  wire CLK,
    output wire PHI1
);

    assign PHI1 = CLK;

endmodule
