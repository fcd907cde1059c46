// ------------------------------------------------------------------------------------------------
// ctrl.v                     bench controller: rate, enable and BPSK data
// ------------------------------------------------------------------------------------------------
// Bench code. It stands in for the microcontroller's logic, clocked by the CLK pin: PEN_IN and
// RATE_IN move on CLK falls, and each bit on the CLK fall just before the CLK rise that fires its
// pulse. LATENCY is the macro's count of CLK rises from the rise that samples PEN_IN high to the
// one that fires the first pulse (datasheet, pin timing).

`timescale 1ns / 1ps

module ctrl #(
    parameter int          NBITS   = 10,              // 0: PEN_IN held, DATA PATTERN[0]
    parameter logic [63:0] PATTERN = 64'b1011001010,  // sent from bit NBITS-1 down
    parameter logic [1:0]  RATE    = 2'b00,
    parameter int          RATIO   = 8,               // CLK rises a pulse at RATE
    parameter int          LATENCY = 3,
    parameter int          START   = 8,               // CLK fall that raises PEN_IN, 0: never
    parameter int          STEP_AT = 0,               // CLK fall that moves RATE_IN, 0: never
    parameter logic [1:0]  RATE2   = 2'b00,
    parameter int          STEP2_AT = 0,              // second move, 0: never
    parameter logic [1:0]  RATE3   = 2'b00,
    parameter int          STEP3_AT = 0,              // third move, 0: never
    parameter logic [1:0]  RATE4   = 2'b00
) (
    input  wire       CLK,
    output reg  [1:0] RATE_IN,
    output reg        PEN_IN,
    output reg        DATA
);
    integer fall;
    integer bit_at;

    initial begin
        fall    = 0;
        RATE_IN = RATE;
        PEN_IN  = 1'b0;
        DATA    = NBITS > 0 ? PATTERN[NBITS - 1] : PATTERN[0];
    end

    always @(negedge CLK) begin
        fall = fall + 1;

        // enable window: NBITS pulses at RATIO
        if (START != 0 && fall == START)
            PEN_IN <= 1'b1;
        if (START != 0 && NBITS != 0 && STEP_AT == 0 && fall == START + NBITS * RATIO)
            PEN_IN <= 1'b0;

        // bit n on the fall before its firing rise
        bit_at = fall - (START + LATENCY);
        if (START != 0 && bit_at >= 0 && bit_at % RATIO == 0 && bit_at / RATIO < NBITS)
            DATA <= PATTERN[NBITS - 1 - bit_at / RATIO];

        // rate steps with PEN_IN held high
        if (STEP_AT != 0 && fall == STEP_AT)
            RATE_IN <= RATE2;
        if (STEP2_AT != 0 && fall == STEP2_AT)
            RATE_IN <= RATE3;
        if (STEP3_AT != 0 && fall == STEP3_AT)
            RATE_IN <= RATE4;
    end
endmodule
