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
endmodule
`endcelldefine
