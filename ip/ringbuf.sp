* Ring buffer, 1.5 V ring swing to 1.8 V levels
.subckt ringbuf in out vdd vss

* input inverter, NMOS-heavy so the trip point sits near the middle of the 1.5 V swing
* FO4 73 ps for the 1/3 um inverter at 1.8 V (invdelay_tt_27c_1v80)
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
cw_mid mid vss 5f

* output inverter for about 30 fF (divider input, mux input and wire)
* 2.7x the 1/3 um inverter at 11 fF per unit, about 55 ps (invdelay_tt_27c_1v80)
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends ringbuf
