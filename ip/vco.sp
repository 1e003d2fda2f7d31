* Five-stage current-starved ring with a 3-bit MIM band bank
.subckt vco vctrl band0 band1 band2 out vreg vss

* V-to-I input, on from about 0.45 V; the drain runs out of headroom above 1.3 V, so the current saturates
* 26 uA at vctrl 0.8 V, gm/ID 16 at 2.6 uA/um (gmid_nfet_01v8_lvt_l0p5_tt_27c_1v80)
xmin vbp vctrl sin vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrin sin vss vss sky130_fd_pr__res_high_po_0p35 l=6.2

* floor current, 62 uA at tt, so the ring runs with vctrl at 0 V
* xmfl rises with temperature and xmct falls with it (mobility), so the sum is nearly flat
xmfl vbp vreg sfl vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrfl sfl vss vss sky130_fd_pr__res_high_po_0p35 l=17
xmct vbp vreg vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=4 ad=0.377 as=0.377 pd=3.18 ps=3.18

* bias mirrors, 1:10 into the starving devices
* 86 uA at vctrl 0.8 V, gm/ID 5.1 at 8.6 uA/um (gmid_pfet_01v8_lvt_l0p5_tt_27c_1v80)
xmpd vbp vbp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm vbn vbp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 82 uA, gm/ID 7.4 at 16 uA/um (gmid_nfet_01v8_l0p5_tt_27c_1v80)
xmnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
cw_vbp vbp vss 10f
cw_vbn vbn vss 10f
cw_sin sin vss 5f
cw_sfl sfl vss 5f

* band bits inverted on vreg: a low bit closes its bank switch, so code 7 is fastest
xmbn0 sel0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp0 sel0 band0 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_sel0 sel0 vss 10f
xmbn1 sel1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp1 sel1 band1 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_sel1 sel1 vss 10f
xmbn2 sel2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp2 sel2 band2 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_sel2 sel2 vss 10f

* stage 1
* starving devices 10x the mirror diodes, L 0.5 um for flicker and rout
* 0.82 mA (n) and 0.86 mA (p) at vctrl 0.8 V, at the diodes' gm/ID
xmps1 vp1 vbp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
* switching pair at minimum length (0.35 um is the lvt PMOS minimum); the plain PMOS loses half its drive at ss -40 C from 1.5 V
* 9x the table stage, so 91 uA and 10 fF per unit give about 200 ps a stage (starved_tt_27c_1v80)
xmp1 r1 r5 vp1 vreg sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
xmn1 r1 r5 vn1 vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xmns1 vn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* bank: transmission gate at the ring node, so an open bit leaves only the switch junctions on the ring
* 22, 44 and 88 fF; switch widths scale with the bit
xmsn0_1 bk0_1 sel0 r1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp0_1 bk0_1 band0 r1 vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb0_1 bk0_1 vss sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32
cw_bk0_1 bk0_1 vss 10f
xmsn1_1 bk1_1 sel1 r1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsp1_1 bk1_1 band1 r1 vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb1_1 bk1_1 vss sky130_fd_pr__cap_mim_m3_1 w=4.69 l=4.69
cw_bk1_1 bk1_1 vss 10f
xmsn2_1 bk2_1 sel2 r1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsp2_1 bk2_1 band2 r1 vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb2_1 bk2_1 vss sky130_fd_pr__cap_mim_m3_1 w=6.63 l=6.63
cw_bk2_1 bk2_1 vss 10f
cw_r1 r1 vss 10f
cw_vp1 vp1 vss 10f
cw_vn1 vn1 vss 10f

* stage 2
xmps2 vp2 vbp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
xmp2 r2 r1 vp2 vreg sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
xmn2 r2 r1 vn2 vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xmns2 vn2 vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xmsn0_2 bk0_2 sel0 r2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp0_2 bk0_2 band0 r2 vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb0_2 bk0_2 vss sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32
cw_bk0_2 bk0_2 vss 10f
xmsn1_2 bk1_2 sel1 r2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsp1_2 bk1_2 band1 r2 vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb1_2 bk1_2 vss sky130_fd_pr__cap_mim_m3_1 w=4.69 l=4.69
cw_bk1_2 bk1_2 vss 10f
xmsn2_2 bk2_2 sel2 r2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsp2_2 bk2_2 band2 r2 vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb2_2 bk2_2 vss sky130_fd_pr__cap_mim_m3_1 w=6.63 l=6.63
cw_bk2_2 bk2_2 vss 10f
cw_r2 r2 vss 10f
cw_vp2 vp2 vss 10f
cw_vn2 vn2 vss 10f

* stage 3
xmps3 vp3 vbp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
xmp3 r3 r2 vp3 vreg sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
xmn3 r3 r2 vn3 vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xmns3 vn3 vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xmsn0_3 bk0_3 sel0 r3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp0_3 bk0_3 band0 r3 vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb0_3 bk0_3 vss sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32
cw_bk0_3 bk0_3 vss 10f
xmsn1_3 bk1_3 sel1 r3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsp1_3 bk1_3 band1 r3 vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb1_3 bk1_3 vss sky130_fd_pr__cap_mim_m3_1 w=4.69 l=4.69
cw_bk1_3 bk1_3 vss 10f
xmsn2_3 bk2_3 sel2 r3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsp2_3 bk2_3 band2 r3 vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb2_3 bk2_3 vss sky130_fd_pr__cap_mim_m3_1 w=6.63 l=6.63
cw_bk2_3 bk2_3 vss 10f
cw_r3 r3 vss 10f
cw_vp3 vp3 vss 10f
cw_vn3 vn3 vss 10f

* stage 4
xmps4 vp4 vbp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
xmp4 r4 r3 vp4 vreg sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
xmn4 r4 r3 vn4 vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xmns4 vn4 vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xmsn0_4 bk0_4 sel0 r4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp0_4 bk0_4 band0 r4 vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb0_4 bk0_4 vss sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32
cw_bk0_4 bk0_4 vss 10f
xmsn1_4 bk1_4 sel1 r4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsp1_4 bk1_4 band1 r4 vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb1_4 bk1_4 vss sky130_fd_pr__cap_mim_m3_1 w=4.69 l=4.69
cw_bk1_4 bk1_4 vss 10f
xmsn2_4 bk2_4 sel2 r4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsp2_4 bk2_4 band2 r4 vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb2_4 bk2_4 vss sky130_fd_pr__cap_mim_m3_1 w=6.63 l=6.63
cw_bk2_4 bk2_4 vss 10f
cw_r4 r4 vss 10f
cw_vp4 vp4 vss 10f
cw_vn4 vn4 vss 10f

* stage 5
xmps5 vp5 vbp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
xmp5 r5 r4 vp5 vreg sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
xmn5 r5 r4 vn5 vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xmns5 vn5 vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xmsn0_5 bk0_5 sel0 r5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp0_5 bk0_5 band0 r5 vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb0_5 bk0_5 vss sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32
cw_bk0_5 bk0_5 vss 10f
xmsn1_5 bk1_5 sel1 r5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsp1_5 bk1_5 band1 r5 vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb1_5 bk1_5 vss sky130_fd_pr__cap_mim_m3_1 w=4.69 l=4.69
cw_bk1_5 bk1_5 vss 10f
xmsn2_5 bk2_5 sel2 r5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsp2_5 bk2_5 band2 r5 vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb2_5 bk2_5 vss sky130_fd_pr__cap_mim_m3_1 w=6.63 l=6.63
cw_bk2_5 bk2_5 vss 10f
cw_r5 r5 vss 10f
cw_vp5 vp5 vss 10f
cw_vn5 vn5 vss 10f

* output inverter on vreg, small against the 100 fF ring node
xmon out r5 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmop out r5 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_out out vss 5f
.ends vco
