* a two-level block whose gate area is 2 x 2 x 0.5 + 3 x 0.35 = 3.05 um2
.subckt half a b vss
Xn a b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
.ends half
.subckt delay_line a b vss
Xone a b vss half
Xtwo b a vss half
Xp a a b b sky130_fd_pr__pfet_01v8 w=3 l=0.35 nf=1
.ends delay_line
