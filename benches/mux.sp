* glitch-free clock mux switching under load, and a reset of the logic while the mux passes the loop clock

vsup vdd 0 {vdd}

* reference: 50 MHz, 1 ns edges, 1 kohm source
* It runs through the switching case and then only in windows around the reset case's events, because every
* reference edge costs the solver about 50 time points.
vref_src ref_src ref_src_1 pulse(0 {vdd} 5n 1n 1n 9n 20n 27)
vref_src2 ref_src_1 ref_src_2 pulse(0 {vdd} 1030n 1n 1n 9n 20n 11)
vref_src3 ref_src_2 ref_src_3 pulse(0 {vdd} 1300n 1n 1n 9n 20n 7)
vref_src4 ref_src_3 ref_src_4 pulse(0 {vdd} 1910n 1n 1n 9n 20n 11)
vref_src5 ref_src_4 ref_src_5 pulse(0 {vdd} 2180n 1n 1n 9n 20n 7)
vref_src6 ref_src_5 ref_src_6 pulse(0 {vdd} 2790n 1n 1n 9n 20n 11)
vref_src7 ref_src_6 0 pulse(0 {vdd} 3060n 1n 1n 9n 20n 7)
rref_src ref_src ref_in 1k
xrefbuf ref_in ref vdd 0 refbuf
cref_load ref 0 33f

* loop clock: 600 MHz ring swing (0 to 1.5 V), 100 ps edges, 500 ohm source, through the ring buffer
vring_src ring_src ring_src_1 pulse(0 1.5 0.3n 100p 100p 733.3p 1.6667n 325)
vring_src2 ring_src_1 ring_src_2 pulse(0 1.5 1105n 100p 100p 733.3p 1.6667n 42)
vring_src3 ring_src_2 ring_src_3 pulse(0 1.5 1985n 100p 100p 733.3p 1.6667n 42)
vring_src4 ring_src_3 0 pulse(0 1.5 2865n 100p 100p 733.3p 1.6667n 42)
rring_src ring_src ring 500
cring_load ring 0 10f
xringbuf ring pll vdd 0 ringbuf
* divider input and wire
cpll_load pll 0 30f

* switching case: sel edges placed on clock edges and one reversal mid-handshake
vsel_src sel_src 0 pwl(0 0 95.45n 0 95.5n {vdd} 175.45n {vdd} 175.5n 0 256.05n 0 256.1n {vdd}
+ 335.45n {vdd} 335.5n 0 355.9n 0 355.95n {vdd} 440n {vdd} 440.05n 0)
vreset_src reset_src 0 pwl(0 {vdd} 30n {vdd} 30.05n 0)

* reset case: the logic as the product resets it, held in reset through the switching case
* Its power-up, relock and drain run on a fast bench clock while the reference is stopped, and the reference
* takes over a few cycles before each event that the mux sees (sel rising, the reset, mux_reset). The top
* (benches/mux_cosim.sv) parks the logic at lock, but the drain window follows the logic's own count: mux_reset
* rises on the falling edge after the 72nd clock edge from the release of rst_n.
* Each fast window is a 2 GHz sine from 0 V that a second, inverted sine cancels after a whole number of cycles.
* A pulse would cost about 20 time points a cycle at its corners, where a sine costs the step limit (200 ps,
* under half a cycle, so no edge is missed).
vfast1 fast fast_1 sin({vdd/2} {-vdd/2} 2G 561n 0 90)
vfast2 fast_1 fast_2 sin({-vdd/2} {vdd/2} 2G 1011n 0 90)
vfast3 fast_2 fast_3 sin({vdd/2} {-vdd/2} 2G 1250n 0 90)
vfast4 fast_3 fast_4 sin({-vdd/2} {vdd/2} 2G 1283.5n 0 90)
vfast5 fast_4 fast_5 sin({vdd/2} {-vdd/2} 2G 1440n 0 90)
vfast6 fast_5 fast_6 sin({-vdd/2} {vdd/2} 2G 1890n 0 90)
vfast7 fast_6 fast_7 sin({vdd/2} {-vdd/2} 2G 2130n 0 90)
vfast8 fast_7 fast_8 sin({-vdd/2} {vdd/2} 2G 2163.5n 0 90)
vfast9 fast_8 fast_9 sin({vdd/2} {-vdd/2} 2G 2320n 0 90)
vfast10 fast_9 fast_10 sin({-vdd/2} {vdd/2} 2G 2770n 0 90)
vfast11 fast_10 fast_11 sin({vdd/2} {-vdd/2} 2G 3010n 0 90)
vfast12 fast_11 0 sin({-vdd/2} {vdd/2} 2G 3043.5n 0 90)
* rst_n falls 0.15, 0.71 and 1.26 ns after a loop-clock source edge, a third of a period apart
vrst rst_n 0 pwl(0 0 560n 0 560.05n {vdd}
+ 1155.1500n {vdd} 1155.2000n 0 1195n 0 1195.05n {vdd}
+ 2035.7056n {vdd} 2035.7556n 0 2075n 0 2075.05n {vdd}
+ 2916.2611n {vdd} 2916.3111n 0 2955n 0 2955.05n {vdd})
aadc [ack rst_n fast ref] [d_ack d_rst_n d_fast d_ref] adc_ctl
.model adc_ctl adc_bridge in_low = {vdd/2} in_high = {vdd/2} rise_delay = 100p fall_delay = 100p
actl [d_ack d_rst_n d_fast d_ref] [d_lock d_sel d_mux_reset] logic
.model logic d_cosim simulation = "$ROOT/build/cosim/mux_cosim.so" delay = 100p
adac [d_sel d_mux_reset] [l_sel l_mux_reset] dac_ctl
.model dac_ctl dac_bridge out_low = 0 out_high = {vdd} out_undef = 0 t_rise = 100p t_fall = 100p

* sel and reset drivers, kit cells taking either case
xsel_drv sel_src l_sel 0 0 vdd vdd sel sky130_fd_sc_hd__or2_2
cw_sel sel 0 10f
xreset_drv reset_src l_mux_reset 0 0 vdd vdd mux_reset sky130_fd_sc_hd__or2_2
cw_mux_reset mux_reset 0 10f

xmux ref pll sel mux_reset mux_out ack vdd 0 clkmux
xoutbuf mux_out clk_out vdd 0 outbuf
cclk_load clk_out 0 200f
xclk_flop clk_out 0 0 0 vdd vdd clk_q sky130_fd_sc_hd__dfxtp_1
xack_load ack 0 0 vdd vdd ack_q sky130_fd_sc_hd__inv_1

.control
set num_threads=1
tran 5p 3200n 0 200p

let th = mean(v(vdd)) / 2

* mid-supply crossings of clk_out after the mux reset at the start
let n = length(time)
let above = v(clk_out) gt th
let after = time[1,n-1] gt 40e-9
let flips = abs(above[1,n-1] - above[0,n-2]) * after
let count = floor(mean(flips) * (n - 1) + 0.5)
let switching = floor(mean(flips * (time[1,n-1] lt 545e-9)) * (n - 1) + 0.5)

* shortest phase, over both cases and over each alone
let shortest = 1
let shortest_switching = 1
let shortest_reset = 1
let last = 0
let k = 1
while k <= count
  meas tran crossing when v(clk_out)=$&th cross=$&k td=40n > /dev/null
  if k > 1
    let phase = crossing - last
    if phase < shortest
      let shortest = phase
    end
    if crossing < 545e-9
      if phase < shortest_switching
        let shortest_switching = phase
      end
    end
    if last > 560e-9
      if phase < shortest_reset
        let shortest_reset = phase
      end
    end
  end
  let last = crossing
  let k = k + 1
end

* reset case, for each phase: sel rises and the mux takes the loop clock, the reset drops sel and the mux
* goes back to the reference, and mux_reset stays low until the drain has ended
* Times are the reference window's start, the rst_n fall, the drain's end and the end of the last window.
compose window_start values 1030e-9 1910e-9 2790e-9
compose reset_at values 1155.1500e-9 2035.7056e-9 2916.2611e-9
compose drain_end values 1330e-9 2210e-9 3090e-9
compose window_end values 1431e-9 2311e-9 3191e-9
let failures = 0
let j = 0
while j < 3
  let t_start = window_start[j]
  let t_reset = reset_at[j]
  let t_drain = drain_end[j]
  let t_end = window_end[j]
  let t_ref = t_reset + 32e-9
  let sel_up = 0
  let ack_up = 0
  let ack_down = 0
  let ref_a = 0
  let ref_b = 0
  let reset_max = th
  let reset_up = 0
  meas tran sel_up when v(sel)=$&th rise=1 td=$&t_start > /dev/null
  meas tran ack_up when v(ack)=$&th rise=1 td=$&t_start > /dev/null
  meas tran ack_down when v(ack)=$&th fall=1 td=$&t_reset > /dev/null
  meas tran ref_a when v(clk_out)=$&th rise=1 td=$&t_ref > /dev/null
  meas tran ref_b when v(clk_out)=$&th rise=2 td=$&t_ref > /dev/null
  meas tran reset_max max v(mux_reset) from=$&t_reset to=$&t_drain > /dev/null
  meas tran reset_up when v(mux_reset)=$&th rise=1 td=$&t_reset > /dev/null
  let bad = (sel_up lt t_start) + (ack_up lt sel_up) + (ack_up gt t_reset)
  let bad = bad + (ack_down lt t_reset) + (ack_down gt t_reset + 40e-9)
  let bad = bad + (ref_b - ref_a lt 19.5e-9) + (ref_b - ref_a gt 20.5e-9) + (ref_b gt t_drain)
  let bad = bad + (reset_max ge th) + (reset_up lt t_drain) + (reset_up gt t_end)
  let handover_ns = (ack_down - t_reset) * 1e9
  let index = j + 1
  echo "reset_phase $&index: sel $&sel_up ack $&ack_up reset $&t_reset ack low $&ack_down mux_reset $&reset_up failed checks $&bad"
  echo "reset_handover_ns = $&handover_ns"
  let failures = failures + bad
  let j = j + 1
end

* a run whose mux has not switched, or whose reset case failed a check, must fail
if switching < 100
  let shortest = 0
end
if failures > 0
  let shortest = 0
end
let min_phase_ns = shortest * 1e9
let switching_min_phase_ns = shortest_switching * 1e9
let reset_min_phase_ns = shortest_reset * 1e9
echo "edges_counted = $&count"
echo "reset_check_failures = $&failures"
echo "switching_min_phase_ns = $&switching_min_phase_ns"
echo "reset_min_phase_ns = $&reset_min_phase_ns"
echo "min_phase_ns = $&min_phase_ns"
.endc
.end
