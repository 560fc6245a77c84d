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
endmodule
`endcelldefine
