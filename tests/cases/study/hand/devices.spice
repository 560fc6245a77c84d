* Stand-in nfet and pfet subcircuits in the kit's layout

.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
+
.param l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0
+ nrd = {0.14/w}

Mn d g s b nmodel l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nf = {nf}

* Long devices, with values far from the short bin
.model nmodel.1 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-5 wmin = 5E-7 wmax = 1E-4
+ epsrox = 3.9 toxe = 1E-8 dlc = 0 dwc = 0
+ cgso = 1E-9 cgdo = 1E-9 cf = 0 xpart = 1 permod = 1 tnom = 25
+ cjs = 5E-3 mjs = 0.5 pbs = 0.9 tcj = 0 tpb = 0
+ cjsws = 0 mjsws = 0 pbsws = 1 tcjsw = 0 tpbsw = 0
+ cjswgs = 0 mjswgs = 0 pbswgs = 1 tcjswg = 0 tpbswg = 0

.model nmodel.2 nmos
+ level = 54 lmin = 1E-7 lmax = 1E-6 wmin = 5E-7 wmax = 1E-4
+ epsrox = 3.9 toxe = {3.9E-9*tox_ratio} dlc = 1E-8 dwc = 0
+ cgso = 2E-10 cgdo = 2E-10 cf = 1E-11 xpart = 0 permod = 1 tnom = 35
+ cjs = {cj_n} mjs = 0.5 pbs = 0.9 tcj = 0.01 tpb = 0.01
+ cjsws = 1E-10 mjsws = 0 pbsws = 1 tcjsw = 0 tpbsw = 0
+ cjswgs = 2E-10 mjswgs = 1 pbswgs = 1.8 tcjswg = 0 tpbswg = 0
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b mult=1
.param l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0
Mp d g s b pmodel l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nf = {nf}

.model pmodel.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 1E-6 wmax = 1E-4
+ epsrox = 3.9 toxe = 3.9E-9 dlc = 0 dwc = 0
+ cgso = 1E-10 cgdo = 3E-10 cf = 0 xpart = 0.5 permod = 1 tnom = 25
+ cjs = 5E-4 cjd = 9E-4 mjs = 0 pbs = 0.8 tcj = 0.01 tpb = 0
+ cjsws = 0 mjsws = 0.3 pbsws = 0.7 tcjsw = 0 tpbsw = 0
+ cjswgs = 0 mjswgs = 0.9 pbswgs = 1.4 tcjswg = 0 tpbswg = 0
.ends sky130_fd_pr__pfet_01v8
