* extractor_core, extracted by Magic
.subckt extractor_core dut_gate dut_drain vout nbias meas meas_b vdd vss
X0 s2 meas_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
X1 vout dut_drain s2 vdd sky130_fd_pr__pfet_01v8 w=5.75 l=0.35 nf=1 ad=1.6675 as=1.6675 pd=12.08 ps=12.08
X2 vss vss vout vout sky130_fd_pr__pfet_01v8 w=5.75 l=0.35 nf=1 ad=1.6675 as=1.6675 pd=12.08 ps=12.08
X3 dut_drain dut_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X4 dut_drain nbias bias_o6 vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.5 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
X5 vout meas_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw0 dut_drain vss 1.2e-15
Cw1 dut_gate vdd 0.8e-15
Cw2 vout vss 3.1e-15
.ends extractor_core
