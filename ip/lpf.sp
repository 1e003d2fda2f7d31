* Third-order passive loop filter with vctrl and C2 presets
.subckt lpf in vctrl preset0 preset1 vlow vmid vhigh vdd vss

* Main filter: C1 shunt, R2 C2 zero, R3 C3 pole
* Zero 340 kHz, C1 pole 8.5 MHz, R3 C3 pole 19 MHz for a 1 MHz crossover (Icp 52 uA, Kvco 330 MHz/V of the
* extracted ring on band 3, N 9.83, tt)
xc1 in vss sky130_fd_pr__cap_mim_m3_1 w=50 l=51
* R2 3.8 kohm, res_high_po 1.41 um wide (246 ohm a um in tt)
xr2 in c2top vss sky130_fd_pr__res_high_po_1p41 l=15.5
* C2 123 pF as four 30.75 pF plates
xc2a c2top vss sky130_fd_pr__cap_mim_m3_1 w=124 l=124
xc2b c2top vss sky130_fd_pr__cap_mim_m3_1 w=124 l=124
xc2c c2top vss sky130_fd_pr__cap_mim_m3_1 w=124 l=124
xc2d c2top vss sky130_fd_pr__cap_mim_m3_1 w=124 l=124
* R3 4 kohm, C3 2 pF
xr3 in vctrl vss sky130_fd_pr__res_high_po_0p69 l=7.4
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* Preset decode: 01 vlow, 10 vmid, 11 vhigh
xp0i_p p0b preset0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0i_n p0b preset0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1i_p p1b preset1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1i_n p1b preset1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* low: preset0 and not preset1
xnlo_pa lob preset0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnlo_pb lob p1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnlo_na lob preset0 nlo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnlo_nb nlo p1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xilo_p lo lob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xilo_n lo lob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mid: preset1 and not preset0
xnmi_pa mib p0b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnmi_pb mib preset1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnmi_na mib p0b nmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnmi_nb nmi preset1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
ximi_p mi mib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
ximi_n mi mib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* high: both
xnhi_pa hib preset0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhi_pb hib preset1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhi_na hib preset0 nhi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhi_nb nhi preset1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xihi_p hi hib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xihi_n hi hib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Preset switches, transmission gates
* C2 side: 123 pF within 0.2 us to 1% needs under 350 ohm with the tap buffer, so 20/40 um gates (about 120 ohm at 0.8 V)
xslo_c2n c2top lo vlow vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.625 pd=26.16 ps=32.9
xslo_c2p c2top lob vlow vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=7.25 pd=46.16 ps=57.9
xsmi_c2n c2top mi vmid vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.625 pd=26.16 ps=32.9
xsmi_c2p c2top mib vmid vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=7.25 pd=46.16 ps=57.9
xshi_c2n c2top hi vhigh vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.625 pd=26.16 ps=32.9
xshi_c2p c2top hib vhigh vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=7.25 pd=46.16 ps=57.9
* vctrl side: C3 and C1 through R3 are 7 pF, so 4/8 um gates are enough and inject little when opened
xslo_vn vctrl lo vlow vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslo_vp vctrl lob vlow vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsmi_vn vctrl mi vmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsmi_vp vctrl mib vmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xshi_vn vctrl hi vhigh vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshi_vp vctrl hib vhigh vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Wire loads
cw_in in vss 20f
cw_c2 c2top vss 30f
cw_vctrl vctrl vss 20f
cw_p0b p0b vss 2f
cw_p1b p1b vss 2f
cw_lo lo vss 5f
cw_lob lob vss 5f
cw_mi mi vss 5f
cw_mib mib vss 5f
cw_hi hi vss 5f
cw_hib hib vss 5f
.ends lpf
