# Test case: a variant result cut short
cell gray_aoi_2 name {n0.84
