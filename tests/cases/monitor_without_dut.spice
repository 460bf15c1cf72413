* the DUT's gate is on a net of another name
.subckt no_dut vdd vss ms en_b stress_b vout
Xdut d g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
rdiode d g 1
isink d vss 200n
evout vout vss vdd d 1
rms ms vss 1meg
ren en_b vss 1meg
rstress stress_b vss 1meg
.ends no_dut
