* Level-1 stand-ins for the on-current run of the hand calculation tests.
* Sizes are in um, as in the kit's subcircuits.

.model stand_in_n nmos level=1 vto=0.45 kp=60u lambda=0.05 tnom=25
.model stand_in_p pmos level=1 vto=-0.45 kp=20u lambda=0.05 tnom=25

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
M1 d g s b stand_in_n w={w * 1e-6} l={l * 1e-6}
.ends

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
M1 d g s b stand_in_p w={w * 1e-6} l={l * 1e-6}
.ends
