// DDFF_ELM_NAND2.v  written by muster.views.verilog from the cell topology and Liberty
`timescale 1ns/1ps

module DDFF_ELM_NAND2 (A, B, CLK, QN);
    input A;
    input B;
    input CLK;
    output QN;
    reg IQ;
    wire IQN = !IQ;
    always @(posedge CLK)
        IQ <= A&B;
    assign QN = IQN;
endmodule
