// Bitwise PG cell with inverted generate and propagate and the true half sum.
`timescale 1ns / 1ps
`celldefine
module sky130_bl_sc_t16__pg_2 (
    output GN,
    output PN,
    output H,
    input  A,
    input  B
`ifdef USE_POWER_PINS
    ,
    inout  VDD,
    inout  VSS
`endif
);
    nand (GN, A, B);
    nor (PN, A, B);
    xor (H, A, B);
endmodule
`endcelldefine
