#!/usr/bin/env bash
# Lock transient plot: phase error per reference cycle and the control voltage
set -euo pipefail
phase=${1:?phase trace (cycle, reference edge, error in ps)}
vctrl=${2:?control voltage trace (time, volts)}
png=${3:?output PNG}
title=${4:?plot title}
for file in "$phase" "$vctrl"; do
    [ -s "$file" ] || { echo "plot_lock: $file is missing or empty" >&2; exit 1; }
done
gnuplot <<PLOT
set terminal pngcairo size 800,560 font ",10" noenhanced
set output "$png"
set multiplot layout 2,1 title "$title"
set grid
set ylabel "phase error (ns)"
set xlabel "time (us)"
plot "$phase" using (\$2*1e6):(\$3/1000) with linespoints pt 7 ps 0.4 notitle
set ylabel "vctrl (V)"
plot "$vctrl" using (\$1*1e6):2 with lines notitle
unset multiplot
PLOT
