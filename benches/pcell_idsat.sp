PCell test devices, saturation current at |Vgs| = |Vds| = vdd

vsupply vdd 0 {vdd}

* NFET: gate and drain at vdd, source and guard ring at 0
vn_drain n_drain 0 {vdd}
xn n_drain vdd 0 0 pcell_nfet_guarded

* NFET with horizontal gates: both gates and the drain at vdd, source and tap at 0
vh_drain h_drain 0 {vdd}
xh h_drain vdd vdd 0 0 pcell_nfet_horizontal

* PFET: source and well at vdd, gate and drain at 0
vp_drain p_drain 0 0
xp p_drain 0 vdd vdd pcell_pfet_4f

.control
set num_threads=1
op
let nfet_idsat = -i(vn_drain) * 1e6
let horizontal_idsat = -i(vh_drain) * 1e6
let pfet_idsat = i(vp_drain) * 1e6
print nfet_idsat horizontal_idsat pfet_idsat
.endc

.end
