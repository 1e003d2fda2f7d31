#!/usr/bin/env bash
# Transistor loop at one corner: ring characterisation, then the closed loop from the fast-relock state
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:?run folder}
corner=${SIGNOFF_CORNER:?corner}
vdd=${SIGNOFF_VDD:?supply}
header=${SIGNOFF_HEADER:?model header}
netlist=${SIGNOFF_NETLIST:?cells netlist}
pllmeas=$root/build/bin/pllmeas

fref=50e6
ratio=9.8304
nint=9
nfrac=13931800          # round(0.8304 * 2^24)
step_ns=4               # phase step at the start
stop_us=3.5
max_step=40p            # 50 points a ring cycle at 491.52 MHz

cd "$run"
[ -x "$pllmeas" ] || { echo "loop: $pllmeas is not built (make meas)" >&2; exit 1; }

fail() { echo "loop: $*" >&2; exit 1; }

# Kit cells that stand for the logic's output drivers
kit_cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
awk '/^\.subckt sky130_fd_sc_hd__buf_2 /,/^\.ends/' "$kit_cells" > kit_cells.spice
grep -q '^\.ends' kit_cells.spice || fail "sky130_fd_sc_hd__buf_2 not found in the kit"

# Ring characterisation
# Same supply, regulator, ring and loads as the loop; each point is a short transient.
bands="0 1 2 3 4 5 6 7"
volts="0.35 0.575 0.8 1.025 1.25"
{
    echo "* ring characterisation at $corner"
    echo ".include $header"
    echo ".include $netlist"
    cat <<'DECK'
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rvref vref_src vref 10k
vctl vctrl 0 0.8
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vss0 ss0 0 {vdd}
vss1 ss1 0 {vdd}
vss2 ss2 0 {vdd}
vp0 p0 0 {vdd}
vp1 p1 0 0
vp2 p2 0 0
xbias vref vrefb ibias_cp ibias_ota ibias_ldo vlow vmid vhigh vdd 0 bias
xldo vrefb ss0 ss1 ss2 vreg ibias_ldo vdd 0 ldo
xvco vctrl band0 band1 band2 ring vreg 0 vco
xringbuf ring pll_clk vdd 0 ringbuf
xmmd pll_clk p0 p1 p2 div_out vdd 0 mmd
cw_ring ring 0 10f
cw_pll_clk pll_clk 0 30f
cw_div_out div_out 0 20f
rload_cp ibias_cp vdd 30k
rload_ota ibias_ota vdd 30k
cw_vreg vreg 0 50f
.control
set num_threads=1
DECK
    for band in $bands; do
        echo "alter vb0 dc = $(( band & 1 ? 1 : 0 ))*{vdd}" | sed "s/\*{vdd}/ * $vdd/; s/^alter vb0 dc = 1 \* /alter vb0 dc = /; s/^alter vb0 dc = 0 \* .*/alter vb0 dc = 0/"
        echo "alter vb1 dc = $(( band & 2 ? 1 : 0 ))" | sed "s/= 1$/= $vdd/"
        echo "alter vb2 dc = $(( band & 4 ? 1 : 0 ))" | sed "s/= 1$/= $vdd/"
        for volt in $volts; do
            tag="b${band}_v${volt/./p}"
            cat <<POINT
alter vctl dc = $volt
tran 10p 80n 0 20p
meas tran t1 when v(ring)=0.75 rise=10
meas tran t2 when v(ring)=0.75 rise=40
let f_$tag = 30/(t2 - t1)
print f_$tag
meas tran vreg_$tag avg v(vreg) from=20n to=80n
POINT
        done
    done
    echo ".endc"
    echo ".end"
} > char.sp
ngspice -b char.sp > char.log 2>&1 || fail "ring characterisation failed (see $run/char.log)"
grep -q "^f_b7_v1p25 *= *[0-9]" char.log || fail "ring characterisation printed no frequency (see $run/char.log)"
