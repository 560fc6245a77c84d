// Written by char/specify.tcl from sky130_bl_sc_t16__tt_025C_1v80.lib
// Inverter of one unit drive.
`timescale 1ns / 1ps
`celldefine
module sky130_bl_sc_t16__inv_1 (
    output Y,
    input  A
`ifdef USE_POWER_PINS
    ,
    inout  VDD,
    inout  VSS
`endif
);
    not (Y, A);
    // Path delays: Liberty entries at 0.10000 ns input transition (index_1 entry 4 of 7)
    // and 0.025000 pF load (index_2 entry 4 of 7)
    specify
        (A => Y) = (0.09598, 0.09415);
    endspecify
endmodule
`endcelldefine
