* loop_cosim smoke run: reference and divider pulses into pll_ctrl through d_cosim, N = 9.8304

.param vdd = 1.8
.param tref = 20n
.param tdiv = 20n
.param tdiv0 = 3n

vdd vdd 0 {vdd}
* rst_n starts high so that Verilator sees the falling edge and applies the reset values
vrst rst_n 0 pulse({vdd} 0 0.1n 50p 50p 1n 1)
vref ref_clk 0 pulse(0 {vdd} 0 100p 100p {tref/2 - 100p} {tref})
vdiv div_clk 0 pulse(0 {vdd} {tdiv0} 100p 100p {tdiv/2 - 100p} {tdiv})
vack mux_ack 0 0

* bridges with explicit 100 ps delays and edges (the defaults are 1 ns)
aadc [mux_ack rst_n div_clk ref_clk] [d_ack d_rst_n d_div d_ref] adc100
.model adc100 adc_bridge in_low = 0.9 in_high = 0.9 rise_delay = 100p fall_delay = 100p

actrl [d_ack d_rst_n d_div d_ref]
+ [d_p2 d_p1 d_p0 d_cp_hold d_band2 d_band1 d_band0 d_ss2 d_ss1 d_ss0 d_preset1 d_preset0 d_sel d_mux_reset d_lock d_ref_lost]
+ pll_ctrl
.model pll_ctrl d_cosim simulation = "build/cosim/loop_cosim_9p8304.so" delay = 100p

adac [d_p2 d_p1 d_p0 d_cp_hold d_band2 d_band1 d_band0 d_ss2 d_ss1 d_ss0 d_preset1 d_preset0 d_sel d_mux_reset d_lock d_ref_lost]
+ [p2 p1 p0 cp_hold band2 band1 band0 ss2 ss1 ss0 preset1 preset0 sel mux_reset lock ref_lost] dac100
.model dac100 dac_bridge out_low = 0 out_high = {vdd} out_undef = {vdd/2} t_rise = 100p t_fall = 100p

.control
set num_threads = 1
tran 100p 2u
rusage time trantime traniter

* divider code as a number, on a 100 ps grid
let pcode = (4 * v(p2) + 2 * v(p1) + v(p0)) / 1.8
let hold = v(cp_hold)
let ss_msb = v(ss2)
linearize pcode hold ss_msb

* sample each divider cycle 1 ns after its edge, mid-cycle and 0.5 ns before the next edge,
* from the third edge, where the modulator loads its start state
let step = 100p
let tdiv = 20n
let tdiv0 = 3n
let first = 2
let ncycles = 96
let sum = 0
let moved = 0
let changes = 0
let bad_range = 0
let previous = -1
let k = first
while k < first + ncycles
  let tedge = tdiv0 + k * tdiv
  let pearly = pcode[floor((tedge + 1n) / step + 0.5)]
  let pmid = pcode[floor((tedge + tdiv / 2) / step + 0.5)]
  let plate = pcode[floor((tedge + tdiv - 0.5n) / step + 0.5)]
  if abs(pearly - pmid) > 0.1 | abs(plate - pmid) > 0.1
    let moved = moved + 1
  end
  if pmid < -0.1 | pmid > 6.1
    let bad_range = bad_range + 1
  end
  if k > first & abs(pmid - previous) > 0.1
    let changes = changes + 1
  end
  let previous = pmid
  let sum = sum + pmid
  let k = k + 1
end
let ymean = sum / ncycles + 8 - 9
* pump held until the divider's falling edge after its second rising edge (33 ns)
let hold_before = hold[300]
let hold_after = hold[400]
let hold_late = hold[19000]
let ss_late = ss_msb[19000]

echo
print ncycles changes moved bad_range ymean hold_before hold_after hold_late ss_late
let start_ok = hold_before gt 0.9 & hold_after lt 0.9
if moved eq 0 & bad_range eq 0 & changes gt 20 & abs(ymean - 0.8304) lt 0.03 & start_ok & hold_late lt 0.9 & ss_late gt 0.9
  echo "cosim_smoke: PASS"
else
  echo "cosim_smoke: FAIL"
end
quit
.endc

.end
