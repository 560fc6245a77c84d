# Made-up result in the format of char/char.tcl
cell sky130_bl_sc_t16__demo_tie_1
corner tt
vdd 1.80
temp 25
pins {
    HI {direction output function 1 max_capacitance 0.2}
    LO {direction output function 0 max_capacitance 0.2}
}
leakage {
}
cell_leakage 0.0125
arcs {
}
