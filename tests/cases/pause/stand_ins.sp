* Behavioural stand-ins for the cells of the clock-pause bench

.subckt sky130_bl_sc_t16__inv_4 A Y VDD VSS
E1 n VSS VDD A 1
R1 n Y 1k
C1 Y VSS 5f
.ends

* A master-slave flop as in the FO4 stand-ins, with no delay. Each clock
* phase charges its own capacitor at 1 V/us from its first edge on, and
* empties the other one within picoseconds. Once the phase has lasted
* pause_PHASE_LEVEL for the stored level, Q goes to the other rail, linearly
* over 10 ns centred on that moment, so it passes half the supply exactly
* then. From q_low_from (q_mid_from) on, Q is held low (at half the supply).
.subckt sky130_bl_sc_t16__dff_tspc_2 D CLK Q VDD VSS
BPHASE phase VSS V = v(CLK, VSS) / v(VDD, VSS)
BMASTER VSS master I = (v(phase) < 0.2) ? (v(D, VSS) - v(master, VSS)) / 1k : 0
CMASTER master VSS 1f
RMASTER master VSS 1e12
BSLAVE VSS slave I = (v(phase) > 0.8) ? (v(blend, VSS) - v(slave, VSS)) / 1k : 0
CSLAVE slave VSS 1f
RSLAVE slave VSS 1e12
BBLEND blend VSS V = min(1, max(0, 2*v(phase) - 0.5)) * v(master, VSS) + (1 - min(1, max(0, 2*v(phase) - 0.5))) * v(slave, VSS)

* phase ages, one volt per microsecond
BHIGH VSS high_age I = (v(phase) > 0.5) ? 1u : -v(high_age, VSS) / 10
CHIGH high_age VSS 1p
BLOW VSS low_age I = (v(phase) <= 0.5) ? 1u : -v(low_age, VSS) / 10
CLOW low_age VSS 1p

BLIMIT limit VSS V = (v(phase) > 0.5) ? ((v(blend, VSS) > v(VDD, VSS)/2) ? {pause_high1} : {pause_high0}) : ((v(blend, VSS) > v(VDD, VSS)/2) ? {pause_low1} : {pause_low0})
BAGE age VSS V = (v(phase) > 0.5) ? v(high_age, VSS) * 1e-6 : v(low_age, VSS) * 1e-6
BLOST lost VSS V = min(1, max(0, 0.5 + (v(age, VSS) - v(limit, VSS)) / 10n))
BQ Q VSS V = (time >= {q_mid_from}) ? v(VDD, VSS)/2 : (time >= {q_low_from}) ? 0 : v(blend, VSS) + (v(VDD, VSS) - 2*v(blend, VSS)) * v(lost, VSS)
.ends
