* reference clock buffer
.subckt refbuf in out vdd vss
* threshold near mid-supply keeps the duty cycle from a 1 ns input edge
* FO4 70 ps for the 1/2 um inverter (invdelay_tt_27c_1v80)
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 35 fF of load (PFD, reference monitor, wire) under 150 ps at ss
* 2x the 1/3 um inverter at 18 fF per unit, about 80 ps at tt (invdelay_tt_27c_1v80)
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=2 ad=0.377 as=0.754 pd=3.18 ps=6.36
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
cw_mid mid vss 3f
.ends refbuf
