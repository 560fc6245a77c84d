// Written by char/specify.tcl from sky130_bl_sc_t16__tt_025C_1v80.lib
// Tie cell holding HI at one and LO at zero.
`timescale 1ns / 1ps
`celldefine
module sky130_bl_sc_t16__tie_1 (
    output HI,
    output LO
`ifdef USE_POWER_PINS
    ,
    inout  VDD,
    inout  VSS
`endif
);
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
`endcelldefine
