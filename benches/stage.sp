* starved inverter stage: delay from input to output as the control current falls over five steps
.param icontrol = 8u

vdd vdd 0 {vdd}

* the control current runs through bench diodes of the starving devices' size
inbias vdd vbn {icontrol}
xndiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
ipbias vbp 0 {icontrol}
xpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1

* the stage drives a second stage and 20 fF, as in the delay line
vin in 0 pulse(0 {vdd} 1n 50p 50p 20n 40n)
xstage in out vbp vbn vdd vdd 0 starved_inverter
xnext out out2 vbp vbn vdd vdd 0 starved_inverter
cload out 0 20f

.control
op
let half = v(vdd) / 2
set half = "$&half"
set monotonic = 1
set previous = 0
set measured = 1
foreach current 8u 5.6u 4u 2.8u 2u
  alter inbias dc = $current
  alter ipbias dc = $current
  tran 5p 42n
  * a measure that finds no crossing leaves its -1, and the run then prints no figure
  let fall_s = -1
  let rise_s = -1
  meas tran fall_s trig v(in) val=$half rise=1 targ v(out) val=$half fall=1
  meas tran rise_s trig v(in) val=$half fall=1 targ v(out) val=$half rise=1
  if fall_s < 0 or rise_s < 0
    set measured = 0
  end
  let delay_ns = (fall_s + rise_s) / 2 * 1e9
  echo control $current delay $&delay_ns ns
  if delay_ns <= $previous
    set monotonic = 0
  end
  set previous = "$&delay_ns"
end
if $measured
  echo monotonic = $monotonic
else
  echo the stage did not switch at every step
end
.endc
.end
