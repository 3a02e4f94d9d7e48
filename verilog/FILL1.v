// FILL1.v  written by muster.views.verilog from the cell topology and Liberty
`timescale 1ns/1ps

module FILL1 ();
endmodule
