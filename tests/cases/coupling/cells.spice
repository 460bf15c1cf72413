* two nets of the line and one of the top
vdrive pulse 0 1
vground vss 0 0
rload xline_tap1 0 1k
rramp xline_ramp2 0 1k
Cw0 pulse xline_tap1 2e-15
Cw1 xline_ramp2 xline_tap1 1e-15
Cw2 vss xline_tap1 4e-15
Cw3 xline_ramp2 vss 3e-15
