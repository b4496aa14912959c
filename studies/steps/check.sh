#!/usr/bin/env bash
# Runs op, conv and twotone on the schematic at tt (twotone also over its
# ten mismatch samples) twice more: at half the benches' largest step, and
# with 50 ns more settling before the same 100 ns window. The figures land
# in build/steps/*.log; doc/run_table.md quotes them.
set -euo pipefail
cd "$(dirname "$0")/../.."

out=build/steps
rm -rf "$out"
mkdir -p "$out/half" "$out/settle"

# copies of each deck, includes pointed back at benches/
for bench in op conv twotone; do
    sed -e 's|^\.include \(.*\.inc\)$|.include ../../../benches/\1|' \
        -e 's|^\(tran 12.20703125p [0-9]*n [0-9]*n \)10p$|\15p|' \
        "benches/$bench.sp" > "$out/half/$bench.sp"
    awk '/^tran 12.20703125p [0-9]+n [0-9]+n 10p$/ {
             $3 = ($3 + 50) "n"; $4 = ($4 + 50) "n"
         } { print }' "benches/$bench.sp" |
        sed -e 's|^\.include \(.*\.inc\)$|.include ../../../benches/\1|' > "$out/settle/$bench.sp"
    for variant in half settle; do
        if [ "$(diff "benches/$bench.sp" "$out/$variant/$bench.sp" | grep -c '^> tran ')" != 1 ]; then
            echo "steps: no tran line of benches/$bench.sp changed for $variant"
            exit 1
        fi
    done
done

# minutes is only a hang guard; a half-step run takes about twice as long
for variant in half settle; do
    {
        echo 'include = "signoff/rxfe.limits.toml"'
        echo "name = \"rxfe_$variant\""
        sed -n '/^\[library\]/,/^lef = \[.build/p' signoff/rxfe.toml
        echo
        sed -n '/^\[\[cell\]\]/,/^lef = \[\]/p' signoff/rxfe.toml
        for bench in op conv twotone; do
            printf '\n[[bench]]\nname = "%s"\ndeck = "%s/%s/%s.sp"\ncell = "rxfe"\nminutes = 30\n' \
                "$bench" "$out" "$variant" "$bench"
        done
    } > "$out/$variant/rxfe_$variant.toml"
done

for variant in half settle; do
    signoff sim "$out/$variant/rxfe_$variant.toml" op conv twotone --schematic --corner tt \
        -j "${JOBS:-$(nproc)}" > "$out/$variant.log" 2>&1 || {
        cat "$out/$variant.log"
        exit 1
    }
done
grep -H -v '^Not a sign-off' "$out/half.log" "$out/settle.log"
