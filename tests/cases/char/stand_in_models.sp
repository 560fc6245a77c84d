* Level-1 stand-ins for the sky130 transistors, so that char/ runs in tests
* without the kit. Sizes are in um, as in the kit's subcircuits. The resistor
* across each channel stands in for leakage, which level 1 does not have.

.model stand_in_n nmos level=1 vto=0.45 kp=60u lambda=0.05 tox=4n cgso=0.3n cgdo=0.3n cj=1m
.model stand_in_p pmos level=1 vto=-0.45 kp=25u lambda=0.05 tox=4n cgso=0.3n cgdo=0.3n cj=1m

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
M1 d g s b stand_in_n w={w * 1e-6} l={l * 1e-6} ad={ad * 1e-12} as={as * 1e-12}
R1 d s 1e11
.ends

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
M1 d g s b stand_in_p w={w * 1e-6} l={l * 1e-6} ad={ad * 1e-12} as={as * 1e-12}
R1 d s 1e11
.ends
