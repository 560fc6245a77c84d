* FO4 test bench of sky130_bl_sc_t16__demo_nand_1

.csparam half={vdd/2}
VDD vdd 0 {vdd}
VIN in 0 PULSE(0 {vdd} 0.2n 50p 50p 1n 2n)
X0 in a vdd 0 sky130_bl_sc_t16__inv_1
XDUT a vdd y vdd 0 sky130_bl_sc_t16__demo_nand_1
XL1 y l1 vdd 0 sky130_bl_sc_t16__inv_1
XL2 y l2 vdd 0 sky130_bl_sc_t16__inv_1 m=1
.control
tran 1p 2.2n
.endc
.end
