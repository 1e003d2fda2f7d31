* Opamp-equalised charge pump, 50 uA
.subckt cp up upb dn dnb hold ibias out vdd vss

* bias, 10 uA in
* gm/ID 7 at 1.3 uA/um (gmid_pfet_01v8_l1p0_tt_27c_1v80 read at 2.5 uA/um, L 2 um, table at 1 um)
* Past 1 um the 1 um table is read at the density times L in um, which tracks the simulated gm/ID within 5%.
xmpb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpm gate_dn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* A fifth of a DN sink at its length, less 6%: the cascoded sinks sit at 0.1 to 0.2 V of vds against the
* diode's 0.6 V, and 42 um brings the pump back to 50 uA at tt.
xmnb gate_dn gate_dn vss vss sky130_fd_pr__nfet_01v8 w=42 l=4.2 nf=4 ad=6.09 as=9.135 pd=43.16 ps=64.74
* 10 uA for the amplifier
xmno ota_bias gate_dn vss vss sky130_fd_pr__nfet_01v8 w=42 l=4.2 nf=4 ad=6.09 as=9.135 pd=43.16 ps=64.74

* replica branch, always on
* 52 uA at 0.31 uA/um, L 2.8 um
* Six times the first design's area. The cascode takes 0.15 V of the headroom, so the source runs at about
* 0.16 V of vdsat (ss, 125 C) to stay saturated under its cascode and switch while out rises to 1.33 V in an
* 8 ns pulse at 1.25 V.
xmpud replica_up gate_up vdd vdd sky130_fd_pr__pfet_01v8 w=168 l=2.8 nf=12 ad=24.36 as=28.42 pd=171.48 ps=200.06
* the replica's switches copy the output switches, on for good
xmpsd replica vss replica_cascode_up vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmnsd replica_cascode_up vdd replica vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58
xmpdd replica vss replica_cascode_dn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmndd replica_cascode_dn vdd replica vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58
* 52 uA at 0.23 uA/um, L 4.2 um
* Sixteen times the first design's area, about 0.12 V of vdsat at ss and 125 C, so that sink and cascode both
* stay saturated while out falls to 0.27 V in an 8 ns pulse at 0.35 V.
xmndn replica_dn gate_dn vss vss sky130_fd_pr__nfet_01v8 w=224 l=4.2 nf=32 ad=32.48 as=34.51 pd=233.28 ps=247.86

* output branch
* as the replica's source, 470 um2
xmpup source_up gate_up vdd vdd sky130_fd_pr__pfet_01v8 w=168 l=2.8 nf=12 ad=24.36 as=28.42 pd=171.48 ps=200.06
* The switches sit on the cascodes' drains, so their drop no longer moves the sources. 8/4 um gates keep the
* drop to 35 mV at 1.33 V and ss, and out takes the single inner stripe of each, because every fF on out
* returns its charge in the next cycle as out relaxes.
xmpsu out up_onb cascode_up vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmnsu cascode_up up_on out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58
xmpsn out dn_onb cascode_dn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmnsn cascode_dn dn_on out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58
* as the replica's sink, 940 um2
xmndo sink_dn gate_dn vss vss sky130_fd_pr__nfet_01v8 w=224 l=4.2 nf=32 ad=32.48 as=34.51 pd=233.28 ps=247.86

* amplifier holds the replica at the output voltage
* Its reference is out through a 10 us filter, so a pulse's step and ripple on out no longer pull the replica
* loop; with out itself as the reference the first cycle after a step came 7.2% short.
* 2.6 Mohm, xhigh_po at about 2 kohm/sq
xrf out outf vss sky130_fd_pr__res_xhigh_po_0p35 l=352
* 4 pF
xcf outf vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xota replica outf gate_up ota_bias vdd vss cp_ota
* 10 kohm, crossover 1.4 to 6.0 MHz with 60 degrees or more over the corners at -40 to 125 C (replica bench)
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
xmpsu_park park up_on cascode_up vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmnsu_park cascode_up up_onb park vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58
xmpsn_park park dn_on cascode_dn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmnsn_park cascode_dn dn_onb park vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58
* park buffer
* A native source follower holds park, fast and with no slow tail. Its gate follows out through 3 pF, driven
* by a small native sense follower (park_sense, at the end), and a slow copy of the amplifier sets its DC level
* through 370 kohm so that park sits at out. A cp_ota follower alone (150 uA, 2 pF Miller) corrected park over
* several reference cycles and left 18% of memory at ss; a faster one gave more, and a native follower driven by
* the slow amplifier alone lagged out's own movement by 55 mV.
xmpf park_ref ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnfd park_ref park_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnfa park_bias park_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 120 uA, so the follower still conducts while a parked UP source pushes 52 uA into park
xmnfs park park_ref vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
* native, vgs 0.14 to 0.35 V at 50 to 170 uA, so its gate stays within the amplifier's swing at 1.25 V out
* and 1.71 V; about 1 mS, so park recovers within 3 ns of a one-sided pulse's end
xmnat vdd park_gate park vss sky130_fd_pr__nfet_03v3_nvt w=60 l=0.9 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
xpark servo_in park servo park_bias vdd vss cp_ota
* 370 kohm and 3 pF, 1.1 us, past which the amplifier takes over from the coupling
xrs servo park_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=50
xcc park_sense park_gate sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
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

* cascodes, placed after the parking devices for the same reason
* Each source's drain is held still, so only a cascode drain and two small gates follow out. Each cascode is
* in its own nwell tied to its source, so that its threshold tracks the bias diode's.
* 48/0.5 um, 0.13 V of vdsat at ss and 125 C; a wider one adds its drain overlap to the switched node.
xmpcu cascode_up cascode_gate_up source_up source_up sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmpcr replica_cascode_up cascode_gate_up replica_up replica_up sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
* 24/0.5 um, 0.12 V of vdsat at ss and 125 C
xmncd cascode_dn cascode_gate_dn sink_dn vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmncr replica_cascode_dn cascode_gate_dn replica_dn vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* cascode bias, 10 uA each
* Each diode has its cascode's type and length, and its width sets its vgs above the cascode's by the source's
* vdsat and 10 to 20 mV, which tracks over the corners. At ss and 125 C, with out at 1.33 and 0.27 V, both
* sources and both cascodes keep 2 to 20 mV over vdsat; at ff and -40 C the cascodes have the 0.2 V of extra
* supply.
xmnbu cascode_gate_up gate_dn vss vss sky130_fd_pr__nfet_01v8 w=42 l=4.2 nf=4 ad=6.09 as=9.135 pd=43.16 ps=64.74
xmpdu cascode_gate_up cascode_gate_up vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpbd cascode_gate_dn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmndc cascode_gate_dn cascode_gate_dn vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
* 1 pF each, against the cascodes' drain overlap
xccu cascode_gate_up vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xccd cascode_gate_dn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* park sense
* Out drives a body-free follower through 1 pF, so it sees only that capacitor and one small gate. The lvt
* PMOS sits in its own nwell at a fixed level set through 2.2 Mohm (2.2 us), since no follower without body
* effect has the headroom to follow out over 0.27 to 1.33 V at DC. The native NMOS follower before it kept
* only 0.62 to 0.69 of out's movement and left park 14 to 22 mV behind after an 8 ns hold at ss.
xcsense out sense_gate sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xrsense sense_gate vss vss sky130_fd_pr__res_xhigh_po_0p35 l=297
* 20 uA, twice the bias diode
xmpss sense_source ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* 4/1 um at 30 uA, vgs about 0.5 V; body on its source
xmpsense vss sense_gate sense_source sense_source sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The native diode's body effect lifts the movement by 1 + gmb/gm (about 1.1), which makes up most of the
* park follower's own loss; the chain from out to park then gains 0.81 to 0.87.
xmplift park_sense ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnlift park_sense park_sense sense_source vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The servo's inputs load out by about 30 fF, so it reads out through 1 Mohm (30 ns, far inside its 1.1 us).
xrsi out servo_in vss sky130_fd_pr__res_xhigh_po_0p35 l=135

* estimated wiring of the cascodes and park sense
cw_cascode_up cascode_up vss 4f
cw_cascode_dn cascode_dn vss 4f
cw_replica_cascode_up replica_cascode_up vss 4f
cw_replica_cascode_dn replica_cascode_dn vss 4f
cw_cascode_gate_up cascode_gate_up vss 5f
cw_cascode_gate_dn cascode_gate_dn vss 5f
cw_park_sense park_sense vss 5f
cw_sense_gate sense_gate vss 3f
cw_sense_source sense_source vss 4f
cw_servo_in servo_in vss 3f
.ends
