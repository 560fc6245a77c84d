# Made-up result in the format of study/balance.tcl
cell gray_aoi_2
corner ff_hot
arcs {
    gu_gn_pu0_gl0 {rise 52 fall 66.8}
    gu_gn_pu1_gl0 {rise 76.2 fall 67.8}
}
