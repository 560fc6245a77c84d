# Made-up result in the format of study/balance.tcl
cell inv_1
corner ff
arcs {
    a_y {rise 50 fall 56}
}
