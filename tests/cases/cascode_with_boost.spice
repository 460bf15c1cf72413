* ideal stand-in for the stacked cascode: the lone device's transconductance, and its output conductance
* divided by the parameter boost
.subckt stacked_cascode d gc g s b
gchannel d s cur = {gm} * v(g, s) + {gds} / {boost} * v(d, s)
.ends stacked_cascode
