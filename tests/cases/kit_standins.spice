* ideal stand-ins for the two kit devices that the cascode and stage benches place: each sinks gm per volt
* of gate drive and gds per volt of drain voltage
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 nf=1
gchannel d s cur = {gm} * v(g, s) + {gds} * v(d, s)
.ends sky130_fd_pr__nfet_01v8_lvt
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 nf=1
gchannel s d cur = {gm} * v(s, g) + {gds} * v(s, d)
.ends sky130_fd_pr__pfet_01v8_lvt
