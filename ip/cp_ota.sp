* Pump replica amplifier, rail-to-rail folded cascode and common-source output
.subckt cp_ota inp inn out ibias vdd vss

* bias, 10 uA in, unit PMOS 8/2 and unit NMOS 4/2 per 10 uA
xmpb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpn bias_n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gates
xmpnc casc_n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnnc casc_n casc_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; W/L 1/32 of the cascodes, sink node near 0.3 V
xmnpc casc_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmppc casc_p casc_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS pair, works from about 0.7 V up
xmnt tail_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 1.25 uA keeps gm, and so the compensation caps, small
xmn1 fold1 inn tail_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; weak inversion, low vgs for range
xmn2 fold2 inp tail_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* PMOS pair, works up to about 0.9 V at ss and -40 C
xmpt tail_p ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.25 uA
xmp1 sink1 inn tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; lvt, the plain pfet would leave a dead band near 0.6 V when cold
xmp2 sink2 inp tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* folded cascode
xmps1 fold1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmps2 fold2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpc1 mirror casc_p fold1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpc2 first casc_p fold2 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnc1 mirror casc_n sink1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc2 first casc_n sink2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmns1 sink1 mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmns2 sink2 mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage
xmpo out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; 50 uA puts the output pole near 60 MHz with 1.5 pF of pump gates
xmno out first vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; same density as the sink mirror

* Miller compensation
xrc out comp vss sky130_fd_pr__res_high_po_0p35 l=3 ; 4 kohm, about 2/gm of the output stage
xcc comp first sky130_fd_pr__cap_mim_m3_1 w=55 l=55 ; 6 pF, unity gain near 0.5 MHz for one pair
.ends
