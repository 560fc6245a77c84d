// Black prefix cell, OAI21 with NOR2 on inverted inputs, both outputs true.
`timescale 1ns / 1ps
`celldefine
module sky130_bl_sc_t16__black_oai_2 (
    output G,
    output P,
    input  GUN,
    input  PUN,
    input  GLN,
    input  PLN
`ifdef USE_POWER_PINS
    ,
    inout  VDD,
    inout  VSS
`endif
);
    wire carry_n;
    or (carry_n, PUN, GLN);
    nand (G, GUN, carry_n);
    nor (P, PUN, PLN);
endmodule
`endcelldefine
