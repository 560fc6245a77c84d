# Made-up result in the format of study/balance.tcl
cell inv_1
corner ff_hot
arcs {
    a_y {rise 53 fall 50}
}
