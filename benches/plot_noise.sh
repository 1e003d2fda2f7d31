#!/usr/bin/env bash
# Phase noise by source at 491.52 MHz from a model bench run folder (estimates from the model)
set -euo pipefail
run=${1:?run folder of the model bench}
png=${2:?output PNG}
data=$run/phase_noise.tsv
[ -s "$data" ] || { echo "plot_noise: $data is missing or empty" >&2; exit 1; }
gnuplot <<PLOT
set terminal pngcairo size 800,480 font ",10" noenhanced
set output "$png"
set title "Output phase noise by source, 491.52 MHz, $(basename "$run") (model; random parts are estimates)"
set logscale x
set grid
set xlabel "offset (Hz)"
set ylabel "L(f) (dBc/Hz)"
set key bottom left
set datafile missing "nan"
plot "$data" using 1:2 with lines lw 2 title "modulator", \
     "$data" using 1:3 with lines lw 2 title "ring", \
     "$data" using 1:4 with lines lw 2 title "pump", \
     "$data" using 1:5 with lines lw 2 title "filter resistors", \
     "$data" using 1:6 with lines lw 2 title "reference", \
     "$data" using 1:7 with lines lw 3 lc rgb "black" title "total"
PLOT
