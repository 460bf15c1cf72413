* matched pair: gate offset at equal drain currents and equal drain voltages
* each side carries about what M2 or M5 carries in the extractor, 40 nA at tt 27 C, so the pair runs
* in weak inversion as the copies do
.param ibias = 40n
.param vdrain = 0.6

vdd vdd 0 {vdd}
vref dref 0 {vdrain}
xpair d1 d2 g1 g2 vdd vdd matched_pair

* each gate is driven by a high-gain loop that holds its drain at vdrain while the drain sources ibias
i1 d1 0 {ibias}
i2 d2 0 {ibias}
e1 g1 0 d1 dref 1e4
e2 g2 0 d2 dref 1e4
.nodeset v(g1) = 0.5 v(g2) = 0.5

.control
op
let offset_mv = abs(v(g1) - v(g2)) * 1000
print offset_mv
.endc
.end
