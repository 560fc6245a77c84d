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
        if (!PUN & GLN) (GUN => G) = (0.07413, 0.06628);
        if (PUN & !GLN) (GUN => G) = (0.07539, 0.08287);
        if (PUN & GLN) (GUN => G) = (0.07375, 0.05810);
        (GUN => G) = (0.07539, 0.08287);
        if (GUN & !GLN) (PUN => G) = (0.09799, 0.09137);
        (PUN => G) = (0.09799, 0.09137);
        if (GUN & !PUN) (GLN => G) = (0.08452, 0.07627);
        (GLN => G) = (0.08452, 0.07627);
        if (!PLN) (PUN => P) = (0.08195, 0.07872);
        (PUN => P) = (0.08195, 0.07872);
        if (!PUN) (PLN => P) = (0.06854, 0.06470);
        (PLN => P) = (0.06854, 0.06470);
    endspecify
endmodule
`endcelldefine
