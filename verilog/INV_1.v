// INV_1.v  written by muster.views.verilog from the cell topology
`timescale 1ns/1ps

module INV_1 (A, Y);
    input A;
    output Y;
    assign Y = !A;
endmodule
