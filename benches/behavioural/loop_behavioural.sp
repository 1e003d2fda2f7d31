* PLL loop at 491.52 MHz (N = 9.8304) with behavioural blocks, real loop filter and co-simulated logic, tt

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.options method = trap

.param vdd = 1.8
.param vref = 1.2

* Fast-relock start, band 4: 0.937 V gives 491.52 MHz (466 MHz at 0.8 V, 0.4 of f0 per volt).
* ring_phase and ref_delay put the first divider edge 4 ns after the first reference edge (trimmed by
* simulation). A benches/behavioural/<block>_start.sp file overrides these for a transistor block.
.param band = 4
.param vctrl_start = 0.9369
.param ring_phase = 0.4667
.param ref_delay = 4.8n

* Blocks (swap an include for ip/<block>.sp to bring in a transistor block)
.include benches/behavioural/bias_behavioural.sp
.include benches/behavioural/ldo_behavioural.sp
.include benches/behavioural/refbuf_behavioural.sp
.include benches/behavioural/pfd_behavioural.sp
.include benches/behavioural/cp_behavioural.sp
.include ip/lpf.sp
.include benches/behavioural/vco_behavioural.sp
.include benches/behavioural/ringbuf_behavioural.sp
.include benches/behavioural/mmd_behavioural.sp
.include benches/behavioural/clkmux_behavioural.sp
.include benches/behavioural/outbuf_behavioural.sp
.include ip/pll.sp

* d_cosim model with the absolute path of the logic, written by run.sh
.include build/behavioural/cosim_model.sp

* Supplies and reference
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rvref vref_src vref 10k
vrefin ref_in 0 pulse(0 {vdd} {ref_delay} 1n 1n 9n 20n)

xpll vdd 0 vref ref_in clk_out ref_clk div_out vctrl band0 band1 band2 ss0 ss1 ss2 p0 p1 p2 cp_hold
+ preset0 preset1 sel mux_reset ack pll
cload clk_out 0 200f

* Band and regulator code held from time zero. The logic only drives them after reset release,
* and the operating point would otherwise start the regulator at ss = 0 and the ring in band 0.
vband0 band0 0 {vdd * (band - 2 * floor(band / 2))}
vband1 band1 0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
vband2 band2 0 {vdd * floor(band / 4)}
vss0 ss0 0 {vdd}
vss1 ss1 0 {vdd}
vss2 ss2 0 {vdd}

* Loop logic
vrst rst_n 0 pulse({vdd} 0 0.1n 50p 50p 1n 1)
aadc_ctl [rst_n div_out ref_clk] [d_rst_n d_div d_ref] adc_ctl
.model adc_ctl adc_bridge in_low = 0.9 in_high = 0.9 rise_delay = 100p fall_delay = 100p
actl [d_rst_n d_div d_ref]
+ [d_p2 d_p1 d_p0 d_cp_hold d_band2 d_band1 d_band0 d_ss2 d_ss1 d_ss0 d_preset1 d_preset0 d_sel d_mux_reset d_lock d_ref_lost]
+ pll_ctrl
adac_ctl [d_p2 d_p1 d_p0 d_cp_hold d_band2 d_band1 d_band0 d_ss2 d_ss1 d_ss0 d_preset1 d_preset0 d_sel d_mux_reset d_lock d_ref_lost]
+ [p2 p1 p0 cp_hold logic_band2 logic_band1 logic_band0 logic_ss2 logic_ss1 logic_ss0 preset1 preset0 sel mux_reset lock
+ ref_lost] dac_ctl
.model dac_ctl dac_bridge out_low = 0 out_high = {vdd} out_undef = {vdd/2} t_rise = 100p t_fall = 100p

* Filter state at the start
.ic v(vctrl) = {vctrl_start} v(xpll.xlpf.c2top) = {vctrl_start}

.control
set num_threads = 1
tran 10p 3.5u 0 40p
rusage time trantime traniter trancuts

* the logic must agree with the held codes
let band_code = (4 * v(band2) + 2 * v(band1) + v(band0)) / v(vdd)
let logic_band_code = (4 * v(logic_band2) + 2 * v(logic_band1) + v(logic_band0)) / v(vdd)
let logic_ss_code = (4 * v(logic_ss2) + 2 * v(logic_ss1) + v(logic_ss0)) / v(vdd)
meas tran band_held avg band_code from = 10n to = 3.5u
meas tran band_logic avg logic_band_code from = 10n to = 3.5u
meas tran ss_logic avg logic_ss_code from = 10n to = 3.5u

let pll_clk = v(xpll.pll_clk)
let up = v(xpll.up)
let dn = v(xpll.dn)
let cp_out = v(xpll.cp_out)
let vreg = v(xpll.vreg)
set wr_singlescale
set wr_vecnames
set numdgt = 12
wrdata build/behavioural/loop.tsv ref_clk div_out pll_clk vctrl cp_out vreg up dn p2 p1 p0 cp_hold lock sel
quit
.endc

.end
