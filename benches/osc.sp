* Ring tuning sweep with the regulator and bias

* supplies and reference
vsup vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 10k

* bias and regulator, ss code 7 for the full 1.5 V
xbias vref vrefb vdd vdd ibias_ldo vlow vmid vhigh vdd 0 bias
xldo vrefb vdd vdd vdd vreg ibias_ldo vdd 0 ldo
cw_vreg vreg 0 50f
cw_vrefb vrefb 0 20f
cw_ibias ibias_ldo 0 20f

* control voltage and band bits
vctl vctrl 0 0.8
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0

* ring, buffer and its loads (divider input 5 fF, mux input 5 fF, wire 20 fF)
xvco vctrl band0 band1 band2 ring vreg 0 vco
xbuf ring clk vdd 0 ringbuf
cw_ring ring 0 10f
cw_mmd clk 0 5f
cw_mux clk 0 5f
cw_clk clk 0 20f

* kick the ring off its metastable point
.ic v(xvco.r1)=0 v(xvco.r2)=1.5

.save v(clk) v(vreg)
.csparam vsupply = {vdd}

.control
set num_threads=1
let vhalf = vsupply / 2
let vreg_lo = 10
let vreg_hi = 0
let duty_lo = 100
let duty_hi = 0
let fails = 0

* time step and stop time per band, control points
* Each band's step gives 50 points a cycle at its fastest (1.25 V at ff, CI run of 54527d6), as the block
* characterisation's ring part does. Against the steps before (about 70 points a cycle) band 3 read 0.05 to 0.12%
* lower at tt, for a third less CPU.
compose time_step values 35p 31p 28p 25p 22p 19p 16p 14p
compose stop_time values 45n 40n 35n 30n 25n 22n 20n 18n
compose volts values 0.35 0.575 0.8 1.025 1.25
let freq = vector(40) * 0
let good = vector(40) * 0

foreach band 0 1 2 3 4 5 6 7
  let level0 = ($band % 2) * vsupply
  let level1 = (floor($band / 2) % 2) * vsupply
  let level2 = floor($band / 4) * vsupply
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  let step = time_step[$band]
  let stop = stop_time[$band]
  let point = 0
  foreach tag 0p35 0p575 0p80 1p025 1p25
    let vc = volts[point]
    alter vctl dc = $&vc
    tran $&step $&stop 0 $&step

    * Measures print to /dev/null, because signoff judges every name = value line.
    let t1 = 0
    let t2 = 0
    let tf = 0
    let vr = 0
    meas tran t1 when v(clk)=$&vhalf rise=3 > /dev/null
    meas tran t2 when v(clk)=$&vhalf rise=7 > /dev/null
    meas tran tf when v(clk)=$&vhalf fall=3 > /dev/null
    meas tran vr avg v(vreg) from=t1 to=t2 > /dev/null
    set run = $curplot
    setplot const
    let t1 = {$run}.t1
    let t2 = {$run}.t2
    let tf = {$run}.tf
    let vr = {$run}.vr
    destroy $run

    let index = $band * 5 + point
    if t2 > t1 and t1 > 0 and tf > 0
      let f = 4e-6 / (t2 - t1)
      let freq[index] = f
      let good[index] = 1
      let high = tf - t1
      let period = (t2 - t1) / 4
      if high < 0
        let high = high + period
      end
      let duty = 100 * high / period
      echo "f_b{$band}_v{$tag}_mhz = $&f"
      if vr < vreg_lo
        let vreg_lo = vr
      end
      if vr > vreg_hi
        let vreg_hi = vr
      end
      if duty < duty_lo
        let duty_lo = duty
      end
      if duty > duty_hi
        let duty_hi = duty
      end
    else
      echo "measure failed: band $band at $&vc V"
      let fails = fails + 1
    end
    let point = point + 1
  end
end

* gain at vmid, from the two neighbouring points
foreach band 0 1 2 3 4 5 6 7
  let below = $band * 5 + 1
  let above = $band * 5 + 3
  let both = good[below] * good[above]
  if both > 0
    let kvco = (freq[above] - freq[below]) / 0.45
    echo "kvco_b{$band}_mhz_per_v = $&kvco"
  end
end

* summary, withheld if any point failed to measure
echo "measure failures: $&fails"
if fails = 0
  let f_low = freq[0]
  let f_high = freq[39]
  let overlap = 1000
  let lower = 0
  dowhile lower < 7
    let top = lower * 5 + 4
    let bottom = lower * 5 + 5
    let ov = 100 * (freq[top] - freq[bottom]) / freq[bottom]
    if ov < overlap
      let overlap = ov
    end
    let lower = lower + 1
  end
  echo "f_low_mhz = $&f_low"
  echo "f_high_mhz = $&f_high"
  echo "overlap_pct = $&overlap"
  echo "vreg_min_v = $&vreg_lo"
  echo "vreg_max_v = $&vreg_hi"
  echo "duty_min_pct = $&duty_lo"
  echo "duty_max_pct = $&duty_hi"
end
.endc

.end
