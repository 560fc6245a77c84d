* Stand-in xor2_2 whose every arc rises in 70 ps and falls in 60 ps, no models needed
.subckt sky130_bl_sc_t16__xor2_2 H C S VDD VSS
EH hcopy VSS H VSS 1
TH60 hcopy VSS h60 VSS Z0=50 TD=60p
RH60 h60 VSS 50
TH70 hcopy VSS h70 VSS Z0=50 TD=70p
RH70 h70 VSS 50
EC ccopy VSS C VSS 1
TC60 ccopy VSS c60 VSS Z0=50 TD=60p
RC60 c60 VSS 50
TC70 ccopy VSS c70 VSS Z0=50 TD=70p
RC70 c70 VSS 50
* Where S follows an input, the input's later copy leads its rising edge and
* its earlier copy its falling edge, and the other way round where S inverts
BCS cs VSS V = (1 - v(H, VSS)/v(VDD, VSS)) * min(v(c60), v(c70)) + v(H, VSS)/v(VDD, VSS) * max(v(c60), v(c70))
BS S VSS V = (1 - v(cs)/v(VDD, VSS)) * min(v(h60), v(h70)) + v(cs)/v(VDD, VSS) * (v(VDD, VSS) - max(v(h60), v(h70)))
.ends
