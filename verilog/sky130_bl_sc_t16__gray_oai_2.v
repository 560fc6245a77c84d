// Written by char/specify.tcl from sky130_bl_sc_t16__tt_025C_1v80.lib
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
    // Path delays: Liberty entries at 0.10000 ns input transition (index_1 entry 4 of 7)
    // and 0.025000 pF load (index_2 entry 4 of 7)
    specify
        if (!PUN & GLN) (GUN => G) = (0.07510, 0.08261);
        if (PUN & !GLN) (GUN => G) = (0.07383, 0.06604);
        if (PUN & GLN) (GUN => G) = (0.07346, 0.05792);
        (GUN => G) = (0.07510, 0.08261);
        if (GUN & !GLN) (PUN => G) = (0.08445, 0.07626);
        (PUN => G) = (0.08445, 0.07626);
        if (GUN & !PUN) (GLN => G) = (0.09739, 0.09083);
        (GLN => G) = (0.09739, 0.09083);
    endspecify
endmodule
`endcelldefine
