* two devices cut down from the kit's layout of models_fet.spice, for the bin parser
.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8_lvt  d g s b plowvt_model l = {l} w = {w} nf = {nf}
.ends sky130_fd_pr__pfet_01v8_lvt
.subckt  sky130_fd_pr__nfet_03v3_nvt  d g s b  mult=1
Msky130_fd_pr__nfet_03v3_nvt  d g s b ntvnative_model l = {l} w = {w}
.ends sky130_fd_pr__nfet_03v3_nvt
.model plowvt_model.1 pmos
+ level = 54 lmin = 3.5E-7 lmax = 5E-7 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5 rdswmin = 0
.model plowvt_model.2 pmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5
.model ntvnative_model.1 nmos
+ level = 54 lmin = 5E-7 lmax = 6E-7 wmin = 4.2E-7
+ wmax = 7E-7
.model unbinned_model.1 nmos
+ level = 54 version = 4.5
