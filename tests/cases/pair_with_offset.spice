* ideal stand-in for the matched pair: each side sources 10 uA per volt of source-to-gate drive, and side 2
* sees its gate moved by the parameter offset
.subckt matched_pair d1 d2 g1 g2 s b
gside1 s d1 s g1 1e-5
gside2 s d2 s g2x 1e-5
voffset g2x g2 {offset}
.ends matched_pair
