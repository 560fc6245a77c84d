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
        if (!PU & !GL) (GU => GN) = (0.05982, 0.07295);
        if (!PU & GL) (GU => GN) = (0.07033, 0.07371);
        if (PU & !GL) (GU => GN) = (0.07990, 0.07411);
        (GU => GN) = (0.07990, 0.07411);
        if (!GU & GL) (PU => GN) = (0.09067, 0.08027);
        (PU => GN) = (0.09067, 0.08027);
        if (!GU & PU) (GL => GN) = (0.09904, 0.08279);
        (GL => GN) = (0.09904, 0.08279);
        if (PL) (PU => PN) = (0.06428, 0.06019);
        (PU => PN) = (0.06428, 0.06019);
        if (PU) (PL => PN) = (0.07099, 0.06275);
        (PL => PN) = (0.07099, 0.06275);
    endspecify
endmodule
`endcelldefine
