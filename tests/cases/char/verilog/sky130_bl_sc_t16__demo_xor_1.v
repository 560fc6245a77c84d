// Made-up XOR2 for the specify writer's tests.
`timescale 1ns / 1ps
`celldefine
module sky130_bl_sc_t16__demo_xor_1 (
    output Y,
    input  A,
    input  B
`ifdef USE_POWER_PINS
    ,
    inout  VDD,
    inout  VSS
`endif
);
    xor (Y, A, B);
endmodule
`endcelldefine
