// INV_1.v  written by muster.views.verilog from the cell topology and Liberty
`timescale 1ns/1ps

module INV_1 (A, Y);
    input A;
    output Y;
    assign Y = !A;

    // muster_typ_1p20V_25C at input slew 0.1 ns and load 0.01 pF
    specify
        (A => Y) = (0.0804, 0.0749);
    endspecify
endmodule
