# Made-up result in the format of study/balance.tcl
cell inv_1
corner ss
arcs {
    a_y {rise 55 fall 50}
}
