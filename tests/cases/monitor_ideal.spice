* a monitor whose vout is the DUT's Vsg at its criterion current, through an ideal buffer
.subckt ideal_monitor vdd vss ms en_b stress_b vout
Xdut d dut_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
rdiode d dut_gate 1
isink d vss 200n
evout vout vss vdd d 1
rms ms vss 1meg
ren en_b vss 1meg
rstress stress_b vss 1meg
.ends ideal_monitor
