# Made-up result in the format of char/char.tcl
cell sky130_bl_sc_t16__demo_tap_1
corner tt
vdd 1.80
temp 25
pins {
}
leakage {
}
arcs {
}
