// Gray prefix cell, OAI21 form on inverted inputs with a true group generate.
`timescale 1ns / 1ps
`celldefine
module sky130_bl_sc_t16__gray_oai_2 (
    output G,
    input  GUN,
    input  PUN,
    input  GLN
`ifdef USE_POWER_PINS
    ,
    inout  VDD,
    inout  VSS
`endif
);
    wire carry_n;
    or (carry_n, PUN, GLN);
    nand (G, GUN, carry_n);
endmodule
`endcelldefine
