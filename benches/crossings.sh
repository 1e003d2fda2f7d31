#!/usr/bin/env bash
# Shortest bench of each block at the crossings of benches/crossings.toml
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
usage="usage: benches/crossings.sh [summary | BENCH ...]"

config=benches/crossings.toml
work=build/crossings
crossings=(ss_m40c_1v71 ff_125c_1v71 ff_m40c_1v89_rc_high ss_125c_1v71_rc_low)
# Runs in this order, with the most often edited cells (pump, amplifier, filter) last
all=(osc band_hold mux pump ota model)
parallel=3

fail() { echo "crossings: $*" >&2; exit 1; }

summary_only=0
benches=()
if [ "${1:-}" = summary ]; then
    summary_only=1
else
    benches=("$@")
    (( ${#benches[@]} )) || benches=("${all[@]}")
    for bench in "${benches[@]}"; do
        [[ " ${all[*]} " = *" $bench "* ]] || fail "unknown bench $bench ($usage)"
    done
fi

mkdir -p "$work"

# Files a bench reads besides the cells
declare -A sources=(
    [osc]=benches/osc.sp [mux]=benches/mux.sp [band_hold]=benches/band_hold.sp
    [pump]=benches/pump.sp [ota]=benches/ota.sp
    [model]="benches/model.sh benches/blocks.sh benches/blocks model"
)

# Revision of a bench and the cells: the last commit, then a hash of the working copy's difference
revision() {     # $1 bench
    local files commit
    read -ra files <<< "ip ${sources[$1]}"
    commit=$(git log -1 --format=%h -- "${files[@]}")
    if git diff --quiet -- "${files[@]}"; then
        echo "$commit"
    else
        echo "$commit + working copy $(git diff -- "${files[@]}" | sha256sum | cut -c1-8)"
    fi
}

# One bench at one crossing, with the CPU of signoff and its simulators
run_one() {     # $1 bench, $2 crossing
    local bench=$1 crossing=$2 tag=$1.$2
    local out=build/signoff/pll-crossings.$tag
    rm -f "$work/$tag".{rc,cpu,log,revision,diff}
    local before status=0 files
    read -ra files <<< "ip ${sources[$bench]}"
    before=$(revision "$bench")
    git diff --stat -- "${files[@]}" > "$work/$tag.diff"
    signoff sim "$config" "$bench" --corner "$crossing" -j 1 --out "$out" > "$work/$tag.log" 2>&1 || status=$?
    awk -v hz="$(getconf CLK_TCK)" '{ printf "%.1f\n", ($16 + $17) / hz }' /proc/$BASHPID/stat > "$work/$tag.cpu"
    if [ "$(revision "$bench")" = "$before" ]; then
        echo "$before" > "$work/$tag.revision"
    else
        echo "$before, changed during the run" > "$work/$tag.revision"
    fi
    echo "$status" > "$work/$tag.rc"
}

if (( ! summary_only )); then
    for bench in "${benches[@]}"; do
        for crossing in "${crossings[@]}"; do
            while (( $(jobs -rp | wc -l) >= parallel )); do
                wait -n || true
            done
            echo "crossings: $bench at $crossing"
            run_one "$bench" "$crossing" &
        done
    done
    wait
fi

# Summary: every row at every crossing against its limit
python3 - "$config" "$work" "${crossings[*]}" "${all[*]}" <<'PYTHON'
import csv
import pathlib
import sys
import tomllib

config, work, crossings, benches = sys.argv[1], pathlib.Path(sys.argv[2]), sys.argv[3].split(), sys.argv[4].split()

rows = []
for path in (config, tomllib.load(open(config, "rb"))["include"]):
    rows += tomllib.load(open(path, "rb")).get("spec", [])
rows = [row for row in rows if row["figure"].split(".")[0] in benches]
typical_only = {row["name"] for row in rows if row.get("corners") == ["tt_27c_1v80"]}


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if "unit" in row else "")


def margin(row, value):
    room = []
    if "min" in row:
        room.append(value - row["min"])
    if "max" in row:
        room.append(row["max"] - value)
    return min(room)


lines = ["crossing\tbench\trow\tfigure\twhere\tlimit\tstatus\tcpu_s"]
runs = ["crossing\tbench\texit\tcpu_s\trevision\tlog\tlast line"]
missed = 0
for crossing in crossings:
    for bench in benches:
        tag = f"{bench}.{crossing}"
        rc_file, cpu_file = work / f"{tag}.rc", work / f"{tag}.cpu"
        if not rc_file.exists():
            runs.append(f"{crossing}\t{bench}\tnot run\t\t\t\t")
            for row in rows:
                if row["figure"].startswith(bench + "."):
                    lines.append(f"{crossing}\t{bench}\t{row['name']}\t\t\t{limit_text(row)}\tnot run\t")
                    missed += 1
            continue
        rc = rc_file.read_text().strip()
        cpu = cpu_file.read_text().strip() if cpu_file.exists() else ""
        revision_file = work / f"{tag}.revision"
        revision = revision_file.read_text().strip() if revision_file.exists() else ""
        log = work / f"{tag}.log"
        last = log.read_text().strip().splitlines()[-1:] if log.exists() else []
        runs.append(f"{crossing}\t{bench}\t{rc}\t{cpu}\t{revision}\t{log}\t{''.join(last)}")
        values = {}
        csv_path = pathlib.Path(f"build/signoff/pll-crossings.{tag}/spec/values.csv")
        if csv_path.exists():
            with open(csv_path) as handle:
                for item in csv.DictReader(handle):
                    values.setdefault(item["row"], []).append((item["where"], item["value"]))
        for row in rows:
            if not row["figure"].startswith(bench + "."):
                continue
            found = [(where, number(value)) for where, value in values.get(row["name"], [])]
            good = [(where, value) for where, value in found if value is not None]
            if row["name"] in typical_only:
                status = "typical corner only"
            elif not good or len(good) < len(found):
                status = "error" if rc != "0" else "not printed"
            if good:
                where, value = min(good, key=lambda item: margin(row, item[1]))
                if row["name"] not in typical_only and len(good) == len(found):
                    status = "missed" if margin(row, value) < 0 else "met"
                    if row.get("stretch"):
                        status = "stretch " + status
                figure = f"{value:.4g}"
            else:
                where, figure = "", ""
            if status in ("missed", "error", "not printed"):
                missed += 1
            lines.append(f"{crossing}\t{bench}\t{row['name']}\t{figure}\t{where}\t{limit_text(row)}\t{status}\t{cpu}")

(work / "summary.tsv").write_text("\n".join(lines) + "\n")
(work / "runs.tsv").write_text("\n".join(runs) + "\n")
print("\n".join(lines))
print()
print("\n".join(runs))
print(f"crossings: {missed} rows missed, errored or not printed")
sys.exit(1 if missed else 0)
PYTHON
