// ==============================================================================
// core.v  Core block of the central muster cells
// ==============================================================================

`timescale 1ns/1ps

module core (
    input  wire       clk,
    input  wire       rn,
    input  wire       load,
    input  wire       load_d,
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       inv_in,
    output wire       chain_q,
    output wire [3:0] elff_qn,
    output wire [3:0] ddff_qn,
    output wire       inv_out
);

    localparam STAGES   = 16;
    localparam INVERTERS = 8;

    // --------------------------------------------------------------------------
    // ELFF_MUX2 shift chain
    // --------------------------------------------------------------------------

    // Q feeds the next stage's D0, load_d reaches every D1, and load selects it.
    wire [STAGES:0] chain;
    assign chain[0] = load_d;

    genvar i;
    generate
        for (i = 0; i < STAGES; i = i + 1) begin : stage
            ELFF_MUX2 flop (.D0(chain[i]), .D1(load_d), .S(load), .CLK(clk), .RN(rn), .Q(chain[i + 1]));
        end
    endgenerate

    assign chain_q = chain[STAGES];

    // --------------------------------------------------------------------------
    // NAND2 registers
    // --------------------------------------------------------------------------

    generate
        for (i = 0; i < 4; i = i + 1) begin : nand2
            ELFF_NAND2     elff (.A(a[i]), .B(b[i]), .CLK(clk), .RN(rn), .QN(elff_qn[i]));
            DDFF_ELM_NAND2 ddff (.A(a[i]), .B(b[i]), .CLK(clk), .QN(ddff_qn[i]));
        end
    endgenerate

    // --------------------------------------------------------------------------
    // Inverter chain
    // --------------------------------------------------------------------------

    wire [INVERTERS:0] ladder;
    assign ladder[0] = inv_in;

    generate
        for (i = 0; i < INVERTERS; i = i + 1) begin : inverter
            INV_1 gate (.A(ladder[i]), .Y(ladder[i + 1]));
        end
    endgenerate

    assign inv_out = ladder[INVERTERS];

endmodule
