* output clock buffer
.subckt outbuf in out vdd vss
* fanout of four into the last stage, FO4 70 ps for the 1/2 um inverter (invdelay_tt_27c_1v80)
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* 200 fF of SoC load plus a flip-flop clock pin under 200 ps
* 4.7x the 1/3 um inverter at 43 fF per unit, about 175 ps at tt (invdelay_tt_27c_1v80)
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
cw_mid mid vss 5f
.ends outbuf
