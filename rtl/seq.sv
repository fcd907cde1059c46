// ------------------------------------------------------------------------------------------------
// seq.sv                     test-mode sequencer and normal-mode pass
// ------------------------------------------------------------------------------------------------
// Reset is asynchronous, by RSTN. SMPL comes a fixed count after each setting's 8th pulse slot.

`timescale 1ns / 1ps

module seq #(
    parameter int SMPL_LEAD = 11   // SMPL at cycle SMPL_LEAD + 7N of a frame, N the divide ratio
) (
    input  logic       CLK,
    input  logic       RSTN,
    input  logic       TEST,
    input  logic [1:0] RATE_IN,
    input  logic       PEN_IN,
    output logic [1:0] RATE,
    output logic       PEN,
    output logic       DRST,
    output logic       SMPL,
    output logic       TEST_S
);

    // TEST through a two-flop synchroniser
    logic test_m, test_s, test_d;
    always_ff @(posedge CLK or negedge RSTN)
        if (!RSTN) {test_m, test_s, test_d} <= 3'b000;
        else       {test_m, test_s, test_d} <= {TEST, test_m, test_s};

    wire test_change = test_s ^ test_d;

    // frame counter and setting, running while in test mode
    logic [6:0] cyc;       // cycle within the frame, 0 .. smpl_cyc + 1
    logic [1:0] setting;   // 0: 50 MHz, 1: 100, 2: 200, 3: 400 (the RATE code)
    logic [1:0] hold;      // cycles left with PEN forced low after a TEST change

    // divide ratio N = 8 >> setting: 8 pulses in 8N cycles; SMPL 7N cycles after the first
    // slot plus SMPL_LEAD; frames of 69, 41, 27 and 20 cycles
    logic [6:0] n_div, pen_len, smpl_cyc, last_cyc;
    always_comb begin
        n_div    = 7'd8 >> setting;
        pen_len  = n_div << 3;
        smpl_cyc = 7'(SMPL_LEAD) + 7'd7 * n_div;
        last_cyc = smpl_cyc + 7'd1;
    end

    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN) begin
            cyc     <= '0;
            setting <= 2'd0;
            hold    <= 2'd0;
            RATE    <= 2'd0;
            PEN     <= 1'b0;
            DRST    <= 1'b0;
            SMPL    <= 1'b0;
            TEST_S  <= 1'b0;
        end else if (test_change) begin
            // any change of mode: PEN low now, RATE held for 2 more cycles, restart at 50 MHz
            cyc     <= '0;
            setting <= 2'd0;
            hold    <= 2'd2;
            PEN     <= 1'b0;
            DRST    <= 1'b0;
            SMPL    <= 1'b0;
        end else if (hold != 2'd0) begin
            // PEN was already low at this rise, so no pulse fires on it and DATA's OR may move
            hold    <= hold - 2'd1;
            PEN     <= 1'b0;
            TEST_S  <= test_s;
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
            cyc  <= (cyc == last_cyc) ? '0 : cyc + 7'd1;
            if (cyc == last_cyc)
                setting <= setting + 2'd1;
            if (cyc == 7'd2)
                RATE <= setting;
            DRST <= (cyc == 7'd2);
            PEN  <= (cyc >= 7'd3) && (cyc < 7'd3 + pen_len);
            SMPL <= (cyc == smpl_cyc);
        end
    end

endmodule
