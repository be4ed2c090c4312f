// ---------------------------------------------------------------------------
// hang_tb.v -- testbench that never finishes, for the runner's time limit
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module hang_tb;

    reg CLK = 1'b0;

    always #(488.28125) CLK = ~CLK;

endmodule
