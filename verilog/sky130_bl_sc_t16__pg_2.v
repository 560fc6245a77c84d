// Written by char/specify.tcl from sky130_bl_sc_t16__tt_025C_1v80.lib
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
    // Path delays: Liberty entries at 0.10000 ns input transition (index_1 entry 4 of 7)
    // and 0.025000 pF load (index_2 entry 4 of 7)
    specify
        if (B) (A => GN) = (0.07002, 0.06443);
        (A => GN) = (0.07002, 0.06443);
        if (A) (B => GN) = (0.06335, 0.06147);
        (B => GN) = (0.06335, 0.06147);
        if (!B) (A => PN) = (0.08235, 0.07710);
        (A => PN) = (0.08235, 0.07710);
        if (!A) (B => PN) = (0.06888, 0.06358);
        (B => PN) = (0.06888, 0.06358);
        if (!B) (A => H) = (0.13085, 0.14704);
        if (B) (A => H) = (0.10092, 0.08687);
        (A => H) = (0.13085, 0.14704);
        if (!A) (B => H) = (0.11916, 0.13200);
        if (A) (B => H) = (0.09370, 0.08379);
        (B => H) = (0.11916, 0.13200);
    endspecify
endmodule
`endcelldefine
