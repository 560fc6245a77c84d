// Filler of 8 sites, with no logic.
`timescale 1ns / 1ps
`celldefine
module sky130_bl_sc_t16__fill_8 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS
`endif
);
endmodule
`endcelldefine
