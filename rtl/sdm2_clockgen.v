// ---------------------------------------------------------------------------
// sdm2_clockgen.v -- non-overlapping two-phase clock with early phases
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module sdm2_clockgen #(
    parameter real TNO = 10.0,
    parameter real TE  = 5.0
) (
    input  wire CLK,
    input  wire RSTN,
    output wire PHI1,
    output wire PHI1E,
    output wire PHI2,
    output wire PHI2E,
    output wire PHI1B,
    output wire PHI2B
);

    // requests
    wire request1 = CLK & RSTN;
    wire request2 = ~CLK & RSTN;

    // pair activity
    wire busy1 = PHI1 | PHI1E;
    wire busy2 = PHI2 | PHI2E;

    // Each hold rises with its pair and falls once the pair has stayed low
    // for TNO.
    wire hold1;
    wire hold2;
    sdm2_falldelay #(.DELAY(TNO)) holdoff1 (.A(busy1), .Y(hold1));
    sdm2_falldelay #(.DELAY(TNO)) holdoff2 (.A(busy2), .Y(hold2));

    // early phases
    assign PHI1E = request1 & ~hold2;
    assign PHI2E = request2 & ~hold1;

    // phases, falling TE after their early phases
    sdm2_falldelay #(.DELAY(TE)) advance1 (.A(PHI1E), .Y(PHI1));
    sdm2_falldelay #(.DELAY(TE)) advance2 (.A(PHI2E), .Y(PHI2));

    // complements
    assign PHI1B = ~PHI1;
    assign PHI2B = ~PHI2;

endmodule
