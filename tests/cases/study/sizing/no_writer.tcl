cell gray_aoi_2
name n0.84_p2.16_nmos2_pmos4
