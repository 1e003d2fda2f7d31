* Pump replica loop gain and phase margin, both switches off and one held on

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
vout out 0 dc 0.8 ac 1
xpump up upb dn dnb hold ibias out vdd 0 cp
.csparam vdd_v = {vdd}

.control
set num_threads=1
let worst = 1000
let high = 0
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
    ac dec 40 10k 300meg
    * The amplifier's inputs are the replica node and out, so the loop is unity feedback and T = H / (1 - H).
    let h = v(xpump.replica) / v(out)
    let gain = abs(h / (1 - h))
    let phase = 180 / pi * cph(h / (1 - h))
    let fc = -1
    let at_fc = 0
    meas ac fc when gain=1 fall=last
    meas ac at_fc find phase when gain=1 fall=last
    let margin = at_fc + 180
    let margin = margin - 360 * floor((margin + 180) / 360)
    if fc < 0
      echo "error: no crossover (state $state, out $volts V)"
      let margin = -999
    end
    echo "state $state out $volts V: crossover $&fc Hz, margin $&margin deg"
    if margin < worst
      let worst = margin
    end
    if fc > high
      let high = fc
    end
    destroy all
  end
end
let high_mhz = high / 1e6
echo "replica_margin_min_deg = $&worst"
echo "replica_crossover_max_mhz = $&high_mhz"
.endc
.end
