// pilotpulse uwbtx benches: BPSK pattern source, clocked by the macro's pulse clock.
//
// Bench code, not product: it stands in for a controller that sends a burst and launches each next
// bit on the pulse-clock edge that fires the current one. The bench probes the macro's inner pulse
// clock (which the macro does not bring out). DATA starts at the pattern's first bit; 150 ps after
// each pulse-clock rise it moves to the next bit, a whole period before the next rise. The POL latch
// must have closed on that rise (design review R2): a latch open in the wrong phase of PCLK would take
// the next bit's polarity in the middle of the pulse. After the NBITS-th pulse, PEN falls.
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

    always @(posedge PCLK) begin
        sent = sent + 1;
        #0.15;
        if (sent < `NBITS) DATA = PAT[`NBITS-1-sent];
        else               PEN  = 1'b0;
    end
endmodule
