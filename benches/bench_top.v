// ------------------------------------------------------------------------------------------------
// bench_top.v                sequencer and bench controller, one image
// ------------------------------------------------------------------------------------------------
// ngspice runs one Icarus image a deck: a second d_cosim instance saw no ports. The sequencer is
// the product's own rtl/seq.sv; the controller is the bench's, and the two meet only through the
// deck's pin drivers.

`timescale 1ns / 1ps

module bench_top #(
    parameter int          NBITS   = 1,
    parameter logic [63:0] PATTERN = 64'b1,
    parameter logic [1:0]  SET_RATE  = 2'b00,
    parameter int          RATIO   = 8,
    parameter int          LATENCY = 3,
    parameter int          START   = 0,
    parameter int          STEP_AT = 0,
    parameter logic [1:0]  STEP_RATE = 2'b00,
    parameter int          STEP2_AT = 0,
    parameter logic [1:0]  STEP2_RATE = 2'b00,
    parameter int          STEP3_AT = 0,
    parameter logic [1:0]  STEP3_RATE = 2'b00
) (
    input  wire       CLK,
    input  wire       RSTN,
    input  wire       TEST,
    input  wire [1:0] RATE_IN,
    input  wire       PEN_IN,
    output wire [1:0] C_RATE,
    output wire       C_PEN,
    output wire       C_DATA,
    output wire [1:0] RATE,
    output wire       PEN,
    output wire       DRST,
    output wire       SMPL,
    output wire       TEST_S
);
    seq u_seq (
        .CLK(CLK), .RSTN(RSTN), .TEST(TEST), .RATE_IN(RATE_IN), .PEN_IN(PEN_IN),
        .RATE(RATE), .PEN(PEN), .DRST(DRST), .SMPL(SMPL), .TEST_S(TEST_S)
    );

    ctrl #(
        .NBITS(NBITS), .PATTERN(PATTERN), .RATE(SET_RATE), .RATIO(RATIO), .LATENCY(LATENCY),
        .START(START), .STEP_AT(STEP_AT), .RATE2(STEP_RATE), .STEP2_AT(STEP2_AT),
        .RATE3(STEP2_RATE), .STEP3_AT(STEP3_AT), .RATE4(STEP3_RATE)
    ) u_ctrl (
        .CLK(CLK), .RATE_IN(C_RATE), .PEN_IN(C_PEN), .DATA(C_DATA)
    );
endmodule
