# Made-up result in the format of study/balance.tcl
cell gray_aoi_2
corner ff_hot
arcs {
    gu_gn_pu0_gl0 {rise 45 fall 60}
    gu_gn_pu1_gl0 {rise 61 fall 57}
}
