* Stand-in model library whose pfet bin lacks cgso

.lib tt
.param corner_factor=1
.include parameters.spice
.include devices_missing.spice
.endl tt
