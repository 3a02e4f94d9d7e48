// ELFF_NAND2.v  written by muster.views.verilog from the cell topology and Liberty
`timescale 1ns/1ps

module ELFF_NAND2 (A, B, CLK, RN, QN);
    input A;
    input B;
    input CLK;
    input RN;
    output QN;
    reg IQ;
    wire IQN = !IQ;
    always @(posedge CLK or negedge RN)
        if (!RN) IQ <= 1'b0;
        else IQ <= A&B;
    assign QN = IQN;
endmodule
