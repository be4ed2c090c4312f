// ---------------------------------------------------------------------------
// silent_tb.v -- testbench that finishes without a final PASS or FAIL line
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module silent_tb;

    initial begin
        $display("gap12_min = 10.000");
        $display("checks overlap = 10");
        #(1000.0) $finish(0);
    end

endmodule
