* Stand-in model library whose short nfet bin lacks xpart

.lib tt
.param corner_factor=1
.include parameters.spice
.include devices_no_xpart.spice
.endl tt
