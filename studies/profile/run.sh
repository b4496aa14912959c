#!/usr/bin/env bash
# Simulator counts of one bench run: bash studies/profile/run.sh build/signoff/rxfe/spec/conv/tt
set -euo pipefail

folder=${1:?usage: run.sh SIGNOFF_RUN_FOLDER}
for file in run.sp cells.spice; do
    [ -f "$folder/$file" ] || { echo "profile: no $folder/$file"; exit 1; }
done
command -v ngspice > /dev/null || { echo "profile: ngspice is not on PATH"; exit 1; }

# a copy of the run with `rusage all` after its tran
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp "$folder/cells.spice" "$work/"
awk '{ print } /^tran / { print "rusage all"; found = 1 } END { exit !found }' \
    "$folder/run.sp" > "$work/run.sp" || { echo "profile: no tran line in $folder/run.sp"; exit 1; }

start=$(date +%s)
(cd "$work" && ngspice -b run.sp > run.log 2>&1) || { tail -20 "$work/run.log"; exit 1; }
echo "wall seconds: $(( $(date +%s) - start ))"
grep -m1 '^tran ' "$work/run.sp"
for key in 'Circuit Equations' 'Netlist loading time' 'Subckt and Param expansion time' \
           'Transient timepoints' 'Rejected timepoints' 'Transient iterations' \
           'Transient analysis time' 'Transient load time' 'Transient factor time' \
           'Transient solve time' 'Transient trunc time' 'Total elapsed time'; do
    line=$(grep -m1 "^$key[ (]" "$work/run.log") || { echo "profile: no '$key' in the rusage report"; exit 1; }
    echo "$line"
done
