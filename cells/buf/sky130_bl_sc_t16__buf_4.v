// Buffer of 4 unit drives.
`timescale 1ns / 1ps
`celldefine
module sky130_bl_sc_t16__buf_4 (
    output X,
    input  A
`ifdef USE_POWER_PINS
    ,
    inout  VDD,
    inout  VSS
`endif
);
    buf (X, A);
endmodule
`endcelldefine
