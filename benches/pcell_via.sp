PCell via stacks, Kelvin resistance of each stack

* A force current of 100 uA keeps each force nfet well inside its linear
* region at ss, and the sense nfet carries no current.
vsupply en 0 {vdd}

xli1_met1 f1 s1 en 0 pcell_via_li1_met1
i1 0 f1 dc 100u

xmet1_met2 f2 s2 en 0 pcell_via_met1_met2
i2 0 f2 dc 100u

xli1_met2 f3 s3 en 0 pcell_via_li1_met2
i3 0 f3 dc 100u

.control
set num_threads=1
op
let li1_met1_ohm = (v(f1) - v(s1)) / 100u
let met1_met2_ohm = (v(f2) - v(s2)) / 100u
let li1_met2_ohm = (v(f3) - v(s3)) / 100u
print li1_met1_ohm met1_met2_ohm li1_met2_ohm
.endc

.end
