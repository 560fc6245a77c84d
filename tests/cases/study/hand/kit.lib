* Stand-in model library for the hand calculation tests

.lib tt
.param corner_factor=1
.include parameters.spice
.include devices.spice
.endl tt
