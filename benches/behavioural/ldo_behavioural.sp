* Behavioural ring regulator, 1.5 V
.subckt ldo vrefb ss0 ss1 ss2 vreg ibias vdd vss
vvreg vreg vss 1.5

* diode load for the bias sink
rbias vdd ibias 60k
.ends ldo
