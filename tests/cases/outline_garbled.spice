* a device without its length, a call to a cell that is not here and a stray line
.subckt delay_line a b vss
Xn a b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 nf=1
Xone a b vss nowhere
R1 a b 1k
.ends delay_line
