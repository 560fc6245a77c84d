// Written by char/specify.tcl from sky130_bl_sc_t16__tt_025C_1v80.lib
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
    // Path delays: Liberty entries at 0.10000 ns input transition (index_1 entry 4 of 7)
    // and 0.025000 pF load (index_2 entry 4 of 7)
    specify
        if (!PUN & GLN) (GUN => G) = (0.07513, 0.08265);
        if (PUN & !GLN) (GUN => G) = (0.07387, 0.06607);
        if (PUN & GLN) (GUN => G) = (0.07349, 0.05795);
        (GUN => G) = (0.07513, 0.08265);
        if (GUN & !GLN) (PUN => G) = (0.08456, 0.07633);
        (PUN => G) = (0.08456, 0.07633);
        if (GUN & !PUN) (GLN => G) = (0.09743, 0.09087);
        (GLN => G) = (0.09743, 0.09087);
        if (!PLN) (PUN => P) = (0.07017, 0.06620);
        (PUN => P) = (0.07017, 0.06620);
        if (!PUN) (PLN => P) = (0.08309, 0.07979);
        (PLN => P) = (0.08309, 0.07979);
    endspecify
endmodule
`endcelldefine
