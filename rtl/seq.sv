// pilotpulse uwbtx: test-mode sequencer.
//
// TEST = 1: steps the pulse rate 50 -> 100 -> 200 -> 400 MHz and over again. Each setting is one
// frame of FRAME_CLK bench-clock cycles: PEN low and RATE moved (PEN has been low for 2 CLK before
// RATE moves, design review R8), DRST for one cycle to empty the detector's hold capacitor, then PEN
// high for exactly 8 pulses (8 * divide-ratio cycles: any window of that length holds 8 of the
// divider's pulse slots), and SMPL one cycle at SMPL_AT cycles after DRST, the same count at every
// setting, so the detector is read after the 8th pulse with equal windows (R1).
// TEST = 0: RATE_IN and PEN_IN pass through (registered). TEST is synchronised; a TEST change
// holds PEN low for 2 CLK before RATE moves, and TEST rising restarts at 50 MHz with a DRST (R8).
// Reset: asynchronous, active low, by RSTN (the macro's power-good AND enable, R3).
//
// Timing of one frame (cycle numbers after the frame starts):
//   0..1  PEN low (RATE still the old setting)       2  RATE moves; DRST high
//   3     DRST low, PEN high for 8*N cycles           SMPL_AT after DRST: SMPL high one cycle
// SMPL_AT = 68: at 50 MHz (N = 8) the divider fires its first pulse a fixed 2 + LATENCY cycles after
// PEN rises and the 8th 56 cycles later, about cycle 62; DET then settles for 8 cycles.

`timescale 1ns / 1ps

module seq #(
    parameter int FRAME_CLK = 72,  // cycles per setting: SMPL at 70, then 2 more
    parameter int SMPL_AT   = 68   // cycles from DRST to SMPL, every setting
) (
    input  logic       CLK,
    input  logic       RSTN,
    input  logic       TEST,
    input  logic [1:0] RATE_IN,
    input  logic       PEN_IN,
    output logic [1:0] RATE,
    output logic       PEN,
    output logic       DRST,
    output logic       SMPL
);

    // TEST through a two-flop synchroniser
    logic test_m, test_s, test_d;
    always_ff @(posedge CLK or negedge RSTN)
        if (!RSTN) {test_m, test_s, test_d} <= 3'b000;
        else       {test_m, test_s, test_d} <= {TEST, test_m, test_s};

    wire test_change = test_s ^ test_d;

    // frame counter and setting, running while in test mode
    logic [6:0] cyc;       // cycle within the frame, 0 .. FRAME_CLK-1
    logic [1:0] setting;   // 0: 50 MHz, 1: 100, 2: 200, 3: 400 (the RATE code)
    logic [1:0] hold;      // cycles left with PEN forced low after a TEST change

    // pulse window length, 8 pulses at divide ratio N = 8 >> setting
    logic [6:0] pen_len;
    always_comb pen_len = 7'd64 >> setting;

    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN) begin
            cyc     <= '0;
            setting <= 2'd0;
            hold    <= 2'd0;
            RATE    <= 2'd0;
            PEN     <= 1'b0;
            DRST    <= 1'b0;
            SMPL    <= 1'b0;
        end else if (test_change) begin
            // any change of mode: PEN low now, RATE held for 2 more cycles, restart at 50 MHz
            cyc     <= '0;
            setting <= 2'd0;
            hold    <= 2'd2;
            PEN     <= 1'b0;
            DRST    <= 1'b0;
            SMPL    <= 1'b0;
        end else if (hold != 2'd0) begin
            hold    <= hold - 2'd1;
            PEN     <= 1'b0;
        end else if (!test_s) begin
            // normal mode: pass through, PEN low for 2 CLK before RATE_IN is taken
            SMPL    <= 1'b0;
            DRST    <= 1'b0;
            if (RATE_IN != RATE) begin
                PEN  <= 1'b0;
                hold <= 2'd1;
                RATE <= PEN ? RATE : RATE_IN;
            end else begin
                PEN  <= PEN_IN;
            end
        end else begin
            // test mode: one frame per setting
            cyc  <= (cyc == 7'(FRAME_CLK - 1)) ? '0 : cyc + 7'd1;
            if (cyc == 7'(FRAME_CLK - 1))
                setting <= setting + 2'd1;
            if (cyc == 7'd2)
                RATE <= setting;
            DRST <= (cyc == 7'd2);
            PEN  <= (cyc >= 7'd3) && (cyc < 7'd3 + pen_len);
            SMPL <= (cyc == 7'(2 + SMPL_AT));
        end
    end

endmodule
