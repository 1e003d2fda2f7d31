* Pump replica amplifier, rail-to-rail folded cascode and common-source output
.subckt cp_ota inp inn out ibias vdd vss

* bias, 10 uA in, unit PMOS 8/2 and unit NMOS 4/2 per 10 uA
* gm/ID 7 at 1.25 uA/um (gmid_pfet_01v8_l1p0_tt_27c_1v80 read at 2.5 uA/um, L 2 um, table at 1 um)
* Past 1 um the 1 um table is read at the density times L in um, which tracks the simulated gm/ID within 5%.
xmpb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpn bias_n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/ID 9.5 at 2.5 uA/um (gmid_nfet_01v8_l1p0_tt_27c_1v80 read at 5 uA/um, L 2 um, table at 1 um)
xmnb bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gates
xmpnc casc_n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5.4 uA, gm/ID 3.4 at 5.4 uA/um (gmid_nfet_01v8_l1p0_tt_27c_1v80 read at 32 uA/um, L 6 um, table at 1 um)
* W/L 1/24 of the cascodes puts casc_n where the NMOS cascodes and the sink mirror share the headroom, 0.15 and
* 0.11 V over vdsat at their worst (ss 125 C, ff -40 C). The old 0.5/4 um left the cascodes 21 mV at ss 125 C.
xmnnc casc_n casc_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4.5 uA, gm/ID 10 at 2.3 uA/um (gmid_nfet_01v8_l1p0_tt_27c_1v80 read at 4.5 uA/um, L 2 um, table at 1 um)
xmnpc casc_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 2.9 at 4.5 uA/um (gmid_pfet_01v8_lvt_l1p0_tt_27c_1v80 read at 18 uA/um, L 4 um, table at 1 um)
* lvt lifts casc_p, and so the drain of xmnpc, which the plain pfet left 91 mV in triode at ss 125 C (now 0.18 V
* over vdsat there). The cascodes it biases are lvt too, so the folding sources keep their headroom.
xmppc casc_p casc_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS pair, works from about 0.7 V up
* 1.25 uA keeps gm, and so the compensation caps, small
* gm/ID 9.4 at 0.85 uA/um (gmid_nfet_01v8_l1p0_tt_27c_1v80 read at 5.1 uA/um, L 6 um, table at 1 um)
* W/L of xmnb / 8 at three times its length, 1.20 to 1.38 uA at 0.8 V over the corners and temperature ends
* (0.5/2 um gave 1.05 uA at tt)
xmnt tail_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 0.64 uA a side, gm/ID 25 at 0.064 uA/um (gmid_nfet_01v8_lvt_l1p0_tt_27c_1v80)
* weak inversion, low vgs for range
xmn1 fold1 inn tail_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmn2 fold2 inp tail_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* PMOS pair, works up to about 0.9 V at ss and -40 C
* 1.25 uA, gm/ID 7.3 at 0.3 uA/um (gmid_pfet_01v8_l1p0_tt_27c_1v80 read at 2.4 uA/um, L 8 um, table at 1 um)
* W/L of xmpb / 8 at four times its length, 1.18 to 1.25 uA at 0.8 V (1/2 um gave 1.9 uA at tt). At ss and -40 C
* it keeps only 10 mV over vdsat at a common mode of 0.8 V, where the NMOS pair carries the loop.
xmpt tail_p ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.61 uA a side, gm/ID 17 at 0.061 uA/um (gmid_pfet_01v8_lvt_l1p0_tt_27c_1v80)
* lvt, the plain pfet would leave a dead band near 0.6 V when cold
xmp1 sink1 inn tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmp2 sink2 inp tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* folded cascode
* gm/ID 7 at 1.2 uA/um (gmid_pfet_01v8_l1p0_tt_27c_1v80 read at 2.5 uA/um, L 2 um, table at 1 um)
xmps1 fold1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmps2 fold2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 9.2 uA, gm/ID 8.6 at 1.15 uA/um (gmid_pfet_01v8_lvt_l1p0_tt_27c_1v80; 9.8 in the operating point)
* lvt to match their bias diode, 0.16 V over vdsat at ss 125 C
xmpc1 mirror casc_p fold1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpc2 first casc_p fold2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/ID 13 at 2.3 uA/um (gmid_nfet_01v8_l1p0_tt_27c_1v80)
xmnc1 mirror casc_n sink1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc2 first casc_n sink2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA, gm/ID 9.4 at 2.6 uA/um (gmid_nfet_01v8_l1p0_tt_27c_1v80 read at 5.1 uA/um, L 2 um, table at 1 um)
xmns1 sink1 mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmns2 sink2 mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage
* The driver is a PMOS on vdd, as the UP sources are, so that above the amplifier's bandwidth its output, and so
* gate_up, follows the supply and the sources' vgs does not. The Miller feedback would hold an NMOS driver's
* output to vss there.
* 50 uA, gm/ID 13.7 (operating point, tt); 140/1.2 um sets its vgs so that first sits at 0.49 to 0.95 V over the
* corners and temperature ends, where the folded cascode keeps 95 mV or more over vdsat
xmpo out first vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=1.2 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64
* load at the sink mirror's density
xmno out bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Miller compensation
* 4 kohm, about 3/gm of the output stage
xrc out comp vss sky130_fd_pr__res_high_po_0p35 l=3
* 6 pF, unity gain near 0.5 MHz for one pair
xcc comp first sky130_fd_pr__cap_mim_m3_1 w=55 l=55
.ends
