* Top band at the top of the control window, ring loaded as in the PLL

* supplies and reference
vsup vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 10k

* bias and regulator at ss code 7
xbias vref vrefb ibias_cp ibias_ota ibias_ldo vlow vmid vhigh vdd 0 bias
xldo vrefb vdd vdd vdd vreg ibias_ldo vdd 0 ldo
cw_vreg vreg 0 50f
cw_vrefb vrefb 0 20f
cw_ibias ibias_ldo 0 20f
cw_ibias_cp ibias_cp 0 20f
cw_ibias_ota ibias_ota 0 20f

* band 7, control at 1.25 V through the filter's output resistance
vctl vctl_src 0 1.25
rctl vctl_src vctrl 1k
cw_vctrl vctrl 0 30f
vband band 0 {vdd}

* ring, buffer, divider at modulus 8 and the mux input
xvco vctrl band band band ring vreg 0 vco
xbuf ring clk vdd 0 ringbuf
xmmd clk 0 0 0 div_out vdd 0 mmd
cw_ring ring 0 10f
cw_clk clk 0 30f
cw_mux clk 0 5f
cw_div div_out 0 20f

.ic v(xvco.r1)=0 v(xvco.r2)=1.5
.save v(clk) v(vreg)
.csparam vsupply = {vdd}

.control
set num_threads=1
let vhalf = vsupply / 2
tran 10p 30n 0 10p

* failed measures keep their old values, so each is checked against its preset
let t1 = 0
let t2 = 0
meas tran t1 when v(clk)=$&vhalf rise=5 > /dev/null
meas tran t2 when v(clk)=$&vhalf rise=15 > /dev/null
meas tran vr avg v(vreg) from=t1 to=t2 > /dev/null
set run = $curplot
setplot const
let t1 = {$run}.t1
let t2 = {$run}.t2
let vr = {$run}.vr
if t2 > t1 and t1 > 0
  let f = 10e-6 / (t2 - t1)
  echo "f_high_mhz = $&f"
  echo "vreg_v = $&vr"
else
  echo "measure failed: no ten periods of the ring buffer output"
end
.endc

.end
