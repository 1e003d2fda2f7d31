* Behavioural bias, nominal outputs
.subckt bias vref vrefb ibias_cp ibias_ota ibias_ldo vlow vmid vhigh vdd vss
vvrefb vrefb vss 1.2
vvlow vlow vss 0.35
vvmid vmid vss 0.8
vvhigh vhigh vss 1.25

* 10 uA sinks, in triode below 0.2 V
bsink_cp ibias_cp vss i = 10u * u2(v(ibias_cp, vss) / 0.2)
bsink_ota ibias_ota vss i = 10u * u2(v(ibias_ota, vss) / 0.2)
bsink_ldo ibias_ldo vss i = 10u * u2(v(ibias_ldo, vss) / 0.2)
.ends bias
