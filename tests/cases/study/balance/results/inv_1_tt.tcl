# Made-up result in the format of study/balance.tcl
cell inv_1
corner tt
arcs {
    a_y {rise 55 fall 50}
}
