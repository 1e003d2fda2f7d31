#!/usr/bin/env bash
# Phase noise by source at 491.52 and 451.584 MHz from a model bench run folder (estimates from the model)
set -euo pipefail
run=${1:?run folder of the model bench}
png=${2:?output PNG}
data=$run/phase_noise.tsv
[ -s "$data" ] || { echo "plot_noise: $data is missing or empty" >&2; exit 1; }
awk '!/^#/ && NF != 13 { bad = 1; exit } END { exit bad }' "$data" \
    || { echo "plot_noise: $data needs 13 columns, offset and six sources at each clock" >&2; exit 1; }

# both panels on the same scale, in whole 10 dB steps
read -r low high < <(awk '!/^#/ { for (c = 2; c <= 13; c++) if ($c != "nan") {
        if (!n++) low = high = $c; if ($c < low) low = $c; if ($c > high) high = $c } }
    END { printf "%d %d\n", 10 * int(low / 10 - 1), 10 * int(high / 10 + (high > 0)) }' "$data")

# one panel per clock, sources from the given first column on
panel() {
    cat <<PANEL
set title "Output phase noise by source, $1, $(basename "$run") (model; random parts are estimates)"
plot "$data" using 1:$2 with lines lw 2 title "modulator", \\
     "$data" using 1:$(( $2 + 1 )) with lines lw 2 title "ring", \\
     "$data" using 1:$(( $2 + 2 )) with lines lw 2 title "pump", \\
     "$data" using 1:$(( $2 + 3 )) with lines lw 2 title "filter resistors", \\
     "$data" using 1:$(( $2 + 4 )) with lines lw 2 title "reference", \\
     "$data" using 1:$(( $2 + 5 )) with lines lw 3 lc rgb "black" title "total"
PANEL
}

gnuplot <<PLOT
set terminal pngcairo size 800,900 font ",10" noenhanced
set output "$png"
set multiplot layout 2,1
set logscale x
set grid
set xlabel "offset (Hz)"
set ylabel "L(f) (dBc/Hz)"
set key bottom left
set yrange [$low:$high]
set datafile missing "nan"
$(panel "491.52 MHz" 2)
$(panel "451.584 MHz" 8)
unset multiplot
PLOT
