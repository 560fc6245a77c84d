// Made-up positive-edge D flip-flop for the specify writer's tests.
`timescale 1ns / 1ps
`celldefine
module sky130_bl_sc_t16__demo_dff_1 (
    output reg Q,
    input      D,
    input      CLK
`ifdef USE_POWER_PINS
    ,
    inout      VDD,
    inout      VSS
`endif
);
    always @(posedge CLK)
        Q <= D;
endmodule
`endcelldefine
