* ratioed mirror: output current against ratio times the input, output drain held at the input voltage
.param iin = 1u
.param ratio = 4

vdd vdd 0 {vdd}
xmirror in out 0 0 ratioed_mirror
iin vdd in {iin}

* the output drain follows the input node through a unity buffer, and vsense reads the output current
eout copy 0 in 0 1
vsense copy out 0
berror error 0 v = abs(i(vsense) / (ratio * iin) - 1) * 100

.control
op
let ratio_error_pct = v(error)
print ratio_error_pct
.endc
.end
