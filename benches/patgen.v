// pilotpulse uwbtx benches: BPSK pattern source, clocked by the macro's pulse clock.
//
// Bench code, not product: it stands in for the microcontroller that sends a burst. The bench
// probes the macro's inner pulse clock (which the macro does not bring out), so that DATA moves
// right after each pulse-clock fall, a whole pulse period before the latch closes on the next rise.
// DATA starts at the pattern's first bit; after the NBITS-th pulse, PEN falls and no pulse follows.
// Compiled by the Makefile with -DPATTERN=<NBITS>'b... -DNBITS=<n> (see the vvp targets).

`timescale 1ns / 1ps

module patgen (
    input  wire PCLK,
    output reg  DATA,
    output reg  PEN
);
    localparam [`NBITS-1:0] PAT = `PATTERN;
    integer sent;

    initial begin
        sent = 0;
        DATA = PAT[`NBITS-1];
        PEN  = 1'b1;
    end

    always @(negedge PCLK) begin
        sent = sent + 1;
        if (sent < `NBITS) DATA <= PAT[`NBITS-1-sent];
        if (sent >= `NBITS) PEN <= 1'b0;
    end
endmodule
