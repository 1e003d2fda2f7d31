#!/usr/bin/env bash
# Extracted ring against its schematic: the osc bench at every corner, both ways, and the frequency ratio per band
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=build/ring_ratio
corners=(tt_27c_1v80 ss_125c_1v71 ff_m40c_1v89)

fail() { echo "ring_ratio: $*" >&2; exit 1; }

# One configuration a run, so the six runs keep to their own folders
mkdir -p "$work"
pids=()
for corner in "${corners[@]}"; do
    for view in extracted schematic; do
        name=ratio-$view-${corner%%_*}
        sed "s/^name = \"pll\"/name = \"$name\"/" signoff/pll.toml > "$work/$name.toml"
        flag=""
        [ "$view" = schematic ] && flag=--schematic
        signoff sim "$work/$name.toml" osc --corner "$corner" $flag > "$work/$name.log" 2>&1 &
        pids+=($!)
    done
done
for pid in "${pids[@]}"; do wait "$pid" || fail "an osc run failed (see $work/*.log)"; done

frequencies() {     # $1 view, $2 corner: band, control point and MHz, one a line
    local log=build/signoff/ratio-$1-${2%%_*}.sim.osc/spec/osc/$2/run.log
    awk '$1 ~ /^f_b[0-7]_v[0-9p]+_mhz$/ && $2 == "=" { split($1, part, "_"); print part[2], part[3], $3 }' "$log"
}

# One row a band: the ratio at 0.8 V at each corner, with its least and greatest over the control points
for corner in "${corners[@]}"; do
    paste -d ' ' <(frequencies extracted "$corner") <(frequencies schematic "$corner") | awk -v corner="$corner" '
        $1 != $4 || $2 != $5 { print "points differ: " $0 > "/dev/stderr"; exit 1 }
        {
            ratio = $3 / $6
            if (!($1 in low) || ratio < low[$1]) low[$1] = ratio
            if (!($1 in high) || ratio > high[$1]) high[$1] = ratio
            if ($2 == "v0p80") middle[$1] = ratio
            count++
        }
        END {
            if (count != 40) { print corner ": " count " points, not 40" > "/dev/stderr"; exit 1 }
            for (band = 0; band < 8; band++)
                printf "%d %.3f (%.3f to %.3f)\n", band, middle["b" band], low["b" band], high["b" band]
        }' > "$work/ratio_$corner.txt" || fail "no ratio at $corner"
done
printf '| band |'; printf ' %s |' "${corners[@]}"; echo
echo "|---|---|---|---|"
join <(join "$work/ratio_${corners[0]}.txt" "$work/ratio_${corners[1]}.txt" -j1) "$work/ratio_${corners[2]}.txt" -j1 |
    awk '{ printf "| %s | %s %s %s %s | %s %s %s %s | %s %s %s %s |\n", $1, $2, $3, $4, $5, $6, $7, $8, $9, $10, $11, $12, $13 }'
