#!/usr/bin/env bash
# Ring tuning curves from an osc bench log: frequency against vctrl for every band
set -euo pipefail
log=${1:-build/signoff/pll.sim.osc/spec/osc/tt_27c_1v80/run.log}
png=${2:-doc/plots/tuning.png}
corner=${3:-$(basename "$(dirname "$log")")}
view=${4:-extracted ring}
[ -s "$log" ] || { echo "plot_tuning: $log is missing or empty" >&2; exit 1; }

# One gnuplot data block per band, sorted by control voltage
data=$(mktemp)
trap 'rm -f "$data"' EXIT
awk '
    match($0, /^f_b[0-7]_v[0-9p]+_mhz = /) {
        split($1, part, "_")
        band = substr(part[2], 2)
        volts = substr(part[3], 2)
        sub("p", ".", volts)
        print band, volts, $3
    }' "$log" | sort -k1,1n -k2,2g | awk '
    NR > 1 && $1 != last { printf "\n\n" }
    { print; last = $1 }' > "$data"
bands=$(awk 'NF { seen[$1] = 1 } END { print length(seen) }' "$data")
[ "$bands" -eq 8 ] || { echo "plot_tuning: expected 8 bands in $log, found $bands" >&2; exit 1; }

mkdir -p "$(dirname "$png")"
gnuplot <<PLOT
set terminal pngcairo size 800,500 font ",10"
set output "$png"
set title "Ring tuning, $corner ($view)" noenhanced
set xlabel "vctrl (V)"
set ylabel "frequency (MHz)"
set grid
colors = "#4b0082 #1f77b4 #17becf #2ca02c #bcbd22 #ff7f0e #d62728 #000000"
set key outside right top
set xrange [0.3:1.3]
set object 1 rectangle from graph 0, first 450 to graph 1, first 600 fillcolor rgb "#dcebdc" fillstyle solid 1.0 noborder behind
set label 1 "450 to 600 MHz" at graph 0.02, first 585 textcolor rgb "#2e6b2e"
set arrow 1 from first 0.35, graph 0 to first 0.35, graph 1 nohead dashtype 2 linecolor rgb "#808080"
set arrow 2 from first 1.25, graph 0 to first 1.25, graph 1 nohead dashtype 2 linecolor rgb "#808080"
plot for [band = 0:7] "$data" index band using 2:3 with linespoints pointtype 7 pointsize 0.6 linecolor rgb word(colors, band + 1) title sprintf("band %d", band)
PLOT
