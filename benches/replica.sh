#!/usr/bin/env bash
# Pump replica loop gain at one corner, broken at the amplifier's output
set -euo pipefail

run=${SIGNOFF_DIR:?run folder}
header=${SIGNOFF_HEADER:?model header}
netlist=${SIGNOFF_NETLIST:?cells netlist}

fail() { echo "replica: $*" >&2; exit 1; }

ticks=$(getconf CLK_TCK)
cpu() { awk -v hz="$ticks" '{ printf "%.2f", ($14 + $15 + $16 + $17) / hz }' /proc/$$/stat; }
start_cpu=$(cpu)

cd "$run"

# Break between xota and gate_up
# The pump's own netlist is left as it is. This run's copy of the cells gets a 0 V source from the amplifier's
# output (new node ota_out) to the node it drove, and a 0 A source into that node, for the two injections.
awk '
    tolower($1) == ".subckt" { inside = tolower($2) == "cp" }
    inside && tolower($1) ~ /^\.ends/ { inside = 0 }
    inside && continued { continued = 0; if ($1 ~ /^\+/) bad = "it continues on the next line" }
    inside && !/^\*/ && / ota_out( |$)/ { bad = "node ota_out is already in use" }
    inside && tolower($1) == "xota" {
        found++
        if (NF < 8 || tolower($8) != "cp_ota") bad = "it is not six nodes and cp_ota"
        load = $4
        $4 = "ota_out"
        print
        print "vbreak ota_out " load " dc 0 ac 0"
        print "ibreak 0 " load " dc 0 ac 0"
        continued = 1
        next
    }
    { print }
    END {
        if (found != 1) bad = "found " found + 0 " instances"
        if (bad) { print "xota in .subckt cp: " bad > "/dev/stderr"; exit 1 }
    }' "$netlist" > cells_break.spice || fail "cannot break the replica loop in $netlist"

# Deck
{
    echo "* Pump replica loop gain, series and shunt injection at the amplifier output"
    echo ".include $header"
    echo ".include $run/cells_break.spice"
    cat <<'EOF'

vsup vdd 0 {vdd}
rvref vref vrefin 10k
vvref vrefin 0 {vref}
xbias vref vrefb ibias ibias_ota ibias_ldo vlow vmid vhigh vdd 0 bias
vota ibias_ota vdd 0
vldo ibias_ldo vdd 0

vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vhold hold 0 0
* The loop filter holds out far below the replica loop's crossover, so a source stands in for it.
vout out 0 0.8
xpump up upb dn dnb hold ibias out vdd 0 cp
.csparam vdd_v = {vdd}

.control
set num_threads=1

* state 0 both off, 1 UP held on, 2 DN held on
foreach state 0 1 2
  let up_level = 0
  let dn_level = 0
  if $state = 1
    let up_level = const.vdd_v
  end
  if $state = 2
    let dn_level = const.vdd_v
  end
  let upb_level = const.vdd_v - up_level
  let dnb_level = const.vdd_v - dn_level
  alter vup dc = $&up_level
  alter vupb dc = $&upb_level
  alter vdn dc = $&dn_level
  alter vdnb dc = $&dnb_level

  foreach volts 0.35 0.8 1.25
    alter vout dc = $volts

    * series voltage injection
    * gate_up sits 1 V below ota_out here, as vbreak injects 1 V from ota_out to it.
    alter v.xpump.vbreak acmag = 1
    alter i.xpump.ibreak acmag = 0
    ac dec 40 10k 300meg
    set series = $curplot
    let voltage_ratio = -v(xpump.ota_out) / (v(xpump.ota_out) - 1)

    * shunt current injection into gate_up
    alter v.xpump.vbreak acmag = 0
    alter i.xpump.ibreak acmag = 1
    ac dec 40 10k 300meg
    let current_ratio = -i(v.xpump.vbreak) / (i(v.xpump.vbreak) + 1)

    * loop gain from the two injections (M. Tian et al., "Striving for small-signal stability",
    * IEEE Circuits and Devices Magazine, 2001)
    let tv = {$series}.voltage_ratio
    let loop = (tv * current_ratio - 1) / (tv + current_ratio + 2)
    let gain = abs(loop)
    let phase = 180 / pi * cph(loop)
    let fc = -1
    let at_fc = 0
    meas ac fc when gain=1 fall=last
    meas ac at_fc find phase when gain=1 fall=last
    let margin = at_fc + 180
    let margin = margin - 360 * floor((margin + 180) / 360)
    echo "loop_point $state $volts $&fc $&margin"
    destroy all
  end
end
.endc
.end
EOF
} > replica.sp

ngspice -b replica.sp > replica.log 2>&1 || fail "ngspice failed (see $run/replica.log)"

# Results, every point with its crossover
awk -v file="$run/replica.log" '
    BEGIN { label[0] = "both off"; label[1] = "UP held on"; label[2] = "DN held on"
            printf "%-12s %6s %14s %11s\n", "state", "out_v", "crossover_mhz", "margin_deg" }
    $1 != "loop_point" { next }
    {
        for (k = 2; k <= 5; k++)
            if ($k !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) { print "bad number in " file ": " $0 > "/dev/stderr"; bad = 1 }
        count++
        if ($4 <= 0) {
            printf "%-12s %6s %14s %11s\n", label[$2], $3, "none", "none"
            print "no crossover with " label[$2] " at out " $3 " V" > "/dev/stderr"
            bad = 1
            next
        }
        printf "%-12s %6s %14.4f %11.2f\n", label[$2], $3, $4 / 1e6, $5
        if (!seen || $5 < worst) worst = $5
        if (!seen || $4 > high) high = $4
        seen = 1
    }
    END {
        if (count != 9) { print file ": expected 9 points, found " count + 0 > "/dev/stderr"; bad = 1 }
        if (bad) exit 1
        printf "replica_margin_min_deg = %.3f\n", worst
        printf "replica_crossover_max_mhz = %.4f\n", high / 1e6
    }' replica.log > replica.txt || { cat replica.txt; fail "no margin for every point (see $run/replica.log)"; }

# A failed measure leaves its preset value, so the log is checked as well
if grep -Eiq '^error|failed!|singular matrix|timestep too small' replica.log; then
    cat replica.txt
    fail "a measure or an analysis failed (see $run/replica.log)"
fi
cat replica.txt

end_cpu=$(cpu)
awk -v a="$start_cpu" -v b="$end_cpu" 'BEGIN { printf "cpu_s = %.1f\n", b - a }'
