#!/usr/bin/env bash
# Supply power of every analog block with the ring at 600 MHz and N = 12, transistors
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:?run folder}
corner=${SIGNOFF_CORNER:?corner}
vdd=${SIGNOFF_VDD:?supply}
vref=${SIGNOFF_VREF:?reference voltage}
header=${SIGNOFF_HEADER:?model header}
netlist=${SIGNOFF_NETLIST:?cells netlist}

target_mhz=600
modulus=12
tolerance_pct=0.2
aim_pct=0.05            # the control search stops once inside this
step=33.33p             # 50 points a ring cycle at 600 MHz

# Lengths from the rates measured at tt on the extracted ring: about 0.18 s of CPU a ns for the ring-only runs, and
# for the whole PLL about 65 s to read and expand the deck and find its operating point, then 1.35 s a ns. The bench
# took 400 to 480 s on a shared machine. In a trial with one settling period and eight averaged, every period drew the same supply
# current within 0.01%.
settle_periods=1        # reference periods after the first aligned edge, before the average
average_periods=4

fail() { echo "power: $*" >&2; exit 1; }

cd "$run"
clock_ticks=$(getconf CLK_TCK)
cpu_now() { awk -v hz="$clock_ticks" '{ printf "%.2f", ($14 + $15 + $16 + $17) / hz }' /proc/$$/stat; }
start_cpu=$(cpu_now)

level() { if (( $1 )); then echo "$vdd"; else echo 0; fi; }
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
calc() { awk "BEGIN { $1 }"; }

# ngspice in batch mode, one run a deck, failing on any error that it reports
spice() {               # $1 deck name without .sp
    ngspice -b "$1.sp" > "$1.log" 2>&1 || fail "$1 failed (see $run/$1.log)"
    if grep -qiE '^error|timestep too small|singular matrix' "$1.log"; then fail "ngspice reported an error (see $run/$1.log)"; fi
}

# value printed by a deck as "KIND LABEL value"
printed() {             # $1 log, $2 kind, $3 label
    awk -v kind="$2" -v label="$3" '$1 == kind && $2 == label && $3 ~ /^[-+0-9.eE]+$/ { print $3; found = 1; exit }
        END { if (!found) exit 1 }' "$1" || fail "no $2 $3 in $run/$1"
}

# Kit cells for the logic's output drivers and the SoC load
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
: > kit_cells.spice
for cell in buf_2 dfxtp_1; do
    awk -v name="sky130_fd_sc_hd__$cell" '$1 == ".subckt" && $2 == name { keep = 1 } keep { print } keep && $1 == ".ends" { exit }' \
        "$kit_lib" > "kit_$cell.spice"
    grep -q '^\.ends' "kit_$cell.spice" || fail "sky130_fd_sc_hd__$cell is not in $kit_lib"
    cat "kit_$cell.spice" >> kit_cells.spice
done

# This wiring mirrors ip/pll.sp, instance for instance and with its wire loads, and must follow it. Each block's
# supply pin, the ring's vreg pin and the pump's output have their own meters. Everything else is checked against
# ip/pll.sp before the first simulation.
wiring() {
    cat <<'WIRING'
xbias vref vrefb ibias_cp ibias_ota ibias_ldo vlow vmid vhigh vdd_bias vss bias
xldo vrefb ss0 ss1 ss2 vreg ibias_ldo vdd_ldo vss ldo
xrefbuf ref_in ref_clk vdd_refbuf vss refbuf
xpfd ref_clk div_out up upb dn dnb vdd_pfd vss pfd
xcp up upb dn dnb hold ibias_cp cp_pump vdd_cp vss cp
xlpf cp_out vctrl preset0 preset1 vlow vmid vhigh vdd_lpf vss lpf
xvco vctrl band0 band1 band2 ring vreg_vco vss vco
xringbuf ring pll_clk vdd_ringbuf vss ringbuf
xmmd pll_clk p0 p1 p2 div_out vdd_mmd vss mmd
xmux ref_clk pll_clk sel mux_reset mux_out ack vdd_clkmux vss clkmux
xoutbuf mux_out clk_out vdd_outbuf vss outbuf
cw_ref_clk ref_clk vss 20f
cw_div_out div_out vss 20f
cw_up up vss 10f
cw_upb upb vss 10f
cw_dn dn vss 10f
cw_dnb dnb vss 10f
cw_cp_out cp_out vss 30f
cw_vctrl vctrl vss 30f
cw_ring ring vss 10f
cw_pll_clk pll_clk vss 30f
cw_mux_out mux_out vss 10f
cw_vreg vreg vss 50f
cw_vrefb vrefb vss 20f
cw_vlow vlow vss 20f
cw_vmid vmid vss 20f
cw_vhigh vhigh vss 20f
cw_ibias_cp ibias_cp vss 20f
cw_ibias_ota ibias_ota vss 20f
cw_ibias_ldo ibias_ldo vss 20f
WIRING
}
instances() { awk 'NF && !/^[*+.]/ { $1 = $1; print }' | sort; }
diff <(awk '$1 == ".subckt" && $2 == "pll" { keep = 1; next } keep && $1 == ".ends" { exit } keep' "$root/ip/pll.sp" | instances) \
    <(wiring | sed -E 's/ vdd_[a-z]+ / vdd /; s/ vreg_vco / vreg /; s/ cp_pump / cp_out /' | instances) > wiring.diff \
    || fail "the bench's wiring differs from ip/pll.sp (see $run/wiring.diff)"

# Regulator state
# Its inner nodes and vreg at the end of each run start the next one, so that the regulator begins near its
# settled state. From its operating point (ring stalled) it takes about 200 ns.
mapfile -t ldo_nodes < <(awk '$1 == ".subckt" && $2 == "ldo" { for (k = 3; k <= NF; k++) port[$k] = 1; keep = 1; next }
    keep && $1 == ".ends" { exit }
    keep && /^[xX]/ { for (k = 2; k <= NF && $k !~ /=/ && $k !~ /^sky130_fd_pr__/; k++) if (!($k in port)) print $k }' "$netlist" | sort -u)
[ "${#ldo_nodes[@]}" -gt 5 ] || fail "no regulator nodes found in $netlist"

save_state() {          # $1 log, $2 .ic file to write
    awk '$1 == "state" { printf ".ic v(%s)=%s\n", $2, $3; n++ } END { if (n < 6) exit 1 }' "$1" > "$2" \
        || fail "no regulator state in $run/$1"
}

state_lines() {
    local node
    echo "let final = length(time) - 1"
    for node in vreg "${ldo_nodes[@]/#/xldo.}"; do
        echo "let node_v = v($node)[final]"
        echo "echo \"state $node \$&node_v\""
    done
}

# Ring runs
# Bias, regulator, ring and ring buffer with the top's wire loads on their nets. The ring is kicked by .ic, so it
# runs from t = 0.
ring_deck() {           # $1 band bit 0 source, $2 bit 1, $3 bit 2, $4 vctrl, $5 stop, $6 .ic file, $7 control lines
    cat <<DECK
* ring run at $corner
.include $header
.include $netlist

vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rvref vref_src vref 10k
vctl vctrl 0 $4
vb0 band0 0 $1
vb1 band1 0 $2
vb2 band2 0 $3
xbias vref vrefb ibias_cp ibias_ota ibias_ldo vlow vmid vhigh vdd 0 bias
* regulator at soft-start code 7
xldo vrefb vdd vdd vdd vreg ibias_ldo vdd 0 ldo
xvco vctrl band0 band1 band2 ring vreg 0 vco
xringbuf ring pll_clk vdd 0 ringbuf
cw_ring ring 0 10f
cw_pll_clk pll_clk 0 30f
cw_vreg vreg 0 50f
cw_vrefb vrefb 0 20f
cw_ibias_ldo ibias_ldo 0 20f

.ic v(xvco.r1)=0 v(xvco.r2)=1.5 v(xvco.r3)=0 v(xvco.r4)=1.5 v(xvco.r5)=1.5
$(if [ -n "$6" ]; then cat "$6"; fi)
.save v(pll_clk) v(vreg) $(for node in "${ldo_nodes[@]}"; do echo -n "v(xldo.$node) "; done)

.control
set num_threads=1
tran $step $5 0 $step
$7
$(state_lines)
.endc
.end
DECK
}

# control lines timing $3 whole cycles of a clock from $2 ns, printed as "freq $1 MHz"
clock_measure() {       # $1 label, $2 start in ns, $3 cycles, $4 node
    echo "meas tran first_$1 when v(${4:-pll_clk})=$half rise=1 td=$2n"
    echo "meas tran last_$1 when v(${4:-pll_clk})=$half rise=$(( $3 + 1 )) td=$2n"
    echo "let mhz_$1 = $3 / (last_$1 - first_$1) / 1e6"
    echo "echo \"freq $1 \$&mhz_$1\""
}

off_pct() { calc "d = 100 * ($1 / $target_mhz - 1); printf \"%.4f\", d < 0 ? -d : d"; }
within() { calc "exit !($(off_pct "$1") <= $2)"; }

# Band sweep at vctrl 0.8 V, as the logic's band search sees it: a lead for the regulator, then 20 ns a band
# with four cycles timed from 5 ns into each
lead=100
slot=20
band_source() {         # $1 bit
    local points="0 $(level 0)" code at
    for code in 1 2 3 4 5 6 7; do
        at=$(( (lead + code * slot) * 1000 ))
        points+=" ${at}p $(level $(( (code - 1) >> $1 & 1 ))) $(( at + 50 ))p $(level $(( code >> $1 & 1 )))"
    done
    echo "pwl($points)"
}
sweep=""
for code in 0 1 2 3 4 5 6 7; do sweep+="$(clock_measure "b$code" $(( lead + code * slot + 5 )) 4)"$'\n'; done
ring_deck "$(band_source 0)" "$(band_source 1)" "$(band_source 2)" 0.8 "$(( lead + 8 * slot ))n" "" "$sweep" > bands.sp
spice bands
for code in 0 1 2 3 4 5 6 7; do band_mhz[code]=$(printed bands.log freq "b$code"); done
band=$(for code in 0 1 2 3 4 5 6 7; do echo "$code ${band_mhz[code]}"; done | awk -v t="$target_mhz" '
    { d = log($2 / t); if (d < 0) d = -d; if (NR == 1 || d < best) { best = d; pick = $1 } } END { print pick }')
save_state bands.log bands.ic

# Control voltage on that band: a first step from a gain of 0.55 of the band's frequency per volt, then secants.
# The first run follows band 7's load at the end of the sweep, so its regulator gets longer to settle.
ctrl_run() {            # $1 run, $2 vctrl, $3 .ic file, $4 stop in ns, $5 first timed cycle in ns
    ring_deck "$(level $(( band & 1 )))" "$(level $(( band >> 1 & 1 )))" "$(level $(( band >> 2 & 1 )))" "$2" "$4n" "$3" \
        "$(clock_measure ctrl "$5" 24)" > "ctrl_$1.sp"
    spice "ctrl_$1"
    ctrl_mhz[$1]=$(printed "ctrl_$1.log" freq ctrl)
    ctrl_v[$1]=$2
    save_state "ctrl_$1.log" "ctrl_$1.ic"
}
ctrl_run 1 "$(calc "v = 0.8 + ($target_mhz / ${band_mhz[band]} - 1) / 0.55; if (v < 0.4) v = 0.4; if (v > 1.25) v = 1.25; printf \"%.4f\", v")" \
    bands.ic 120 78
runs=1
while (( runs < 3 )) && ! within "${ctrl_mhz[runs]}" "$aim_pct"; do
    if (( runs == 1 )); then
        next=$(calc "printf \"%.4f\", ${ctrl_v[1]} + ($target_mhz - ${ctrl_mhz[1]}) / (0.55 * ${band_mhz[band]})")
    else
        next=$(calc "v1 = ${ctrl_v[runs - 1]}; f1 = ${ctrl_mhz[runs - 1]}; v2 = ${ctrl_v[runs]}; f2 = ${ctrl_mhz[runs]}
            if (f2 == f1) exit 1; printf \"%.4f\", v2 + ($target_mhz - f2) * (v2 - v1) / (f2 - f1)") \
            || fail "the ring did not move with vctrl (see $run/ctrl_$runs.log)"
    fi
    ctrl_run $(( runs + 1 )) "$next" "ctrl_$runs.ic" 85 42
    runs=$(( runs + 1 ))
done
within "${ctrl_mhz[runs]}" "$tolerance_pct" || fail "the ring runs at ${ctrl_mhz[runs]} MHz after $runs control runs on band $band"
vctrl=${ctrl_v[runs]}
state=ctrl_$runs.ic

# Whole analog PLL
# The logic (pll_digital) is not in this bench: its power comes from the flow and the datasheet reports it beside
# this one. Kit buf_2 cells drive its outputs from fixed levels, and they and the SoC flip-flop sit on the bench
# supply outside every meter.
blocks="bias ldo refbuf pfd cp lpf ringbuf mmd clkmux outbuf"
pins="band0 band1 band2 ss0 ss1 ss2 p0 p1 p2 hold preset0 preset1 sel mux_reset"
p=$(( modulus - 8 ))
declare -A pin_level=(
    [band0]=$(( band & 1 )) [band1]=$(( band >> 1 & 1 )) [band2]=$(( band >> 2 & 1 ))
    [ss0]=1 [ss1]=1 [ss2]=1
    [p0]=$(( p & 1 )) [p1]=$(( p >> 1 & 1 )) [p2]=$(( p >> 2 & 1 ))
    [hold]=0 [preset0]=0 [preset1]=0 [sel]=1 [mux_reset]=0)

pll_deck() {            # $1 reference delay, $2 stop, $3 control lines
    cat <<DECK
* analog PLL at $target_mhz MHz and N = $modulus at $corner
.include $header
.include $netlist
.include kit_cells.spice

* supply, reference voltage and reference clock through their source impedances, held vctrl
vsupply vdd 0 {vdd}
vground vss 0 0
vrefsrc vref_src 0 {vref}
rvref vref_src vref 10k
vrefclk ref_src 0 pulse(0 {vdd} $1 1n 1n 9n 20n)
rrefclk ref_src ref_in 1k
vctl vctrl 0 $vctrl

* supply meters
$(for block in $blocks; do echo "vm_$block vdd vdd_$block 0"; done)
vm_vco vreg vreg_vco 0
vm_pump cp_pump cp_out 0

$(wiring)

* SoC load: 200 fF and a kit flip-flop clock pin
cload_soc clk_out 0 200f
xsoc_ff clk_out soc_d 0 0 vdd vdd soc_q sky130_fd_sc_hd__dfxtp_1
vsoc_d soc_d 0 0

* logic output drivers at fixed levels
vlogic_high logic_high 0 {vdd}
$(for pin in $pins; do
    if (( pin_level[$pin] )); then from=logic_high; else from=0; fi
    echo "xdrv_$pin $from 0 0 vdd vdd $pin sky130_fd_sc_hd__buf_2"
    echo "cw_drv_$pin $pin 0 10f"
done)

* ring kicked with its output low, divider due to give its first edge on the seventh ring cycle, PFD cleared,
* filter at vctrl, mux on the loop clock, regulator from the last control run
.ic v(xvco.r1)=0 v(xvco.r2)=1.5 v(xvco.r3)=0 v(xvco.r4)=1.5 v(xvco.r5)=1.5 v(pll_clk)=0
.ic v(xmmd.x1.qb)=0 v(xmmd.x2.qc)=0 v(xmmd.x3.qc)=0 v(xmmd.x1.mb)=$vdd v(xmmd.x1.sb)=$vdd
+ v(xmmd.x2.mc)=$vdd v(xmmd.x2.sc)=$vdd v(xmmd.x3.mc)=$vdd v(xmmd.x3.sc)=$vdd
+ v(xmmd.r0c)=$(level $(( ! pin_level[p0] ))) v(xmmd.r1c)=$(level $(( ! pin_level[p1] ))) v(xmmd.r2c)=$(level $(( ! pin_level[p2] )))
.ic v(xpfd.up_q)=0 v(xpfd.dn_q)=0
.ic v(cp_out)=$vctrl v(xlpf.c2top)=$vctrl
.ic v(xmux.en_pll)=$vdd v(xmux.pll_q1)=$vdd v(xmux.en_ref)=0 v(xmux.ref_q1)=0
$(cat "$state")

.control
set num_threads=1
tran $step $2 0 $step
$3
.endc
.end
DECK
}

# Pre-run for the first divider edge and the reference buffer's delay, from an early reference edge
pre_ref=2
pll_deck "${pre_ref}n" 16n "
meas tran div_first when v(div_out)=$half rise=1 td=1n
meas tran ref_first when v(ref_clk)=$half rise=1
echo \"edge div \$&div_first\"
echo \"edge ref \$&ref_first\"
" > pre.sp
spice pre
div_first=$(printed pre.log edge div)
ref_first=$(printed pre.log edge ref)

# Main run
# The reference edge reaches the PFD with the first divider edge. The average runs over whole reference periods
# from halfway between two reference edges, settle_periods after the first.
ref_delay=$(calc "printf \"%.4e\", $div_first - ($ref_first - $pre_ref * 1e-9)")
window_from=$(calc "printf \"%.4e\", $div_first + ($settle_periods + 0.5) * 20e-9")
window_to=$(calc "printf \"%.4e\", $window_from + $average_periods * 20e-9")
measures=""
add() { measures+="$1"$'\n'; }
for block in $blocks vco; do
    add "meas tran i_$block avg i(vm_$block) from=$window_from to=$window_to"
    add "echo \"current $block \$&i_$block\""
done
add "meas tran i_vref avg i(vrefsrc) from=$window_from to=$window_to"
add "echo \"current vref \$&i_vref\""
add "meas tran q_pump integ i(vm_pump) from=$window_from to=$window_to"
add "echo \"charge pump \$&q_pump\""
for (( period = 1; period <= average_periods; period++ )); do
    from=$(calc "printf \"%.4e\", $window_from + ($period - 1) * 20e-9")
    to=$(calc "printf \"%.4e\", $window_from + $period * 20e-9")
    before=$(calc "printf \"%.4e\", $window_from + ($period - 0.5) * 20e-9 - 5e-9")
    add "meas tran i_supply_$period avg i(vsupply) from=$from to=$to"
    add "echo \"supply $period \$&i_supply_$period\""
    for signal in ref_clk div_out up dn; do
        add "meas tran rise_${signal}_$period when v($signal)=$half rise=1 td=$before"
    done
    for signal in up dn; do
        add "meas tran fall_${signal}_$period when v($signal)=$half fall=1 td=$before"
    done
    add "echo \"edges $period \$&rise_ref_clk_$period \$&rise_div_out_$period \$&rise_up_$period \$&fall_up_$period \$&rise_dn_$period \$&fall_dn_$period\""
done
cycles=$(( modulus * average_periods - 1 ))
add "$(clock_measure ring "$(calc "printf \"%.4f\", $window_from * 1e9")" "$cycles")"
add "$(clock_measure out "$(calc "printf \"%.4f\", $window_from * 1e9")" "$cycles" clk_out)"
pll_deck "$ref_delay" "$(calc "printf \"%.4e\", $window_to + 0.2e-9")" "$measures" > pll.sp
spice pll

# Figures
ring=$(printed pll.log freq ring)
out=$(printed pll.log freq out)
within "$ring" "$tolerance_pct" || fail "the ring ran at $ring MHz in the main run (see $run/pll.log)"
calc "d = $out / $ring - 1; exit !(d < 1e-4 && d > -1e-4)" || fail "clk_out ran at $out MHz against the ring's $ring MHz, so the mux is not on the loop clock"
declare -A current
for block in $blocks vco vref; do current[$block]=$(printed pll.log current "$block"); done
total=0
for block in $blocks; do total=$(calc "print $total + ${current[$block]}"); done
for block in $blocks vco; do
    if [ "$block" = ldo ]; then share=$(calc "print ${current[ldo]} - ${current[vco]}"); else share=${current[$block]}; fi
    echo "${block}_mw = $(calc "printf \"%.4g\", $share * $vdd * 1e3")"
done
echo "total_mw = $(calc "printf \"%.4f\", $total * $vdd * 1e3")"
# vref meets MOS gates alone, so its figure is leakage and solver noise around zero
echo "vref_uw = $(calc "printf \"%.4g\", -${current[vref]} * $vref * 1e6")"
awk -v n="$average_periods" '$1 == "supply" { i[$2] = $3 } END {
    if (length(i) != n) exit 1; printf "supply_drift_pct = %.4f\n", 100 * (i[n] / i[1] - 1) }' pll.log || fail "no supply current per period"

# Pump near lock: divider against reference edge at the PFD, the UP and DN pulses, net charge into the filter
awk -v n="$average_periods" '$1 == "edges" && NF == 8 { k++; phase += $4 - $3; up += $6 - $5; dn += $8 - $7 } END {
    if (k != n) exit 1
    printf "phase_ps = %.1f\nup_ps = %.1f\ndn_ps = %.1f\n", 1e12 * phase / k, 1e12 * up / k, 1e12 * dn / k }' pll.log \
    || fail "no PFD edges in some reference period (see $run/pll.log)"
charge=$(printed pll.log charge pump)
echo "pump_charge_fc = $(calc "printf \"%.2f\", $charge * 1e15 / $average_periods")"

for code in 0 1 2 3 4 5 6 7; do echo "band${code}_mhz = ${band_mhz[code]}"; done
echo "band = $band"
echo "vctrl_v = $vctrl"
echo "ring_mhz = $ring"
echo "cpu_s = $(calc "printf \"%.1f\", $(cpu_now) - $start_cpu")"
