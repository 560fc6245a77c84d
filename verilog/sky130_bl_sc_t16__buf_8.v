// Written by char/specify.tcl from sky130_bl_sc_t16__tt_025C_1v80.lib
// Buffer of 8 unit drives.
`timescale 1ns / 1ps
`celldefine
module sky130_bl_sc_t16__buf_8 (
    output X,
    input  A
`ifdef USE_POWER_PINS
    ,
    inout  VDD,
    inout  VSS
`endif
);
    buf (X, A);
    // Path delays: Liberty entries at 0.10000 ns input transition (index_1 entry 4 of 7)
    // and 0.025000 pF load (index_2 entry 4 of 7)
    specify
        (A => X) = (0.10180, 0.11016);
    endspecify
endmodule
`endcelldefine
