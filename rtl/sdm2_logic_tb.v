// ---------------------------------------------------------------------------
// sdm2_logic_tb.v -- property testbench of sdm2_logic
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module sdm2_logic_tb;

    // The design runs with its own defaults, and these are what the checks
    // expect of it.
    parameter real    TNO    = 10.0;
    parameter real    TE     = 5.0;
    parameter integer CYCLES = 100;
    parameter integer SEED   = 7;

    localparam real PERIOD = 976.5625;
    localparam real TOL    = 0.002;

    // ------------------------------------------------------------------
    // device under test
    // ------------------------------------------------------------------

    reg  CLK  = 1'b0;
    reg  RSTN;
    reg  D    = 1'b0;
    wire PHI1;
    wire PHI1E;
    wire PHI2;
    wire PHI2E;
    wire PHI1B;
    wire PHI2B;
    wire DOUT;

    sdm2_logic dut (
        .CLK   (CLK),
        .RSTN  (RSTN),
        .D     (D),
        .PHI1  (PHI1),
        .PHI1E (PHI1E),
        .PHI2  (PHI2),
        .PHI2E (PHI2E),
        .PHI1B (PHI1B),
        .PHI2B (PHI2B),
        .DOUT  (DOUT)
    );

    // ------------------------------------------------------------------
    // property bookkeeping
    // ------------------------------------------------------------------

    localparam OVERLAP    = 0;
    localparam EARLY      = 1;
    localparam GAP        = 2;
    localparam FOLLOW     = 3;
    localparam RESET      = 4;
    localparam COMPLEMENT = 5;
    localparam ACTIVITY   = 6;
    localparam COUNT      = 7;

    integer  violations [0:COUNT-1];
    realtime first      [0:COUNT-1];
    integer  checks     [0:COUNT-1];
    integer  p;

    initial
        for (p = 0; p < COUNT; p = p + 1) begin
            violations[p] = 0;
            checks[p]     = 0;
            first[p]      = -1.0;
        end

    function [8*10:1] name (input integer item);
        case (item)
            OVERLAP:    name = "overlap";
            EARLY:      name = "early";
            GAP:        name = "gap";
            FOLLOW:     name = "follow";
            RESET:      name = "reset";
            COMPLEMENT: name = "complement";
            default:    name = "activity";
        endcase
    endfunction

    task check (input integer item, input ok);
        begin
            checks[item] = checks[item] + 1;
            if (ok !== 1'b1) begin
                if (violations[item] == 0)
                    first[item] = $realtime;
                violations[item] = violations[item] + 1;
            end
        end
    endtask

    // ------------------------------------------------------------------
    // edge times
    // ------------------------------------------------------------------

    realtime fall1    = -1.0e9;
    realtime fall1e   = -1.0e9;
    realtime fall2    = -1.0e9;
    realtime fall2e   = -1.0e9;
    realtime change1  = 0.0;
    realtime change1b = 0.0;
    realtime change2  = 0.0;
    realtime change2b = 0.0;

    integer rises1  = 0;
    integer rises1e = 0;
    integer rises2  = 0;
    integer rises2e = 0;
    integer toggles = 0;

    always @(PHI1E)
        if (PHI1E === 1'b1)
            rises1e = rises1e + 1;
        else if (PHI1E === 1'b0)
            fall1e = $realtime;

    always @(PHI2E)
        if (PHI2E === 1'b1)
            rises2e = rises2e + 1;
        else if (PHI2E === 1'b0)
            fall2e = $realtime;

    always @(PHI1) change1  = $realtime;
    always @(PHI1B) change1b = $realtime;
    always @(PHI2) change2  = $realtime;
    always @(PHI2B) change2b = $realtime;

    // ------------------------------------------------------------------
    // overlap: no phase of one pair while a phase of the other is high
    // ------------------------------------------------------------------

    always @(PHI1 or PHI1E or PHI2 or PHI2E)
        if (RSTN === 1'b1)
            check(OVERLAP, ((PHI1 | PHI1E) & (PHI2 | PHI2E)) === 1'b0);

    // ------------------------------------------------------------------
    // early: each early phase rises no later and falls TE earlier
    // ------------------------------------------------------------------

    realtime advance;
    realtime advance1_min = 1.0e9;
    realtime advance1_max = -1.0e9;
    realtime advance2_min = 1.0e9;
    realtime advance2_max = -1.0e9;

    always @(PHI1)
        if (PHI1 === 1'b1) begin
            rises1 = rises1 + 1;
            check(EARLY, PHI1E === 1'b1);
        end else if (PHI1 === 1'b0 && $realtime > 0.0) begin
            fall1   = $realtime;
            advance = fall1 - fall1e;
            if (advance < advance1_min) advance1_min = advance;
            if (advance > advance1_max) advance1_max = advance;
            check(EARLY, PHI1E === 1'b0 && advance > TE - TOL && advance < TE + TOL);
        end

    always @(PHI2)
        if (PHI2 === 1'b1) begin
            rises2 = rises2 + 1;
            check(EARLY, PHI2E === 1'b1);
        end else if (PHI2 === 1'b0 && $realtime > 0.0) begin
            fall2   = $realtime;
            advance = fall2 - fall2e;
            if (advance < advance2_min) advance2_min = advance;
            if (advance > advance2_max) advance2_max = advance;
            check(EARLY, PHI2E === 1'b0 && advance > TE - TOL && advance < TE + TOL);
        end

    // ------------------------------------------------------------------
    // gap: a pair rises TNO or more after the other pair's last fall
    // ------------------------------------------------------------------

    realtime gap;
    realtime gap12_min = 1.0e9;
    realtime gap21_min = 1.0e9;

    function realtime latest (input realtime a, input realtime b);
        latest = a > b ? a : b;
    endfunction

    // A pair that rises while the other is still high has no gap at all.
    always @(posedge PHI2 or posedge PHI2E) begin
        gap = (PHI1 | PHI1E) !== 1'b0 ? -1.0 : $realtime - latest(fall1, fall1e);
        if (gap < gap12_min) gap12_min = gap;
        check(GAP, gap > TNO - TOL);
    end

    always @(posedge PHI1 or posedge PHI1E) begin
        gap = (PHI2 | PHI2E) !== 1'b0 ? -1.0 : $realtime - latest(fall2, fall2e);
        if (gap < gap21_min) gap21_min = gap;
        check(GAP, gap > TNO - TOL);
    end

    // ------------------------------------------------------------------
    // complement: PHI1B and PHI2B change at the same instant as their phase
    // ------------------------------------------------------------------

    always @(PHI1 or PHI1B)
        #(TOL) check(COMPLEMENT, PHI1B === ~PHI1 && change1 == change1b);

    always @(PHI2 or PHI2B)
        #(TOL) check(COMPLEMENT, PHI2B === ~PHI2 && change2 == change2b);

    // ------------------------------------------------------------------
    // follow: DOUT takes D at the rising CLK edge and at no other time
    // ------------------------------------------------------------------

    realtime clock_edge = -1.0e9;
    reg      expected;

    always @(posedge CLK) begin
        clock_edge = $realtime;
        if (RSTN === 1'b1) begin
            expected = D;
            #(1.0) check(FOLLOW, DOUT === expected);
        end
    end

    always @(DOUT) begin
        toggles = toggles + 1;
        if (RSTN === 1'b1)
            check(FOLLOW, $realtime == clock_edge);
    end

    // ------------------------------------------------------------------
    // reset: outputs at rest once RSTN has been low for TE, DOUT at once
    // ------------------------------------------------------------------

    realtime reset_at = 0.0;
    reg      released = 1'b0;

    task rest;
        check(RESET, {PHI1, PHI1E, PHI2, PHI2E, PHI1B, PHI2B, DOUT} === 7'b0000110);
    endtask

    always @(negedge RSTN) begin
        reset_at = $realtime;
        #(TOL) check(RESET, DOUT === 1'b0);
        #(TE) rest;
    end

    always @(posedge RSTN) released = 1'b1;

    always @(PHI1 or PHI1E or PHI2 or PHI2E or PHI1B or PHI2B or DOUT)
        if (RSTN === 1'b0 && $realtime > reset_at + TE + TOL)
            rest;
        else if (released && ^{PHI1, PHI1E, PHI2, PHI2E, PHI1B, PHI2B, DOUT} === 1'bx)
            check(RESET, 1'b0);

    // ------------------------------------------------------------------
    // comparator decision, changing after PHI1 rises
    // ------------------------------------------------------------------

    integer seed = SEED;

    always @(posedge PHI1)
        #(20.0) D = $random(seed);

    // ------------------------------------------------------------------
    // clock and reset
    // ------------------------------------------------------------------

    // The duty cycles of 2 and 98 % give phases shorter than TNO.
    localparam integer DUTIES = 5;
    real    duty [0:DUTIES-1];
    integer cycles = 0;
    integer k;
    integer n;

    initial begin
        duty[0] = 0.50;
        duty[1] = 0.30;
        duty[2] = 0.70;
        duty[3] = 0.02;
        duty[4] = 0.98;
    end

    initial begin
        #(0.002);
        for (k = 0; k < DUTIES; k = k + 1) begin
            for (n = 0; n < CYCLES; n = n + 1) begin
                CLK = 1'b1;
                #(PERIOD * duty[k]);
                CLK = 1'b0;
                #(PERIOD * (1.0 - duty[k]));
                cycles = cycles + 1;
            end
        end
        #(PERIOD) verdict;
    end

    // RSTN starts unknown, so that its first fall is an edge that the
    // register sees. Later resets start inside a phase, one in PHI1 at 50 %
    // and one in PHI2 at 30 %, and end at an arbitrary point of the period.
    initial begin
        #(0.001) RSTN = 1'b0;
        #(3.3 * PERIOD - 0.001) RSTN = 1'b1;
        #(20.9 * PERIOD) RSTN = 1'b0;
        #(2.5 * PERIOD) RSTN = 1'b1;
        #((CYCLES + 50.6 - 26.7) * PERIOD) RSTN = 1'b0;
        #(1.5 * PERIOD) RSTN = 1'b1;
    end

    // ------------------------------------------------------------------
    // verdict
    // ------------------------------------------------------------------

    // Each phase must rise in nearly every cycle, or the other properties
    // would pass on a clock generator that has stopped.
    task verdict;
        integer least;
        integer failures;
        begin
            least = cycles - 12;
            check(ACTIVITY, rises1 >= least && rises1e >= least && rises2 >= least && rises2e >= least);
            check(ACTIVITY, toggles >= cycles / 8);

            $display("periods = %0d", cycles);
            $display("gap12_min = %.3f", gap12_min);
            $display("gap21_min = %.3f", gap21_min);
            $display("advance1_min = %.3f", advance1_min);
            $display("advance1_max = %.3f", advance1_max);
            $display("advance2_min = %.3f", advance2_min);
            $display("advance2_max = %.3f", advance2_max);
            $display("rises = %0d %0d %0d %0d", rises1, rises1e, rises2, rises2e);
            $display("dout_changes = %0d", toggles);

            failures = 0;
            for (p = 0; p < COUNT; p = p + 1) begin
                $display("checks %0s = %0d", name(p), checks[p]);
                if (checks[p] == 0) begin
                    $display("FAIL %0s: never checked", name(p));
                    failures = failures + 1;
                end else if (violations[p] > 0) begin
                    $display("FAIL %0s: %0d of %0d checks, first at %.3f ns",
                             name(p), violations[p], checks[p], first[p]);
                    failures = failures + 1;
                end
            end
            if (failures == 0)
                $display("PASS");
            else
                $display("FAIL");
            $finish(0);
        end
    endtask

endmodule
