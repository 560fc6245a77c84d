// Made-up AOI21 for the specify writer's tests.
`timescale 1ns / 1ps
`celldefine
module sky130_bl_sc_t16__demo_aoi_1 (
    output Y,
    input  A,
    input  B,
    input  C
`ifdef USE_POWER_PINS
    ,
    inout  VDD,
    inout  VSS
`endif
);
    wire carry;
    and (carry, B, C);
    nor (Y, A, carry);
endmodule
`endcelldefine
