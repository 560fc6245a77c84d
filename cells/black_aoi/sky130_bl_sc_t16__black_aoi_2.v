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
endmodule
`endcelldefine
