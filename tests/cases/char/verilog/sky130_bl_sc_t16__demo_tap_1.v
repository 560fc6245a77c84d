// Made-up tap cell, with no logic, for the specify writer's tests.
`timescale 1ns / 1ps
`celldefine
module sky130_bl_sc_t16__demo_tap_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS
`endif
);
endmodule
`endcelldefine
