// pilotpulse uwbtx benches: BPSK pattern source, clocked by the macro's pulse clock.
//
// Bench code, not product: with a kit flip-flop in the bench deck it stands in for a controller
// that launches each next bit on the pulse-clock rise that fires the current one. The bench probes
// the macro's inner pulse clock (which the macro does not bring out). After each pulse-clock fall
// this module sets NEXTB to the inverse of the bit after the next one; the deck's flip-flop, clocked
// by the pulse clock and reset before the burst (Q_N = 1, the first bit), takes it on the next rise,
// so DATA moves to the next bit about 0.2 ns after the rise that fires the current pulse, a whole
// period before the next rise. The POL latch must have closed on that rise (design review R2): a
// latch open in the wrong phase of PCLK takes the next bit's polarity for the current pulse.
// After the NBITS-th pulse, PEN falls. The timing of DATA is the flip-flop's, not this module's: a
// delay written here did not show at the output until the module's next input event (pulse bench at
// tt, design notes).
// Compiled by the Makefile with -DPATTERN=<NBITS>'b... -DNBITS=<n> (see the vvp targets).

`timescale 1ns / 1ps

module patgen (
    input  wire PCLK,
    output reg  NEXTB,
    output reg  PEN
);
    localparam [`NBITS-1:0] PAT = `PATTERN;
    integer sent;

    initial begin
        sent  = 0;
        NEXTB = ~PAT[`NBITS-2];   // bit 1, taken on the first rise
        PEN   = 1'b1;
    end

    always @(negedge PCLK) begin
        sent = sent + 1;
        if (sent + 1 < `NBITS) NEXTB <= ~PAT[`NBITS-2-sent];
        if (sent >= `NBITS)    PEN   <= 1'b0;
    end
endmodule
