// Written by char/specify.tcl from sky130_bl_sc_t16__tt_025C_1v80.lib
// Sum cell, S = !(H ^ C), for either polarity of the carry.
`timescale 1ns / 1ps
`celldefine
module sky130_bl_sc_t16__xnor2_2 (
    output S,
    input  H,
    input  C
`ifdef USE_POWER_PINS
    ,
    inout  VDD,
    inout  VSS
`endif
);
    xnor (S, H, C);
    // Path delays: Liberty entries at 0.10000 ns input transition (index_1 entry 4 of 7)
    // and 0.025000 pF load (index_2 entry 4 of 7)
    specify
        if (!C) (H => S) = (0.09828, 0.09148);
        if (C) (H => S) = (0.13339, 0.13662);
        (H => S) = (0.13339, 0.13662);
        if (!H) (C => S) = (0.08497, 0.07791);
        if (H) (C => S) = (0.12871, 0.13407);
        (C => S) = (0.12871, 0.13407);
    endspecify
endmodule
`endcelldefine
