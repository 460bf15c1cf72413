* the extractor's copies folded into four fingers each, with a dummy at each end of both rows
.subckt copies_folded dut_gate dut_drain vout meas_b vdd vss
Xextractor dut_gate dut_drain vout meas_b vdd vss extractor_folded
.ends copies_folded

.subckt extractor_folded dut_gate dut_drain vout meas_b vdd vss
Xm1 dut_drain dut_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
Xcut_m2_0 s2 meas_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1
Xcut_m2_1 s2 meas_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1
Xcut_m2_2 s2 meas_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1
Xcut_m2_3 s2 meas_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1
Xcut_m2_4 s2 meas_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1
Xcut_m2_5 s2 meas_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1
Xcut_m2_6 s2 meas_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1
Xcut_m2_7 s2 meas_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1
Xdummy_m2_left s2 dut_drain s2 vdd sky130_fd_pr__pfet_01v8 w=5.75 l=0.35 nf=1
Xm2_0 vout dut_drain s2 vdd sky130_fd_pr__pfet_01v8 w=5.75 l=0.35 nf=1
Xm5_0 vout dut_drain s2 vdd sky130_fd_pr__pfet_01v8 w=5.75 l=0.35 nf=1
Xm2_1 vout dut_drain s2 vdd sky130_fd_pr__pfet_01v8 w=5.75 l=0.35 nf=1
Xm5_1 vout dut_drain s2 vdd sky130_fd_pr__pfet_01v8 w=5.75 l=0.35 nf=1
Xm2_2 vout dut_drain s2 vdd sky130_fd_pr__pfet_01v8 w=5.75 l=0.35 nf=1
Xm5_2 vout dut_drain s2 vdd sky130_fd_pr__pfet_01v8 w=5.75 l=0.35 nf=1
Xm2_3 vout dut_drain s2 vdd sky130_fd_pr__pfet_01v8 w=5.75 l=0.35 nf=1
Xm5_3 vout dut_drain s2 vdd sky130_fd_pr__pfet_01v8 w=5.75 l=0.35 nf=1
Xdummy_m2_right s2 dut_drain s2 vdd sky130_fd_pr__pfet_01v8 w=5.75 l=0.35 nf=1
Xdummy_m3_left vout vss vout vout sky130_fd_pr__pfet_01v8 w=5.75 l=0.35 nf=1
Xm3_0 vss vss vout vout sky130_fd_pr__pfet_01v8 w=5.75 l=0.35 nf=1
Xm4_0 vss vss vout vout sky130_fd_pr__pfet_01v8 w=5.75 l=0.35 nf=1
Xm3_1 vss vss vout vout sky130_fd_pr__pfet_01v8 w=5.75 l=0.35 nf=1
Xm4_1 vss vss vout vout sky130_fd_pr__pfet_01v8 w=5.75 l=0.35 nf=1
Xm3_2 vss vss vout vout sky130_fd_pr__pfet_01v8 w=5.75 l=0.35 nf=1
Xm4_2 vss vss vout vout sky130_fd_pr__pfet_01v8 w=5.75 l=0.35 nf=1
Xm3_3 vss vss vout vout sky130_fd_pr__pfet_01v8 w=5.75 l=0.35 nf=1
Xm4_3 vss vss vout vout sky130_fd_pr__pfet_01v8 w=5.75 l=0.35 nf=1
Xdummy_m3_right vout vss vout vout sky130_fd_pr__pfet_01v8 w=5.75 l=0.35 nf=1
Xoff_vout vout meas_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1
.ends extractor_folded
