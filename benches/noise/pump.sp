* Pump with its amplifier and bias, output held at vout_v, current sensed through 1 ohm

vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rvref vref_src vref 10k
xbias vref vrefb ibias_cp ibias_ota ibias_ldo vlow vmid vhigh vdd 0 bias
rota_load ibias_ota vdd 20k
rldo_load ibias_ldo vdd 20k
cw_ibias_cp ibias_cp 0 20f

* PFD outputs as static levels, both pulses high to start with
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vhold hold 0 0

xcp up upb dn dnb hold ibias_cp out vdd 0 cp
vout out_force 0 {vout_v}
vsense out_force out 0
hsense sense 0 vsense 1
iinject 0 out dc 0 ac 1
