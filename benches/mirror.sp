* ratioed mirror: output current against ratio times the input, output drain held at the input voltage
* the input carries about Q3's current in the extractor, 0.7 uA at tt 27 C
.param iin = 0.7u
.param ratio = 10

vdd vdd 0 {vdd}
xmirror in out 0 0 ratioed_mirror
iin vdd in {iin}

* the output drain follows the input node through a unity buffer, and vsense reads the output current
eout copy 0 in 0 1
vsense copy out 0
bratio measured 0 v = i(vsense) / (ratio * iin)

.control
op
let ratio_error_pct = abs(v(measured) - 1) * 100
print ratio_error_pct
.endc
.end
