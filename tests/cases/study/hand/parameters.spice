* Global parameters of the stand-in model library

.option scale=1.0u

.param tox_nominal = 3.9e-9
.param tox_corner = {tox_nominal+corner_factor*0.0} + 0*AGAUSS(0,1e-10,1)
+ tox_ratio = {tox_corner/tox_nominal}
.param cj_n = {1.0e-3*tox_ratio} ; area junction of the nfet
