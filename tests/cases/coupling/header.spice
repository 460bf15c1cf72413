* ss_m40
.temp -40
.param vdd=1.2
