// Written by char/specify.tcl from sky130_bl_sc_t16__tt_025C_1v80.lib
// Gray prefix cell, AOI21 form with an inverted group generate.
`timescale 1ns / 1ps
`celldefine
module sky130_bl_sc_t16__gray_aoi_2 (
    output GN,
    input  GU,
    input  PU,
    input  GL
`ifdef USE_POWER_PINS
    ,
    inout  VDD,
    inout  VSS
`endif
);
    wire carry;
    and (carry, PU, GL);
    nor (GN, GU, carry);
    // Path delays: Liberty entries at 0.10000 ns input transition (index_1 entry 4 of 7)
    // and 0.025000 pF load (index_2 entry 4 of 7)
    specify
        if (!PU & !GL) (GU => GN) = (0.06299, 0.07215);
        if (!PU & GL) (GU => GN) = (0.08531, 0.07326);
        if (PU & !GL) (GU => GN) = (0.07469, 0.07286);
        (GU => GN) = (0.08531, 0.07326);
        if (!GU & GL) (PU => GN) = (0.10503, 0.08073);
        (PU => GN) = (0.10503, 0.08073);
        if (!GU & PU) (GL => GN) = (0.09492, 0.07759);
        (GL => GN) = (0.09492, 0.07759);
    endspecify
endmodule
`endcelldefine
