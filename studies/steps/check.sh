#!/usr/bin/env bash
# Runs op and twotone at tt with 5 ps steps next to the 10 ps of the
# benches, and conv with 2.5 ps next to its 5 ps, on the schematic. The
# figures land in build/steps/*.log; doc/run_table.md quotes them.
set -euo pipefail
cd "$(dirname "$0")/../.."

out=build/steps
rm -rf "$out"
mkdir -p "$out"

# tmax halved in a copy of each deck, includes pointed back at benches/
for bench in op twotone conv; do
    # one substitution a line, so a 10 ps step becomes 5 ps and not 2.5 ps
    sed -e 's|^\.include \(.*\.inc\)$|.include ../../benches/\1|' \
        -e 's|^\(tran 12.20703125p 200n 100n \)10p$|\15p|;t' \
        -e 's|^\(tran 12.20703125p 200n 100n \)5p$|\12.5p|' \
        "benches/$bench.sp" > "$out/$bench.sp"
    if cmp -s "benches/$bench.sp" "$out/$bench.sp"; then
        echo "steps: no tran line changed in benches/$bench.sp"
        exit 1
    fi
done

{
    echo 'include = "signoff/rxfe.limits.toml"'
    echo 'name = "rxfe"'
    sed -n '/^\[library\]/,/^lef = \[.build/p' signoff/rxfe.toml
    echo
    sed -n '/^\[\[cell\]\]/,/^lef = \[\]/p' signoff/rxfe.toml
    for bench in op twotone conv; do
        printf '\n[[bench]]\nname = "%s"\ndeck = "%s/%s.sp"\ncell = "rxfe"\nminutes = 10\n' \
            "$bench" "$out" "$bench"
    done
} > "$out/rxfe_steps.toml"

for bench in op twotone conv; do
    /usr/bin/time -f "$bench %e s" signoff sim "$out/rxfe_steps.toml" "$bench" --schematic \
        --corner tt > "$out/$bench.log" 2>&1 &
done
wait
cat "$out"/*.log
