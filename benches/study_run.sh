#!/bin/sh
# One run of the monitor study: signoff sim of the benches through signoff/study.toml on the schematic of
# one variant, whose spec/values.csv is kept as doc/runs/RUN/VARIANT.csv for boxwell.study_tables.
# usage: benches/study_run.sh RUN VARIANT "BENCH ..." [signoff sim options]
set -e
run=$1 variant=$2 benches=$3
shift 3
mkdir -p doc/runs/$run build/study
signoff sim signoff/study.toml $benches --schematic -D variant=$variant -D top=nbti_monitor_$variant "$@" \
    > build/study/$run.$variant.log
folder=build/signoff/nbti_monitor-$variant.sim.$(echo $benches | tr ' ' '+')/spec
test -s $folder/values.csv
cp $folder/values.csv doc/runs/$run/$variant.csv
echo "$run $variant: $(grep -c . doc/runs/$run/$variant.csv) lines"
