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

    // muster_typ_1p20V_25C: paths at input slew 0.05 ns (CLK) and load
    // 0.01 pF, checks at 0.0186 ns on both pins, pulse widths at the widest entry
    specify
        (CLK => QN) = (0.7633, 0.3545);
        $hold(posedge CLK, A, 0.2156);
        $setup(A, posedge CLK, -0.0453);
        $hold(posedge CLK, B, 0.2172);
        $setup(B, posedge CLK, -0.0375);
        $width(posedge CLK, 0.7688);
        $width(negedge CLK, 0.7966);
    endspecify
endmodule
