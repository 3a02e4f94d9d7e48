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

    // muster_typ_1p20V_25C: paths at input slew 0.05 ns (CLK) or 0.1 ns (RN) and load
    // 0.01 pF, checks at 0.0186 ns on both pins, pulse widths at the widest entry
    specify
        (CLK => QN) = (0.7306, 0.3561);
        (RN => QN) = (0.5900, 0.5900);
        $hold(posedge CLK, A, 0.2531);
        $setup(A, posedge CLK, -0.0469);
        $hold(posedge CLK, B, 0.2469);
        $setup(B, posedge CLK, -0.0406);
        $width(posedge CLK, 0.7688);
        $width(negedge CLK, 0.5180);
        $recovery(posedge RN, posedge CLK, 0.2016);
        $removal(posedge RN, posedge CLK, -0.1375);
        $width(negedge RN, 1.7771);
    endspecify
endmodule
