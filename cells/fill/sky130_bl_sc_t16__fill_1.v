// Filler of 1 site, with no logic.
`timescale 1ns / 1ps
`celldefine
module sky130_bl_sc_t16__fill_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS
`endif
);
endmodule
`endcelldefine
