* Ring supply regulator, 1.5 V at ss code 7
.subckt ldo vrefb ss0 ss1 ss2 vreg ibias vdd vss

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
xc_sel vsel vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  * filters the code steps and switch kicks

* error amplifier, lvt p pair for taps down to 75 mV
xm_ea_tail ea_tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  * 20 uA
xm_ea_ref ea_d vsel ea_tail ea_tail sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm_ea_fb n1 fb ea_tail ea_tail sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm_ea_ld ea_d ea_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_ea_lm n1 ea_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc_n1 n1_z vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xr_n1 n1 n1_z vss sky130_fd_pr__res_high_po_0p35 l=19.14  * zero near 2 MHz leaves the output pole dominant up to the 30 to 60 MHz crossover

* gate driver and pass device, mirror ratio 20
xm_drv pgate n1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm_dio pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm_pass vreg pgate vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=0.3 nf=48 ad=69.6 as=72.5 pd=493.9 ps=514.5  * 3 mA with 0.21 V across at ss

* feedback divider, 0.4 of vreg
xr_fb1 vreg fb vss sky130_fd_pr__res_high_po_0p35 l=89.49
xr_fb0 fb vss vss sky130_fd_pr__res_high_po_0p35 l=59.34
xc_out vreg vss sky130_fd_pr__cap_mim_m3_1 w=158.1 l=158.1
.ends ldo
