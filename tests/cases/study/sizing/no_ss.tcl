# Test case: a variant result without its ss runs
cell gray_aoi_2
name n0.84_p2.16_nmos2_pmos4
commit 0000000
sizes {wn 0.84 wp 2.16 gu_nmos {1 12} gu_pmos all}
width 5.98
corners {tt {gl_gn_gu0_pu1 {rise 85.8 fall 74.0}} ff {gl_gn_gu0_pu1 {rise 60.1 fall 50.2}} ff_hot {gl_gn_gu0_pu1 {rise 66.3 fall 55.0}}}
