// ------------------------------------------------------------------------------------------------
// seq.sv                     test-mode sequencer and normal-mode pass
// ------------------------------------------------------------------------------------------------
// Reset is asynchronous, by RSTN. SMPL_AT counts from DRST, the same at every setting.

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
