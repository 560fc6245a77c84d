* Stand-in cell for the deck tests
.subckt sky130_bl_sc_t16__demo_nand_1 A B Y VDD VSS
R1 A Y 1k
R2 B Y 1k
.ends
