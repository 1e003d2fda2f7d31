#!/usr/bin/env bash
# Long settling run at 451.584 MHz against the loop model, one corner, outside sign-off
set -euo pipefail

corner=${1:-tt_27c_1v80}
export PLL_RATIO=${2:-9.03168}
benches/loop.sh ratio > /dev/null

# A configuration of its own: the loop bench in spur mode, with the extracted ring
mkdir -p build/spur
cat > build/spur/spur.toml <<'TOML'
include = "signoff/pll.limits.toml"
name = "pll-spur"

[library]
cells = ["refbuf", "pfd", "cp", "cp_ota", "lpf", "vco", "ringbuf", "ldo", "bias",
         "div23_tspc", "div23", "mmd", "clkmux", "outbuf"]
schematic = "ip/{cell}.sp"
bench = "spur"
reason = "an analog block of the loop, judged by its output time error against the model"

[[cell]]
name = "vco"
layout = "build/gds/vco.gds"

[spice]
options = "method=trap"

[[bench]]
name = "spur"
command = "benches/loop.sh spur"
cell = ["refbuf", "pfd", "cp", "cp_ota", "lpf", "vco", "ringbuf", "ldo", "bias",
        "div23_tspc", "div23", "mmd", "clkmux", "outbuf"]
minutes = 120
TOML

signoff sim build/spur/spur.toml spur --corner "$corner"

# Both output time errors over the compared window
trace=build/signoff/pll-spur.sim.spur/spec/spur/$corner/spur_output.tsv
[ -s "$trace" ] || { echo "spur: $trace is missing or empty" >&2; exit 1; }
gnuplot <<PLOT
set terminal pngcairo size 800,400 font ",10" noenhanced
set output "build/spur/output_error_$corner.png"
set title "Output time error at N = $PLL_RATIO, $corner: settling run and model, mean and trend removed"
set grid
set xlabel "time (us)"
set ylabel "time error (ps)"
plot "$trace" using (\$1*0.02):(\$2*1e12) with lines title "settling run", \
     "$trace" using (\$1*0.02):(\$3*1e12) with lines title "model"
PLOT
echo "plot: build/spur/output_error_$corner.png"
