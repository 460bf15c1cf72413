#!/bin/sh
# One run of the monitor study: signoff sim of the benches through signoff/study.toml on the schematic of
# one variant, or with --extracted first among the options on its extracted monitor, whose spec/values.csv is
# kept as doc/runs/RUN/VARIANT.csv for boxwell.study_tables.
# usage: benches/study_run.sh RUN VARIANT "BENCH ..." [--extracted] [signoff sim options]
set -e
run=$1 variant=$2 benches=$3
shift 3
netlist=--schematic
if [ "$1" = "--extracted" ]; then
    netlist=
    shift
fi
mkdir -p doc/runs/$run build/study
log=build/study/$run.$variant.log
status=0
signoff sim signoff/study.toml $benches $netlist -D variant=$variant -D top=nbti_monitor_$variant "$@" \
    > $log || status=$?
# signoff sim exits 1 when a row misses its limit, which a candidate may do; a run that gave no value fails
if [ $status -gt 1 ] || grep -q "not measured" $log; then
    echo "$run $variant: signoff sim failed, see $log" >&2
    exit 1
fi
folder=build/signoff/nbti_monitor-$variant.sim.$(echo $benches | tr ' ' '+')/spec
test -s $folder/values.csv
cp $folder/values.csv doc/runs/$run/$variant.csv
echo "$run $variant: $(grep -c . doc/runs/$run/$variant.csv) lines"
