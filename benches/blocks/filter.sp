
* filter on a held input, presets open, both capacitor nodes started at 0 V
vsupply vdd 0 {vdd}
vin in 0 1
vpreset0 preset0 0 0
vpreset1 preset1 0 0
vtap tap 0 0.8
xlpf in vctrl preset0 preset1 tap tap tap vdd 0 lpf
cw_cp_out in 0 30f
cw_vctrl vctrl 0 30f
.ic v(xlpf.c2top)=0 v(vctrl)=0
.save v(in) v(xlpf.c2top) v(vctrl) @r.xlpf.xr2.x0.rbody[i] @r.xlpf.xr3.x0.rbody[i]

.control
set num_threads=1
tran 1p 20p

* Resistances from the drop and the body current, so the temperature coefficients count.
let r2 = (v(in) - v(xlpf.c2top)) / @r.xlpf.xr2.x0.rbody[i]
let r3 = (v(in) - v(vctrl)) / @r.xlpf.xr3.x0.rbody[i]
let r2_ohm = r2[length(r2) - 1]
let r3_ohm = r3[length(r3) - 1]

* kit plates and the wires on their nodes
let c1_f = @c.xlpf.xc1.c1[capacitance] + @c.xlpf.cw_in[capacitance] + @cw_cp_out[capacitance]
let c2_f = @c.xlpf.xc2a.c1[capacitance] + @c.xlpf.xc2b.c1[capacitance] + @c.xlpf.xc2c.c1[capacitance]
let c2_f = c2_f + @c.xlpf.xc2d.c1[capacitance] + @c.xlpf.cw_c2[capacitance]
let c3_f = @c.xlpf.xc3.c1[capacitance] + @c.xlpf.cw_vctrl[capacitance] + @cw_vctrl[capacitance]
echo "filter: $&c1_f $&r2_ohm $&c2_f $&r3_ohm $&c3_f"
.endc
.end
