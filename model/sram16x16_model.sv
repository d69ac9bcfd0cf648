// sram16x16 macro, sequencer RTL around the real-number array

`timescale 1ns/1ps

module sram16x16_model (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic [2:0]  TRIM,
    output logic [15:0] Q
);

    logic SAE, PRE_N, WL_EN, RD, WEN;
    logic [3:0] A_Q;
    logic [15:0] D_Q;

    sequencer sequencer (
        .CLK(CLK), .RST_N(RST_N), .EN(EN), .WE(WE), .A(A), .D(D), .SAE(SAE),
        .PRE_N(PRE_N), .WL_EN(WL_EN), .RD(RD), .WEN(WEN), .A_Q(A_Q), .D_Q(D_Q)
    );

    sram_core core (
        .PRE_N(PRE_N), .WL_EN(WL_EN), .RD(RD), .WEN(WEN), .A_Q(A_Q), .D_Q(D_Q), .TRIM(TRIM),
        .SAE(SAE), .Q(Q)
    );

endmodule
