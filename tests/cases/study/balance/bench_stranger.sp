* FO4 test bench of a cell with no netlist
VDD vdd 0 {vdd}
XDUT in y vdd 0 sky130_bl_sc_t16__demo_stranger_1
.end
