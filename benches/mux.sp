* glitch-free clock mux switching under load

.include "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

vsup vdd 0 {vdd}

* reference: 50 MHz, 1 ns edges, 1 kohm source
vref_src ref_src 0 pulse(0 {vdd} 5n 1n 1n 9n 20n)
rref_src ref_src ref_in 1k
xrefbuf ref_in ref vdd 0 refbuf
cref_load ref 0 33f

* loop clock: 600 MHz ring swing (0 to 1.5 V), 100 ps edges, 500 ohm source, through the ring buffer
vring_src ring_src 0 pulse(0 1.5 0.3n 100p 100p 733.3p 1.6667n)
rring_src ring_src ring 500
cring_load ring 0 10f
xringbuf ring pll vdd 0 ringbuf
* divider input and wire
cpll_load pll 0 30f

* sel and reset from kit cells, sel edges placed on clock edges and one reversal mid-handshake
vsel_src sel_src 0 pwl(0 0 95.45n 0 95.5n {vdd} 175.45n {vdd} 175.5n 0 256.05n 0 256.1n {vdd}
+ 335.45n {vdd} 335.5n 0 355.9n 0 355.95n {vdd} 440n {vdd} 440.05n 0)
xsel_buf sel_src 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
vreset_src reset_src 0 pwl(0 {vdd} 30n {vdd} 30.05n 0)
xreset_buf reset_src 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2

xmux ref pll sel reset mux_out ack vdd 0 clkmux
xoutbuf mux_out clk_out vdd 0 outbuf
cclk_load clk_out 0 200f
xclk_flop clk_out 0 0 0 vdd vdd clk_q sky130_fd_sc_hd__dfxtp_1
xack_load ack 0 0 vdd vdd ack_q sky130_fd_sc_hd__inv_1

.control
set num_threads=1
tran 5p 540n 0 20p

* shortest phase between successive mid-supply crossings after reset
let th = mean(v(vdd)) / 2
let wave = v(clk_out)
let tv = time
let np = length(tv)
let i = 1
let last = -1
let shortest = 1
let count = 0
while i < np
  if tv[i] > 40e-9
    if (wave[i-1] - th) * (wave[i] - th) < 0
      let tc = tv[i-1] + (th - wave[i-1]) * (tv[i] - tv[i-1]) / (wave[i] - wave[i-1])
      if last > 0
        if tc - last < shortest
          let shortest = tc - last
        end
      end
      let last = tc
      let count = count + 1
    end
  end
  let i = i + 1
end
* a run with few edges has not switched, so it must fail
if count < 100
  let shortest = 0
end
let min_phase_ns = shortest * 1e9
echo "edges_counted = $&count"
echo "min_phase_ns = $&min_phase_ns"
.endc
.end
