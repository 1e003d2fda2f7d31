#!/usr/bin/env bash
# Behavioural loop at 491.52 MHz; arguments name blocks to take from ip/ instead, e.g. run.sh cp vco
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
build=$root/build/behavioural
deck=benches/behavioural/loop_behavioural.sp

fail() { echo "run.sh: $*" >&2; exit 1; }

make -s -C meas

# Run folder and deck, with the named blocks swapped for the transistor ones
name=behavioural
[ $# -gt 0 ] && name=ip_$(IFS=_; echo "$*")
run=$build/$name
mkdir -p "$run"
sed "s|build/behavioural/loop.tsv|build/behavioural/$name/loop.tsv|" "$deck" > "$run/loop.sp"
starts=""
for block in "$@"; do
    case $block in
        cp) cells="cp_ota cp" ;;
        mmd) cells="div23_tspc div23 mmd" ;;
        *) cells=$block ;;
    esac
    includes=""
    for cell in $cells; do
        [ -f "ip/$cell.sp" ] || fail "ip/$cell.sp is not there"
        includes="$includes.include ip/$cell.sp\n"
    done
    grep -q "^\.include benches/behavioural/${block}_behavioural.sp" "$run/loop.sp" || fail "no behavioural $block in $deck"
    sed -i "s|^\.include benches/behavioural/${block}_behavioural.sp|${includes%\\n}|" "$run/loop.sp"

    # a start file replaces the deck parameters that it sets
    start=benches/behavioural/${block}_start.sp
    if [ -f "$start" ]; then
        for param in $(sed -n 's/^\.param \([a-z_]*\) *=.*/\1/p' "$start"); do
            sed -i "/^\.param $param *=/d" "$run/loop.sp"
        done
        sed -i "s|^\.include ip/pll.sp|&\n.include $start|" "$run/loop.sp"
        starts="$starts $start"
    fi
done

# Logic built for the run's band, outside build/cosim
band=$(cat "$run/loop.sp" $starts | sed -n 's/^\.param band *= *\([0-7]\)\b.*/\1/p' | tail -1)
[ -n "$band" ] || fail "no band in $run/loop.sp"
make -s -C cosim BUILD="$build/cosim_band$band" BAND_9p8304="$band" "$build/cosim_band$band/loop_cosim_9p8304.so"
echo ".model pll_ctrl d_cosim simulation = \"$build/cosim_band$band/loop_cosim_9p8304.so\" delay = 100p" > "$run/cosim_model.sp"
[ $# -eq 0 ] && cp "$run/cosim_model.sp" "$build/cosim_model.sp"
sed -i "s|^\.include build/behavioural/cosim_model.sp|.include build/behavioural/$name/cosim_model.sp|" "$run/loop.sp"

# Simulation and measurement
rm -f "$run/loop.tsv"
/usr/bin/time -f "cpu_s = %U user %S system, wall %e s" ngspice -b "$run/loop.sp" > "$run/ngspice.log" 2>&1 ||
    { tail -30 "$run/ngspice.log"; fail "ngspice failed (see $run/ngspice.log)"; }
grep -E "^cpu_s|^Total analysis time|^Transient iterations|^(band_held|band_logic|ss_logic) " "$run/ngspice.log" || true
build/bin/pllmeas loop "$run/loop.tsv" --ref ref_clk --fb div_out --out pll_clk --thr 0.9 --fref 50e6 --ratio 9.8304 \
    --tstop 3.5u --trace "$run/phase.tsv"
