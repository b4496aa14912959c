#!/usr/bin/env bash
# twotone after 100 ns and after 300 ns of settling, on the extracted cells at tt and ss
set -euo pipefail
cd "$(dirname "$0")/../.."

out=build/settling
bench=benches/twotone.sp
config=$out/rxfe_settling.toml
command="JOBS=${JOBS:-2} bash studies/settling/run.sh"

# extracted cells and the front end netlist
cells=$(sed -n 's/^cells = \[\(.*\)\]$/\1/p' signoff/rxfe_cells.toml | tr -d '",')
if [ -z "$cells" ]; then
    echo "settling: no cells list in signoff/rxfe_cells.toml"
    exit 1
fi
for file in $(printf 'build/extracted/%s.spice ' $cells) build/netlist/rxfe.spice; do
    if [ ! -f "$file" ]; then
        echo "settling: no $file (make, then signoff extract signoff/rxfe.toml)"
        exit 1
    fi
done

rm -rf "$out"
mkdir -p "$out"

# deck copies, includes pointed back at benches/
includes=$(grep -c '^\.include .*\.inc$' "$bench" || true)
benches=()
for level in 25 20; do
    for settle in 100 300; do
        name=twotone_m${level}_settle$settle
        benches+=("$name")
        stop=$((settle + 100))
        sed -e 's|^\.include \(.*\.inc\)$|.include ../../benches/\1|' \
            -e "s|^\.param ptone = -20\$|.param ptone = -$level|" \
            -e "s|^tran 12\.20703125p 200n 100n 10p\$|tran 12.20703125p ${stop}n ${settle}n 10p|" \
            "$bench" > "$out/$name.body"

        # every include, the ptone line unless -20 and the tran line unless 100 ns
        expected=$((includes + (level != 20) + (settle != 100)))
        changed=$(awk 'NR == FNR { line[FNR] = $0; next } line[FNR] "" != $0 ""' "$bench" "$out/$name.body" | wc -l)
        if [ "$(wc -l < "$bench")" != "$(wc -l < "$out/$name.body")" ] || [ "$changed" != "$expected" ]; then
            echo "settling: $out/$name.sp changes $changed lines of $bench, not $expected"
            exit 1
        fi
        for line in ".param ptone = -$level" "tran 12.20703125p ${stop}n ${settle}n 10p"; do
            if [ "$(grep -cxF -- "$line" "$out/$name.body")" != 1 ]; then
                echo "settling: $out/$name.sp has no single line '$line'"
                exit 1
            fi
        done

        # bin levels in dB ahead of the closing .end
        last=$(grep -n . "$out/$name.body" | tail -n 1)
        if [ "${last#*:}" != .end ]; then
            echo "settling: $bench does not close with .end"
            exit 1
        fi
        {
            head -n $((${last%%:*} - 1)) "$out/$name.body"
            printf '%s\n' '.control' \
                'let fund_low_db = db(mag(wsif[3]))' \
                'let fund_high_db = db(mag(wsif[4]))' \
                'let im3_low_db = db(mag(wsif[2]))' \
                'let im3_high_db = db(mag(wsif[5]))' \
                'print fund_low_db fund_high_db im3_low_db im3_high_db' \
                '.endc' '' '.end'
        } > "$out/$name.sp"
        rm "$out/$name.body"
    done
done

# signoff configuration on the extracted cells
{
    sed -n '/^include = /p' signoff/rxfe_cells.toml
    echo 'name = "rxfe_settling"'
    echo
    sed -n '/^\[library\]/,/^lef = /p' signoff/rxfe_cells.toml
    echo
    sed -n '/^\[\[cell\]\]/,/^lef = /p' signoff/rxfe_cells.toml
    for name in "${benches[@]}"; do
        printf '\n[[bench]]\nname = "%s"\ndeck = "%s/%s.sp"\ncell = "rxfe"\nminutes = 30\n' "$name" "$out" "$name"
    done
} > "$config"
if ! grep -qxF 'schematic = "build/extracted/{cell}.spice"' "$config" ||
    ! grep -qxF 'schematic = "build/netlist/rxfe.spice"' "$config"; then
    echo "settling: $config does not take the extracted cells and build/netlist/rxfe.spice"
    exit 1
fi
signoff validate "$config" > "$out/validate.log" 2>&1 || {
    cat "$out/validate.log"
    exit 1
}

# A folder of its own for each corner, as signoff empties its folder first.
logs=()
for corner in tt ss; do
    signoff sim "$config" "${benches[@]}" --schematic --corner "$corner" --out "$out/$corner" \
        -j "${JOBS:-2}" > "$out/$corner.log" 2>&1 || {
        cat "$out/$corner.log"
        exit 1
    }
    logs+=(--corner "$corner")
    for name in "${benches[@]}"; do
        logs+=("$out/$corner/spec/$name/$corner/run.log")
    done
done

python3 studies/settling/check.py --report studies/settling/report.md --command "$command" "${logs[@]}"
