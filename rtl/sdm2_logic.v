// ---------------------------------------------------------------------------
// sdm2_logic.v -- clock generator and output register of sdm2
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module sdm2_logic #(
    parameter real TNO = 10.0,
    parameter real TE  = 5.0
) (
    input  wire CLK,
    input  wire RSTN,
    input  wire D,
    output wire PHI1,
    output wire PHI1E,
    output wire PHI2,
    output wire PHI2E,
    output wire PHI1B,
    output wire PHI2B,
    output wire DOUT
);

    sdm2_clockgen #(.TNO(TNO), .TE(TE)) clockgen (
        .CLK   (CLK),
        .RSTN  (RSTN),
        .PHI1  (PHI1),
        .PHI1E (PHI1E),
        .PHI2  (PHI2),
        .PHI2E (PHI2E),
        .PHI1B (PHI1B),
        .PHI2B (PHI2B)
    );

    sdm2_outreg outreg (
        .CLK  (CLK),
        .RSTN (RSTN),
        .D    (D),
        .DOUT (DOUT)
    );

endmodule
