// Positive-edge D flip-flop, true single-phase clock.
`timescale 1ns / 1ps
`celldefine
module sky130_bl_sc_t16__dff_tspc_2 (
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
