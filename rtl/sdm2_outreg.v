// ---------------------------------------------------------------------------
// sdm2_outreg.v -- output register of the comparator decision
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module sdm2_outreg (
    input  wire CLK,
    input  wire RSTN,
    input  wire D,
    output reg  DOUT
);

    always @(posedge CLK or negedge RSTN)
        if (!RSTN)
            DOUT <= 1'b0;
        else
            DOUT <= D;

endmodule
