// Written by char/specify.tcl from sky130_bl_sc_t16__tt_025C_1v80.lib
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
    // Path delays: Liberty entries at 0.10000 ns input transition (index_1 entry 4 of 7)
    // and 0.025000 pF load (index_2 entry 4 of 7)
    // Setup and hold: entries at 0.10000 ns clock transition (index_1 entry 2 of 3)
    // and 0.10000 ns data transition (index_2 entry 2 of 3)
    specify
        (posedge CLK => (Q : D)) = (0.18458, 0.18966);
        $setup(posedge D, posedge CLK, -0.01367);
        $setup(negedge D, posedge CLK, 0.09033);
        $hold(posedge CLK, posedge D, 0.04150);
        $hold(posedge CLK, negedge D, -0.08838);
    endspecify
endmodule
`endcelldefine
