// ---------------------------------------------------------------------------
// sdm2_falldelay.v -- delay cell that delays only the falling edge
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module sdm2_falldelay #(
    parameter real DELAY = 1.0
) (
    input  wire A,
    output reg  Y = 1'b0
);

    integer changes = 0;

    // Every change of A starts its own waiter, and only the waiter of the
    // latest change may release Y, so a pulse shorter than DELAY is still
    // held for DELAY after its fall. Icarus and Verilator differ on a
    // #(rise, fall) delay and on a repeated a <= #d b, so neither is used.
    task automatic expire (input integer ticket);
        begin
            #(DELAY);
            if (ticket == changes && A === 1'b0)
                Y = 1'b0;
        end
    endtask

    always @(A) begin
        changes = changes + 1;
        if (A === 1'b1)
            Y = 1'b1;
        else
            fork
                expire(changes);
            join_none
    end

endmodule
