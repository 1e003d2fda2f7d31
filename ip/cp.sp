* Opamp-equalised charge pump, 50 uA
.subckt cp up upb dn dnb hold ibias out vdd vss

* bias, 10 uA in
* gm/ID 7 at 1.3 uA/um (gmid_pfet_01v8_l1p0_tt_27c_1v80 read at 2.5 uA/um, L 2 um, table at 1 um)
* Past 1 um the 1 um table is read at the density times L in um, which tracks the simulated gm/ID within 5%.
xmpb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpm gate_dn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/ID 8 at 2.5 uA/um (gmid_nfet_01v8_l1p0_tt_27c_1v80 read at 7.5 uA/um, L 3 um, table at 1 um)
* one fifth of a DN sink
xmnb gate_dn gate_dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA for the amplifier
xmno ota_bias gate_dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica branch, always on
* 52 uA, gm/ID 7 at 1.3 uA/um (gmid_pfet_01v8_l1p0_tt_27c_1v80 read at 2.6 uA/um, L 2 um, table at 1 um)
xmpud replica_up gate_up vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmpsd replica vss replica_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnsd replica_up vdd replica vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpdd replica vss replica_dn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmndd replica_dn vdd replica vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 52 uA, gm/ID 8 at 2.6 uA/um (gmid_nfet_01v8_l1p0_tt_27c_1v80 read at 7.8 uA/um, L 3 um, table at 1 um)
xmndn replica_dn gate_dn vss vss sky130_fd_pr__nfet_01v8 w=20 l=3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* output branch
* 52 uA, gm/ID 7 at 1.3 uA/um (gmid_pfet_01v8_l1p0_tt_27c_1v80 read at 2.6 uA/um, L 2 um, table at 1 um)
* 80 um2, 0.3 V overdrive leaves 0.1 V at 1.25 V out and 1.71 V
xmpup source_up gate_up vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* transmission gates, opposite injection cancels
xmpsu out up_onb source_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnsu source_up up_on out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpsn out dn_onb sink_dn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnsn sink_dn dn_on out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 52 uA, gm/ID 8 at 2.6 uA/um (gmid_nfet_01v8_l1p0_tt_27c_1v80 read at 7.8 uA/um, L 3 um, table at 1 um)
* 60 um2, 0.25 V overdrive
xmndo sink_dn gate_dn vss vss sky130_fd_pr__nfet_01v8 w=20 l=3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* amplifier holds the replica at the output voltage
xota replica out gate_up ota_bias vdd vss cp_ota
* 10 kohm, crossover 1.1 to 7.9 MHz with 63 degrees or more over the corners at -40 to 125 C
* While both switches are off the parked output branch adds its gm to the replica node, which at 20 kohm and
* 10 pF left under 50 degrees.
xrz replica comp vss sky130_fd_pr__res_high_po_0p35 l=9
* 20 pF, zero near 0.8 MHz
xcz comp vss sky130_fd_pr__cap_mim_m3_1 w=99 l=99

* switch drive, hold opens both
xmph holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnh holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpa1 up_onb up vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmpa2 up_onb holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* w=1, the 1.26 to 2 um bins at l=0.15 stall the DC solver at zero vds
xmna1 up_onb up up_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna2 up_stack holdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpo1 up_nor upb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmpo2 up_on hold up_nor vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmno1 up_on upb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmno2 up_on hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb1 dn_onb dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmpb2 dn_onb holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnb1 dn_onb dn dn_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb2 dn_stack holdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr1 dn_nor dnb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmpr2 dn_on hold dn_nor vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmnr1 dn_on dnb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnr2 dn_on hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* parking, placed last so that the other devices keep their mismatch draws in the pump bench
* While its switch is off, a source is steered onto dump, which follows the replica node. Left floating, it ran
* to its rail between pulses and was pulled back at turn-on, kicking gate_up and gate_dn through its gate-drain
* capacitance, so the pump gave 1.3 times its DC current per unit of phase error (tt).
* l=0.3 at twice the width keeps the on resistance. At l=0.15 the leakage into a railed dump (UP or DN held
* on) doubled the mismatch at ff and 125 C.
xmpsu_park dump up_on source_up vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnsu_park source_up up_onb dump vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpsn_park dump dn_on sink_dn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnsn_park sink_dn dn_onb dump vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dump meets the replica node only while both switches are off, where the parked currents cancel, so a held
* UP or DN never loads the replica loop
xmpa_up dump up_on anchor vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmna_up anchor up_onb dump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa_dn anchor dn_on replica vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmna_dn replica dn_onb anchor vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 pF, 100 mV on dump for a 2 ns UP or DN alone. A larger plate costs replica loop margin through the anchor.
xcd dump vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* estimated wiring
cw_source_up source_up vss 5f
cw_sink_dn sink_dn vss 5f
* dump runs from the parking switches to the 1 pF plate, anchor only between two switch pairs
cw_dump dump vss 10f
cw_anchor anchor vss 2f
cw_up_on up_on vss 5f
cw_up_onb up_onb vss 5f
cw_dn_on dn_on vss 5f
cw_dn_onb dn_onb vss 5f
cw_holdb holdb vss 2f
cw_up_stack up_stack vss 2f
cw_dn_stack dn_stack vss 2f
cw_up_nor up_nor vss 2f
cw_dn_nor dn_nor vss 2f
.ends
