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
        if (!PUN & GLN) (GUN => G) = (0.07406, 0.06622);
        if (PUN & !GLN) (GUN => G) = (0.07531, 0.08281);
        if (PUN & GLN) (GUN => G) = (0.07368, 0.05806);
        (GUN => G) = (0.07531, 0.08281);
        if (GUN & !GLN) (PUN => G) = (0.09783, 0.09123);
        (PUN => G) = (0.09783, 0.09123);
        if (GUN & !PUN) (GLN => G) = (0.08442, 0.07619);
        (GLN => G) = (0.08442, 0.07619);
    endspecify
endmodule
`endcelldefine
