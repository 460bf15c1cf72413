* stacked cascode: output resistance against a lone device of the lower device's size at the same current
.param ibias = 1u
.param vout = 0.6
.param vcascode = 0.2

vdd vdd 0 {vdd}

* both gates come from a bench diode that carries ibias; the cascode gate sits vcascode above it
ibias vdd g {ibias}
xdiode g g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1
bcascode gc 0 v = v(g) + {vcascode}

* one output source drives both drains, and a sense source in each reads its current
vout out 0 dc {vout} ac 1
vcascode_sense out dcascode 0
vlone_sense out dlone 0
xcascode dcascode gc g 0 0 stacked_cascode
xlone dlone g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1

.control
ac lin 1 1 1
let boost = real(i(vlone_sense)) / real(i(vcascode_sense))
print boost
.endc
.end
