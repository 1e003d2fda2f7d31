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

* band 0
alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = 0
alter vctl dc = 0.35
tran 25p 45n 0 25p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b0_v0p35 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b0_v0p35_mhz = $&f_b0_v0p35"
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
  echo "measure failed: band 0 at 0.35 V"
  let fails = fails + 1
end
alter vctl dc = 0.575
tran 25p 45n 0 25p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b0_v0p575 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b0_v0p575_mhz = $&f_b0_v0p575"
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
  echo "measure failed: band 0 at 0.575 V"
  let fails = fails + 1
end
alter vctl dc = 0.8
tran 25p 45n 0 25p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b0_v0p80 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b0_v0p80_mhz = $&f_b0_v0p80"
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
  echo "measure failed: band 0 at 0.8 V"
  let fails = fails + 1
end
alter vctl dc = 1.025
tran 25p 45n 0 25p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b0_v1p025 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b0_v1p025_mhz = $&f_b0_v1p025"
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
  echo "measure failed: band 0 at 1.025 V"
  let fails = fails + 1
end
alter vctl dc = 1.25
tran 25p 45n 0 25p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b0_v1p25 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b0_v1p25_mhz = $&f_b0_v1p25"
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
  echo "measure failed: band 0 at 1.25 V"
  let fails = fails + 1
end

* band 1
alter vband0 dc = $&vsupply
alter vband1 dc = 0
alter vband2 dc = 0
alter vctl dc = 0.35
tran 22p 40n 0 22p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b1_v0p35 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b1_v0p35_mhz = $&f_b1_v0p35"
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
  echo "measure failed: band 1 at 0.35 V"
  let fails = fails + 1
end
alter vctl dc = 0.575
tran 22p 40n 0 22p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b1_v0p575 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b1_v0p575_mhz = $&f_b1_v0p575"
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
  echo "measure failed: band 1 at 0.575 V"
  let fails = fails + 1
end
alter vctl dc = 0.8
tran 22p 40n 0 22p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b1_v0p80 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b1_v0p80_mhz = $&f_b1_v0p80"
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
  echo "measure failed: band 1 at 0.8 V"
  let fails = fails + 1
end
alter vctl dc = 1.025
tran 22p 40n 0 22p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b1_v1p025 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b1_v1p025_mhz = $&f_b1_v1p025"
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
  echo "measure failed: band 1 at 1.025 V"
  let fails = fails + 1
end
alter vctl dc = 1.25
tran 22p 40n 0 22p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b1_v1p25 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b1_v1p25_mhz = $&f_b1_v1p25"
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
  echo "measure failed: band 1 at 1.25 V"
  let fails = fails + 1
end

* band 2
alter vband0 dc = 0
alter vband1 dc = $&vsupply
alter vband2 dc = 0
alter vctl dc = 0.35
tran 20p 35n 0 20p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b2_v0p35 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b2_v0p35_mhz = $&f_b2_v0p35"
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
  echo "measure failed: band 2 at 0.35 V"
  let fails = fails + 1
end
alter vctl dc = 0.575
tran 20p 35n 0 20p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b2_v0p575 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b2_v0p575_mhz = $&f_b2_v0p575"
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
  echo "measure failed: band 2 at 0.575 V"
  let fails = fails + 1
end
alter vctl dc = 0.8
tran 20p 35n 0 20p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b2_v0p80 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b2_v0p80_mhz = $&f_b2_v0p80"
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
  echo "measure failed: band 2 at 0.8 V"
  let fails = fails + 1
end
alter vctl dc = 1.025
tran 20p 35n 0 20p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b2_v1p025 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b2_v1p025_mhz = $&f_b2_v1p025"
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
  echo "measure failed: band 2 at 1.025 V"
  let fails = fails + 1
end
alter vctl dc = 1.25
tran 20p 35n 0 20p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b2_v1p25 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b2_v1p25_mhz = $&f_b2_v1p25"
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
  echo "measure failed: band 2 at 1.25 V"
  let fails = fails + 1
end

* band 3
alter vband0 dc = $&vsupply
alter vband1 dc = $&vsupply
alter vband2 dc = 0
alter vctl dc = 0.35
tran 17p 30n 0 17p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b3_v0p35 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b3_v0p35_mhz = $&f_b3_v0p35"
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
  echo "measure failed: band 3 at 0.35 V"
  let fails = fails + 1
end
alter vctl dc = 0.575
tran 17p 30n 0 17p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b3_v0p575 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b3_v0p575_mhz = $&f_b3_v0p575"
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
  echo "measure failed: band 3 at 0.575 V"
  let fails = fails + 1
end
alter vctl dc = 0.8
tran 17p 30n 0 17p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b3_v0p80 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b3_v0p80_mhz = $&f_b3_v0p80"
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
  echo "measure failed: band 3 at 0.8 V"
  let fails = fails + 1
end
alter vctl dc = 1.025
tran 17p 30n 0 17p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b3_v1p025 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b3_v1p025_mhz = $&f_b3_v1p025"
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
  echo "measure failed: band 3 at 1.025 V"
  let fails = fails + 1
end
alter vctl dc = 1.25
tran 17p 30n 0 17p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b3_v1p25 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b3_v1p25_mhz = $&f_b3_v1p25"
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
  echo "measure failed: band 3 at 1.25 V"
  let fails = fails + 1
end

* band 4
alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = $&vsupply
alter vctl dc = 0.35
tran 15p 25n 0 15p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b4_v0p35 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b4_v0p35_mhz = $&f_b4_v0p35"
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
  echo "measure failed: band 4 at 0.35 V"
  let fails = fails + 1
end
alter vctl dc = 0.575
tran 15p 25n 0 15p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b4_v0p575 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b4_v0p575_mhz = $&f_b4_v0p575"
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
  echo "measure failed: band 4 at 0.575 V"
  let fails = fails + 1
end
alter vctl dc = 0.8
tran 15p 25n 0 15p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b4_v0p80 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b4_v0p80_mhz = $&f_b4_v0p80"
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
  echo "measure failed: band 4 at 0.8 V"
  let fails = fails + 1
end
alter vctl dc = 1.025
tran 15p 25n 0 15p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b4_v1p025 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b4_v1p025_mhz = $&f_b4_v1p025"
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
  echo "measure failed: band 4 at 1.025 V"
  let fails = fails + 1
end
alter vctl dc = 1.25
tran 15p 25n 0 15p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b4_v1p25 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b4_v1p25_mhz = $&f_b4_v1p25"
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
  echo "measure failed: band 4 at 1.25 V"
  let fails = fails + 1
end

* band 5
alter vband0 dc = $&vsupply
alter vband1 dc = 0
alter vband2 dc = $&vsupply
alter vctl dc = 0.35
tran 13p 22n 0 13p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b5_v0p35 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b5_v0p35_mhz = $&f_b5_v0p35"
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
  echo "measure failed: band 5 at 0.35 V"
  let fails = fails + 1
end
alter vctl dc = 0.575
tran 13p 22n 0 13p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b5_v0p575 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b5_v0p575_mhz = $&f_b5_v0p575"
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
  echo "measure failed: band 5 at 0.575 V"
  let fails = fails + 1
end
alter vctl dc = 0.8
tran 13p 22n 0 13p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b5_v0p80 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b5_v0p80_mhz = $&f_b5_v0p80"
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
  echo "measure failed: band 5 at 0.8 V"
  let fails = fails + 1
end
alter vctl dc = 1.025
tran 13p 22n 0 13p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b5_v1p025 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b5_v1p025_mhz = $&f_b5_v1p025"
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
  echo "measure failed: band 5 at 1.025 V"
  let fails = fails + 1
end
alter vctl dc = 1.25
tran 13p 22n 0 13p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b5_v1p25 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b5_v1p25_mhz = $&f_b5_v1p25"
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
  echo "measure failed: band 5 at 1.25 V"
  let fails = fails + 1
end

* band 6
alter vband0 dc = 0
alter vband1 dc = $&vsupply
alter vband2 dc = $&vsupply
alter vctl dc = 0.35
tran 11p 20n 0 11p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b6_v0p35 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b6_v0p35_mhz = $&f_b6_v0p35"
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
  echo "measure failed: band 6 at 0.35 V"
  let fails = fails + 1
end
alter vctl dc = 0.575
tran 11p 20n 0 11p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b6_v0p575 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b6_v0p575_mhz = $&f_b6_v0p575"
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
  echo "measure failed: band 6 at 0.575 V"
  let fails = fails + 1
end
alter vctl dc = 0.8
tran 11p 20n 0 11p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b6_v0p80 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b6_v0p80_mhz = $&f_b6_v0p80"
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
  echo "measure failed: band 6 at 0.8 V"
  let fails = fails + 1
end
alter vctl dc = 1.025
tran 11p 20n 0 11p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b6_v1p025 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b6_v1p025_mhz = $&f_b6_v1p025"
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
  echo "measure failed: band 6 at 1.025 V"
  let fails = fails + 1
end
alter vctl dc = 1.25
tran 11p 20n 0 11p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b6_v1p25 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b6_v1p25_mhz = $&f_b6_v1p25"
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
  echo "measure failed: band 6 at 1.25 V"
  let fails = fails + 1
end

* band 7
alter vband0 dc = $&vsupply
alter vband1 dc = $&vsupply
alter vband2 dc = $&vsupply
alter vctl dc = 0.35
tran 10p 18n 0 10p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b7_v0p35 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b7_v0p35_mhz = $&f_b7_v0p35"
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
  echo "measure failed: band 7 at 0.35 V"
  let fails = fails + 1
end
alter vctl dc = 0.575
tran 10p 18n 0 10p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b7_v0p575 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b7_v0p575_mhz = $&f_b7_v0p575"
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
  echo "measure failed: band 7 at 0.575 V"
  let fails = fails + 1
end
alter vctl dc = 0.8
tran 10p 18n 0 10p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b7_v0p80 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b7_v0p80_mhz = $&f_b7_v0p80"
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
  echo "measure failed: band 7 at 0.8 V"
  let fails = fails + 1
end
alter vctl dc = 1.025
tran 10p 18n 0 10p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b7_v1p025 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b7_v1p025_mhz = $&f_b7_v1p025"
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
  echo "measure failed: band 7 at 1.025 V"
  let fails = fails + 1
end
alter vctl dc = 1.25
tran 10p 18n 0 10p
let t1 = 0
let t2 = 0
let tf = 0
let vr = 0
meas tran t1 when v(clk)=$&vhalf rise=3
meas tran t2 when v(clk)=$&vhalf rise=7
meas tran tf when v(clk)=$&vhalf fall=3
meas tran vr avg v(vreg) from=t1 to=t2
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let tf = {$run}.tf
let vr = {$run}.vr
destroy $run
if t2 > t1 and t1 > 0 and tf > 0
  let f_b7_v1p25 = 4e-6 / (t2 - t1)
  let high = tf - t1
  let period = (t2 - t1) / 4
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period
  echo "f_b7_v1p25_mhz = $&f_b7_v1p25"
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
  echo "measure failed: band 7 at 1.25 V"
  let fails = fails + 1
end

* gain at vmid, from the two neighbouring points
let kvco_b0 = (f_b0_v1p025 - f_b0_v0p575) / 0.45
echo "kvco_b0_mhz_per_v = $&kvco_b0"
let kvco_b1 = (f_b1_v1p025 - f_b1_v0p575) / 0.45
echo "kvco_b1_mhz_per_v = $&kvco_b1"
let kvco_b2 = (f_b2_v1p025 - f_b2_v0p575) / 0.45
echo "kvco_b2_mhz_per_v = $&kvco_b2"
let kvco_b3 = (f_b3_v1p025 - f_b3_v0p575) / 0.45
echo "kvco_b3_mhz_per_v = $&kvco_b3"
let kvco_b4 = (f_b4_v1p025 - f_b4_v0p575) / 0.45
echo "kvco_b4_mhz_per_v = $&kvco_b4"
let kvco_b5 = (f_b5_v1p025 - f_b5_v0p575) / 0.45
echo "kvco_b5_mhz_per_v = $&kvco_b5"
let kvco_b6 = (f_b6_v1p025 - f_b6_v0p575) / 0.45
echo "kvco_b6_mhz_per_v = $&kvco_b6"
let kvco_b7 = (f_b7_v1p025 - f_b7_v0p575) / 0.45
echo "kvco_b7_mhz_per_v = $&kvco_b7"

* summary, withheld if any point failed to measure
echo "meas_failures = $&fails"
if fails = 0
  let f_low = f_b0_v0p35
  let f_high = f_b7_v1p25
  let overlap = 1000
  let ov = 100 * (f_b0_v1p25 - f_b1_v0p35) / f_b1_v0p35
  if ov < overlap
    let overlap = ov
  end
  let ov = 100 * (f_b1_v1p25 - f_b2_v0p35) / f_b2_v0p35
  if ov < overlap
    let overlap = ov
  end
  let ov = 100 * (f_b2_v1p25 - f_b3_v0p35) / f_b3_v0p35
  if ov < overlap
    let overlap = ov
  end
  let ov = 100 * (f_b3_v1p25 - f_b4_v0p35) / f_b4_v0p35
  if ov < overlap
    let overlap = ov
  end
  let ov = 100 * (f_b4_v1p25 - f_b5_v0p35) / f_b5_v0p35
  if ov < overlap
    let overlap = ov
  end
  let ov = 100 * (f_b5_v1p25 - f_b6_v0p35) / f_b6_v0p35
  if ov < overlap
    let overlap = ov
  end
  let ov = 100 * (f_b6_v1p25 - f_b7_v0p35) / f_b7_v0p35
  if ov < overlap
    let overlap = ov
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
