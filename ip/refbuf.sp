* reference clock buffer
.subckt refbuf in out vdd vss
* threshold near mid-supply keeps the duty cycle from a 1 ns input edge
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* about 35 fF of load (PFD, reference monitor, wire) under 150 ps
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
cw_mid mid vss 3f
.ends refbuf
