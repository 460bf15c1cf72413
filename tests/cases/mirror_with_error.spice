* ideal stand-in for the ratioed mirror: the input is 100 kOhm, and the output sinks gm times the input
* voltage, so that the output is 10 (1 + error) times the input when gm = 1e-4 (1 + error)
.subckt ratioed_mirror in out s b
rin in s 100k
gout out s in s {gm}
.ends ratioed_mirror
