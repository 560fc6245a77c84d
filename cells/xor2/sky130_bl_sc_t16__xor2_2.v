// Sum cell, S = H ^ C, for either polarity of the carry.
`timescale 1ns / 1ps
`celldefine
module sky130_bl_sc_t16__xor2_2 (
    output S,
    input  H,
    input  C
`ifdef USE_POWER_PINS
    ,
    inout  VDD,
    inout  VSS
`endif
);
    xor (S, H, C);
endmodule
`endcelldefine
