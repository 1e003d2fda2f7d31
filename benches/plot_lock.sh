#!/usr/bin/env bash
# Lock transient plot from a loop run folder: phase error per reference cycle and the control voltage
set -euo pipefail
run=${1:?run folder of the loop bench}
png=${2:?output PNG}
for file in "$run/phase.tsv" "$run/vctrl.tsv"; do
    [ -s "$file" ] || { echo "plot_lock: $file is missing or empty" >&2; exit 1; }
done
gnuplot <<PLOT
set terminal pngcairo size 800,560 font ",10" noenhanced
set output "$png"
set multiplot layout 2,1 title "Transistor loop, 491.52 MHz, $(basename "$run") (schematic)"
set grid
set ylabel "phase error (ns)"
set xlabel "time (us)"
plot "$run/phase.tsv" using (\$2*1e6):(\$3/1000) with linespoints pt 7 ps 0.4 notitle
set ylabel "vctrl (V)"
plot "$run/vctrl.tsv" using (\$1*1e6):2 with lines notitle
unset multiplot
PLOT
