* delay bench: echoes of a run, so that the study can be tried without a simulation
.include /elsewhere/header.spice
.include /elsewhere/cells.spice
.control
set noaskquit
op
echo point sweep 0 868 857
echo point sweep 10 876 865
echo point sweep 25 889 878
echo point sweep 40 902 890
echo point sweep 50 911 898
echo delay sweep 0 100
echo delay sweep 10 102
echo delay sweep 25 105
echo delay sweep 40 108
echo delay sweep 50 110
echo point supply 1.14 868 855
echo point supply 1.26 868 859
echo delay supply 1.14 101.2
echo delay supply 1.26 98.8
.endc
.end
