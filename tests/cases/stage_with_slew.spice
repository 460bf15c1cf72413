* ideal stand-in for the starved inverter: the output slews at gain times (v(vbn) - knee) to the power
* order, and stops at the rails; with order 2 and a knee inside the sweep the delay falls again
.subckt starved_inverter in out vbp vbn top vdd vss
bslew vss out i = {gain} * pow(abs(v(vbn) - {knee}), {order}) * (v(in) < v(top) / 2 ? (v(out) < v(top) ? 1 : 0) : (v(out) > v(vss) ? -1 : 0))
cout out vss 5f
.ends starved_inverter
