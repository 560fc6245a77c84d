// Written by char/specify.tcl from sky130_bl_sc_t16__tt_025C_1v80.lib
// Black prefix cell, AOI21 with NAND2, both outputs inverted.
`timescale 1ns / 1ps
`celldefine
module sky130_bl_sc_t16__black_aoi_2 (
    output GN,
    output PN,
    input  GU,
    input  PU,
    input  GL,
    input  PL
`ifdef USE_POWER_PINS
    ,
    inout  VDD,
    inout  VSS
`endif
);
    wire carry;
    and (carry, PU, GL);
    nor (GN, GU, carry);
    nand (PN, PU, PL);
    // Path delays: Liberty entries at 0.10000 ns input transition (index_1 entry 4 of 7)
    // and 0.025000 pF load (index_2 entry 4 of 7)
    specify
        if (!PU & !GL) (GU => GN) = (0.05981, 0.07293);
        if (!PU & GL) (GU => GN) = (0.07031, 0.07369);
        if (PU & !GL) (GU => GN) = (0.07988, 0.07410);
        (GU => GN) = (0.07988, 0.07410);
        if (!GU & GL) (PU => GN) = (0.09068, 0.08025);
        (PU => GN) = (0.09068, 0.08025);
        if (!GU & PU) (GL => GN) = (0.09904, 0.08278);
        (GL => GN) = (0.09904, 0.08278);
        if (PL) (PU => PN) = (0.06427, 0.06017);
        (PU => PN) = (0.06427, 0.06017);
        if (PU) (PL => PN) = (0.07097, 0.06276);
        (PL => PN) = (0.07097, 0.06276);
    endspecify
endmodule
`endcelldefine
