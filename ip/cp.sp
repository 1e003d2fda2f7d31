* Opamp-equalised charge pump, 50 uA
.subckt cp up upb dn dnb hold ibias out vdd vss

* bias, 10 uA in
* gm/ID 7 at 1.3 uA/um (gmid_pfet_01v8_l1p0_tt_27c_1v80 read at 2.5 uA/um, L 2 um, table at 1 um)
* Past 1 um the 1 um table is read at the density times L in um, which tracks the simulated gm/ID within 5%.
xmpb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpm gate_dn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* one fifth of a DN sink at its length, so the mirror ratio holds at every corner
xmnb gate_dn gate_dn vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=4.2 ad=3.248 as=3.248 pd=22.98 ps=22.98
* 10 uA for the amplifier
xmno ota_bias gate_dn vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=4.2 ad=3.248 as=3.248 pd=22.98 ps=22.98

* replica branch, always on
* 52 uA, gm/ID 8.5 at 0.62 uA/um (gmid_pfet_01v8_l1p0_tt_27c_1v80 read at 1.7 uA/um, L 2.8 um, table at 1 um)
* Three times the first design's area, for less mismatch against the output branch, and 0.245 V of overdrive,
* so that the output source keeps its current while out rises by up to 80 mV in an 8 ns pulse near 1.25 V.
xmpud replica_up gate_up vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=2.8 nf=6 ad=12.18 as=16.24 pd=85.74 ps=114.32
* the replica's switches copy the output switches, on for good
xmpsd replica vss replica_up vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmnsd replica_up vdd replica vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmpdd replica vss replica_dn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmndd replica_dn vdd replica vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 52 uA, gm/ID 11 at 0.93 uA/um (gmid_nfet_01v8_l1p0_tt_27c_1v80 read at 3.9 uA/um, L 4.2 um, table at 1 um)
* Four times the first design's area and 0.18 V of overdrive, so that an 8 ns pulse near 0.35 V keeps the sink
* out of its knee.
xmndn replica_dn gate_dn vss vss sky130_fd_pr__nfet_01v8 w=56 l=4.2 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9

* output branch
* as the replica's source, 235 um2
xmpup source_up gate_up vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=2.8 nf=6 ad=12.18 as=16.24 pd=85.74 ps=114.32
* 16/8 um gates, opposite injection cancels. At 4/2 um a gate dropped 0.2 to 0.45 V near 1 V out, where its
* NMOS is nearly off, and the source node crept over tens of cycles.
xmpsu out up_onb source_up vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmnsu source_up up_on out vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmpsn out dn_onb sink_dn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmnsn sink_dn dn_on out vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* as the replica's sink, 235 um2
xmndo sink_dn gate_dn vss vss sky130_fd_pr__nfet_01v8 w=56 l=4.2 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9

* amplifier holds the replica at the output voltage
* Its reference is out through a 10 us filter, so a pulse's step and ripple on out no longer pull the replica
* loop; with out itself as the reference the first cycle after a step came 7.2% short.
* 2.6 Mohm, xhigh_po at about 2 kohm/sq
xrf out outf vss sky130_fd_pr__res_xhigh_po_0p35 l=352
* 4 pF
xcf outf vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xota replica outf gate_up ota_bias vdd vss cp_ota
* 10 kohm, crossover 1.1 to 7.9 MHz with 63 degrees or more over the corners at -40 to 125 C
xrz replica comp vss sky130_fd_pr__res_high_po_0p35 l=9
* 20 pF, zero near 0.8 MHz
xcz comp vss sky130_fd_pr__cap_mim_m3_1 w=99 l=99

* switch drive, hold opens both
* Each of up_on, up_onb, dn_on and dn_onb drives one 16/8 um gate's PMOS or NMOS half in the output and the
* parking path, about 40 fF, so the last stages are three times the first design's.
xmph holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnh holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpa1 up_onb up vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpa2 up_onb holdb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* w=3, the 1.26 to 2 um bins at l=0.15 stall the DC solver at zero vds
xmna1 up_onb up up_stack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmna2 up_stack holdb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpo1 up_nor upb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmpo2 up_on hold up_nor vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmno1 up_on upb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmno2 up_on hold vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmpb1 dn_onb dn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpb2 dn_onb holdb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnb1 dn_onb dn dn_stack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnb2 dn_stack holdb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpr1 dn_nor dnb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmpr2 dn_on hold dn_nor vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmnr1 dn_on dnb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmnr2 dn_on hold vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* parking, placed last so that the other devices keep their mismatch draws in the pump bench
* While its switch is off, a source is steered onto park, which is held at out. Parked on the replica
* node, the other side's current during a pulse of one switch alone came back into the replica loop, which
* spread it over several cycles (first cycle after a step 19.8% short, tt).
xmpsu_park park up_on source_up vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmnsu_park source_up up_onb park vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmpsn_park park dn_on sink_dn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmnsn_park sink_dn dn_onb park vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* park buffer
* A native source follower holds park, fast and with no slow tail. Its gate follows out through 3 pF, and a
* slow copy of the amplifier sets its DC level through 370 kohm so that park sits at out. A cp_ota follower alone
* (150 uA, 2 pF Miller) corrected park over several reference cycles and left 18% of memory at ss; a faster one
* gave more, and a native follower driven by the slow amplifier alone lagged out's own movement by 55 mV.
xmpf park_ref ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnfd park_ref park_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnfa park_bias park_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 120 uA, so the follower still conducts while a parked UP source pushes 52 uA into park
xmnfs park park_ref vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
* native, vgs 0.14 to 0.35 V at 50 to 170 uA, so its gate stays within the amplifier's swing at 1.25 V out
* and 1.71 V; about 1 mS, so park recovers within 3 ns of a one-sided pulse's end
xmnat vdd park_gate park vss sky130_fd_pr__nfet_03v3_nvt w=60 l=0.9 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
xpark out park servo park_bias vdd vss cp_ota
* 370 kohm and 3 pF, 1.1 us, past which the amplifier takes over from the coupling
xrs servo park_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=50
xcc out park_gate sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
* 2 pF against the switches' edges
xcpark park vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* estimated wiring
cw_source_up source_up vss 8f
cw_sink_dn sink_dn vss 8f
cw_park park vss 15f
cw_park_gate park_gate vss 5f
cw_servo servo vss 3f
cw_outf outf vss 5f
cw_up_on up_on vss 8f
cw_up_onb up_onb vss 8f
cw_dn_on dn_on vss 8f
cw_dn_onb dn_onb vss 8f
cw_holdb holdb vss 2f
cw_up_stack up_stack vss 2f
cw_dn_stack dn_stack vss 2f
cw_up_nor up_nor vss 2f
cw_dn_nor dn_nor vss 2f
.ends
