* ip/ldo.sp with the divider tap opened for loop gain; remake after every edit of ip/ldo.sp
.subckt ldo_open vrefb ss0 ss1 ss2 vreg ibias vdd vss

* bias from the 10 uA sink in bias
xm_bias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* target ladder, taps k/16 of vrefb
xr_lad8 vrefb t8 vss sky130_fd_pr__res_high_po_0p35 l=602.05  * 1 uA keeps the vrefb buffer's offset small
xr_lad7 t8 t7 vss sky130_fd_pr__res_high_po_0p35 l=74.41
xr_lad6 t7 t6 vss sky130_fd_pr__res_high_po_0p35 l=74.41
xr_lad5 t6 t5 vss sky130_fd_pr__res_high_po_0p35 l=74.41
xr_lad4 t5 t4 vss sky130_fd_pr__res_high_po_0p35 l=74.41
xr_lad3 t4 t3 vss sky130_fd_pr__res_high_po_0p35 l=74.41
xr_lad2 t3 t2 vss sky130_fd_pr__res_high_po_0p35 l=74.41
xr_lad1 t2 t1 vss sky130_fd_pr__res_high_po_0p35 l=74.41
xr_lad0 t1 vss vss sky130_fd_pr__res_high_po_0p35 l=74.41

* code inverters
xm_ss0_n ss0_b ss0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ss0_p ss0_b ss0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_ss0_b ss0_b vss 2f
xm_ss1_n ss1_b ss1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ss1_p ss1_b ss1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_ss1_b ss1_b vss 2f
xm_ss2_n ss2_b ss2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ss2_p ss2_b ss2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_ss2_b ss2_b vss 2f

* tap select, one transmission gate tree
xm_s0_0l_n t1 ss0_b u0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_s0_0l_p t1 ss0 u0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_s0_0h_n t2 ss0 u0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_s0_0h_p t2 ss0_b u0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_u0 u0 vss 2f
xm_s0_1l_n t3 ss0_b u1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_s0_1l_p t3 ss0 u1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_s0_1h_n t4 ss0 u1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_s0_1h_p t4 ss0_b u1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_u1 u1 vss 2f
xm_s0_2l_n t5 ss0_b u2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_s0_2l_p t5 ss0 u2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_s0_2h_n t6 ss0 u2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_s0_2h_p t6 ss0_b u2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_u2 u2 vss 2f
xm_s0_3l_n t7 ss0_b u3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_s0_3l_p t7 ss0 u3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_s0_3h_n t8 ss0 u3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_s0_3h_p t8 ss0_b u3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_u3 u3 vss 2f
xm_s1_0l_n u0 ss1_b v0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_s1_0l_p u0 ss1 v0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_s1_0h_n u1 ss1 v0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_s1_0h_p u1 ss1_b v0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_v0 v0 vss 2f
xm_s1_1l_n u2 ss1_b v1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_s1_1l_p u2 ss1 v1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_s1_1h_n u3 ss1 v1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_s1_1h_p u3 ss1_b v1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_v1 v1 vss 2f
xm_s2_l_n v0 ss2_b vsel vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_s2_l_p v0 ss2 vsel vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_s2_h_n v1 ss2 vsel vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_s2_h_p v1 ss2_b vsel vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_sel vsel vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7  * pole near 150 kHz with the 280 kohm tap, so tree and vrefb ripple stays under -45 dB at 1 MHz

* error amplifier, lvt p pair for taps down to 75 mV
xm_ea_tail ea_tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32  * 60 uA, gain at 1 MHz sets the supply rejection
xm_ea_ref ea_d vsel ea_tail ea_tail sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
xm_ea_fb n1 fb ea_tail ea_tail sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
xm_ea_ld ea_d ea_d vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xm_ea_lm n1 ea_d vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xc_n1 n1_z vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xr_n1 n1 n1_z vss sky130_fd_pr__res_high_po_0p35 l=10.5  * zero near 4 MHz, below the 0.1 mA crossover

* gate driver and pass device, mirror ratio 10
xm_drv pgate n1 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  * sinks 300 uA from a 0.85 V gate at ff 125 C
xm_dio pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.3 nf=10 ad=13.92 as=16.704 pd=98.9 ps=118.68
xm_pass vreg pgate vdd vdd sky130_fd_pr__pfet_01v8 w=960 l=0.3 nf=96 ad=139.2 as=142.1 pd=987.84 ps=1008.42  * 3 mA from 1.71 V, out of triode up to 2 mA at ss

* feedback divider, 0.4 of vreg, and load floor
xr_fb1 vreg fbd vss sky130_fd_pr__res_high_po_0p35 l=89.49
xr_fb0 fbd vss vss sky130_fd_pr__res_high_po_0p35 l=59.34
xc_out vreg vss sky130_fd_pr__cap_mim_m3_1 w=244.9 l=244.9  * 0.06 mm2, the whole MIM budget
xr_bleed vreg vss vss sky130_fd_pr__res_high_po_0p35 l=20  * 80 uA floor keeps 45 degrees at 0.1 mA

* loop break
lbreak fbd fb 1e9
cbreak fb fbac 1
vbreak fbac vss dc 0 ac 1
.ends ldo_open
