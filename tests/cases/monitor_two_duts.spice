* two pfet_01v8 devices with their gates on dut_gate
.subckt two_duts vdd vss ms en_b stress_b vout
Xdut d dut_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
Xtwin d2 dut_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
Xinner d dut_gate vout vdd vss ms en_b stress_b inner
.ends two_duts
.subckt inner d dut_gate vout vdd vss ms en_b stress_b
rdiode d dut_gate 1
isink d vss 200n
evout vout vss vdd d 1
rms ms vss 1meg
ren en_b vss 1meg
rstress stress_b vss 1meg
.ends inner
