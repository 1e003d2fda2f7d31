* Bias currents, buffered reference and loop-filter preset taps
.subckt bias vref vrefb ibias_cp ibias_ota ibias_ldo vlow vmid vhigh vdd vss

* reference current, vref over R
* 10 uA at 1.2 V
xr_ref vr vss vss sky130_fd_pr__res_high_po_0p35 l=119.64
* lvt keeps 0.5 V across it at 1.71 V
* gm/ID 6.5 at 1.25 uA/um (gmid_pfet_01v8_lvt_l1p0_tt_27c_1v80 read at 2.5 uA/um, L 2 um, table at 1 um)
* Past 1 um the 1 um table is read at the density times L in um, which tracks the simulated gm/ID within 5%.
xm_ref vr pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* pair 2.5 uA a side, gm/ID 18.5 at 0.63 uA/um (gmid_nfet_01v8_l1p0_tt_27c_1v80)
xm_a1_in pg vref a1_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_a1_fb a1_d vr a1_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_a1_ld a1_d a1_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_a1_lm pg a1_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 5 uA, gm/ID 13 at 0.63 uA/um (gmid_nfet_01v8_l1p0_tt_27c_1v80 read at 2.5 uA/um, L 4 um, table at 1 um)
xm_a1_tail a1_tail nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc_a1 pg a1_z sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xr_a1 a1_z vr vss sky130_fd_pr__res_high_po_0p35 l=4.06

* n bias line
xm_copy nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 10 uA, 0.15 V overdrive, L 4 for rout
* gm/ID 13 at 0.64 uA/um (gmid_nfet_01v8_l1p0_tt_27c_1v80 read at 2.6 uA/um, L 4 um, table at 1 um)
xm_nb nb nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* start-up
* under 1 uA
xm_su_pu su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_su_sense su nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_su_kick pg su vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 10 uA sinks, copies of xm_nb at gm/ID 13
xm_ibias_cp ibias_cp nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm_ibias_ota ibias_ota nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm_ibias_ldo ibias_ldo nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* vrefb buffer, symmetrical OTA with 4x outputs
xm_b_tail b_tail nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* pair 5 uA a side, gm/ID 18.5 at 0.63 uA/um (gmid_nfet_01v8_l1p0_tt_27c_1v80)
xm_b_in b_a vref b_tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_b_fb b_b vrefb b_tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_b_la b_a b_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_b_lb b_b b_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 21 uA, gm/ID 6.4 at 1.3 uA/um (gmid_pfet_01v8_lvt_l1p0_tt_27c_1v80 read at 2.6 uA/um, L 2 um, table at 1 um)
xm_b_src vrefb b_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm_b_mir b_c b_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 uA diode, 20 uA sink, gm/ID 9.6 at 1.2 uA/um (gmid_nfet_01v8_l1p0_tt_27c_1v80 read at 4.9 uA/um, L 4 um, table at 1 um)
xm_b_nd b_c b_c vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_b_snk vrefb b_c vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xc_vrefb vrefb vss sky130_fd_pr__cap_mim_m3_1 w=50.0 l=50.0

* tap ladder, 1.25 V top held by the 1.2 V node
xm_t_tail t_tail nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pair 2.5 uA a side, gm/ID 18.5 at 0.63 uA/um (gmid_nfet_01v8_l1p0_tt_27c_1v80)
xm_t_in pt vrefb t_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_t_fb t_d t_fb t_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_t_ld t_d t_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_t_lm pt t_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 uA, gm/ID 6.5 at 1.25 uA/um (gmid_pfet_01v8_lvt_l1p0_tt_27c_1v80 read at 2.5 uA/um, L 2 um, table at 1 um)
xm_t_src t_top pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xc_t pt t_z sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* above 1/gm of m_t_src, so the zero is in the left half plane
xr_t t_z t_top vss sky130_fd_pr__res_high_po_0p35 l=9.09
* 10 uA ladder, 25 units of 50 mV
xr_t1 t_top t_fb vss sky130_fd_pr__res_high_po_0p35 l=4.06
xr_t2 t_fb t_08 vss sky130_fd_pr__res_high_po_0p35 l=39.24
xr_t3 t_08 t_035 vss sky130_fd_pr__res_high_po_0p35 l=44.26
xr_t4 t_035 vss vss sky130_fd_pr__res_high_po_0p35 l=34.21

* vhigh buffer, n input, quasi-floating-gate class AB output
xm_h_tail h_tail nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* pair 5 uA a side, gm/ID 21 at 0.64 uA/um (gmid_nfet_01v8_lvt_l0p5_tt_27c_1v80)
xm_h_in h_1 t_top h_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_h_fb h_d vhigh h_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_h_ld h_d h_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_h_lm h_1 h_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 24 uA quiescent, gm/ID 7.7 at 3.0 uA/um (gmid_pfet_01v8_lvt_l0p5_tt_27c_1v80)
xm_h_po vhigh h_1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_h_rc h_r pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_h_rd h_r h_r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 15 at 3.0 uA/um (gmid_nfet_01v8_l0p5_tt_27c_1v80)
xm_h_no vhigh h_g vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_h_ps0 h_g vdd h_p1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_h_ps1 h_p1 vdd h_p2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_h_ps2 h_p2 vdd h_r vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_h_ac h_1 h_g sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xc_h_c h_1 h_z sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xr_h_c h_z vhigh vss sky130_fd_pr__res_high_po_0p35 l=1.05
xc_h_res vhigh vss sky130_fd_pr__cap_mim_m3_1 w=50.0 l=50.0

* vmid buffer, n input, quasi-floating-gate class AB output
xm_m_tail m_tail nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* pair 5 uA a side, gm/ID 21 at 0.62 uA/um (gmid_nfet_01v8_lvt_l0p5_tt_27c_1v80)
xm_m_in m_1 t_08 m_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_m_fb m_d vmid m_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_m_ld m_d m_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_m_lm m_1 m_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 23 uA quiescent, gm/ID 7.8 at 2.9 uA/um (gmid_pfet_01v8_lvt_l0p5_tt_27c_1v80)
xm_m_po vmid m_1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_m_rc m_r pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_m_rd m_r m_r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 15 at 2.9 uA/um (gmid_nfet_01v8_l0p5_tt_27c_1v80)
xm_m_no vmid m_g vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_m_ps0 m_g vdd m_p1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_m_ps1 m_p1 vdd m_p2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_m_ps2 m_p2 vdd m_r vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_m_ac m_1 m_g sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xc_m_c m_1 m_z sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xr_m_c m_z vmid vss sky130_fd_pr__res_high_po_0p35 l=1.05
xc_m_res vmid vss sky130_fd_pr__cap_mim_m3_1 w=50.0 l=50.0

* vlow buffer, p input, quasi-floating-gate class AB output
xm_l_tail l_tail pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* well on vdd lifts the tail for headroom when hot
* pair 5 uA a side, gm/ID 12 at 0.63 uA/um (gmid_pfet_01v8_lvt_l0p5_tt_27c_1v80)
xm_l_in l_1 t_035 l_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_l_fb l_d vlow l_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_l_ld l_d l_d vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_l_lm l_1 l_d vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 23 uA quiescent, gm/ID 16 at 2.9 uA/um (gmid_nfet_01v8_lvt_l0p5_tt_27c_1v80)
xm_l_no vlow l_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_l_rc l_r nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_l_rd l_r l_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 7.8 at 2.9 uA/um (gmid_pfet_01v8_lvt_l0p5_tt_27c_1v80)
xm_l_po vlow l_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_l_ps0 l_g vss l_p1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_l_ps1 l_p1 vss l_r vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_l_ac l_1 l_g sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xc_l_c l_1 l_z sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xr_l_c l_z vlow vss sky130_fd_pr__res_high_po_0p35 l=1.05
xc_l_res vlow vss sky130_fd_pr__cap_mim_m3_1 w=50.0 l=50.0

.ends bias
