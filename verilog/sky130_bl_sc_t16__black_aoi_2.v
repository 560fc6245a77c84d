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
        if (!PU & !GL) (GU => GN) = (0.06305, 0.07222);
        if (!PU & GL) (GU => GN) = (0.08539, 0.07333);
        if (PU & !GL) (GU => GN) = (0.07477, 0.07293);
        (GU => GN) = (0.08539, 0.07333);
        if (!GU & GL) (PU => GN) = (0.10527, 0.08091);
        (PU => GN) = (0.10527, 0.08091);
        if (!GU & PU) (GL => GN) = (0.09505, 0.07768);
        (GL => GN) = (0.09505, 0.07768);
        if (PL) (PU => PN) = (0.07046, 0.06233);
        (PU => PN) = (0.07046, 0.06233);
        if (PU) (PL => PN) = (0.06339, 0.05936);
        (PL => PN) = (0.06339, 0.05936);
    endspecify
endmodule
`endcelldefine
