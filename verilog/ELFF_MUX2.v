// ELFF_MUX2.v  written by muster.views.verilog from the cell topology and Liberty
`timescale 1ns/1ps

module ELFF_MUX2 (D0, D1, S, CLK, RN, Q);
    input D0;
    input D1;
    input S;
    input CLK;
    input RN;
    output Q;
    reg IQ;
    wire IQN = !IQ;
    always @(posedge CLK or negedge RN)
        if (!RN) IQ <= 1'b0;
        else IQ <= (S&D1)|(!S&D0);
    assign Q = IQ;

    // muster_typ_1p20V_25C: paths at input slew 0.05 ns (CLK) or 0.1 ns (RN) and load
    // 0.01 pF, checks at 0.0186 ns on both pins, pulse widths at the widest entry
    specify
        (CLK => Q) = (0.5340, 0.7609);
        (RN => Q) = (0.7034, 0.7034);
        $width(posedge CLK, 0.7966);
        $width(negedge CLK, 0.6852);
        $hold(posedge CLK, D0, 0.2687);
        $setup(D0, posedge CLK, -0.0797);
        $hold(posedge CLK, D1, 0.2656);
        $setup(D1, posedge CLK, -0.0734);
        $recovery(posedge RN, posedge CLK, 0.2344);
        $removal(posedge RN, posedge CLK, -0.1719);
        $width(negedge RN, 2.0286);
        $hold(posedge CLK, S, 0.2719);
        $setup(S, posedge CLK, -0.0031);
    endspecify
endmodule
