# Made-up result in the format of study/balance.tcl
cell gray_aoi_2
corner ss
arcs {
    gu_gn_pu0_gl0 {rise 70.3 fall 100.3}
}
