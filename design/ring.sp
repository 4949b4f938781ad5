* ring oscillator with its VBOOST doubler
.include junctions.sp


* one starved stage
* Two starvers feed the pull-up. The start mirror carries the current of an lvt nMOS with
* VGS = VIN, so on VIN alone the ring runs only as fast as the clock drivers' nMOS can follow.
* The main starver is an lvt pMOS with its gate at VSS: VSG = VBOOST, so its current rises with
* VBOOST through the bootstrap. At VSG 0.6 V it spreads 3.1x from ss, 0 C to tt and 1.9x to ff,
* 70 C, against 22x and 7.3x at VSG = VIN (tables/gmid/pfet_01v8_lvt_l0.35.csv): a starver with
* VSG = VIN or VBOOST - VIN ran at 7 MHz at ff, 70 C, where the pump's 20 pF clock, fed through
* the harvester's 1 kOhm, cannot have edges under 5% of the period. L 20 um (the longest bin)
* sets f(tt) near 200 kHz at VBOOST 0.47 V.
* The pull-down's p-well sits on VIN in a deep n-well on VIN (forward body bias): at ff, 70 C on
* VIN alone the main starver passes about 35 nA at VSG 0.3 V, and a W 1.5 pull-down without body
* bias (22 nA) lost to it, so the ring stalled with its nodes mid-rail.
.subckt ring_stage IN OUT VIN VBOOST BIASP VSS
xstart starved BIASP VBOOST VBOOST sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain starved VSS VBOOST VBOOST sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpull_up OUT IN starved VBOOST sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_down OUT IN VSS VIN sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
cwire OUT VSS 1f
.ends ring_stage

* doubler stage, cross-coupled like the pump's
* Each input nMOS sits in a p-well of its own, tied to its gate, the other flying node: while it
* conducts, its body is VIN above its source, which gives 6.5x the current at tt and 9x at ss,
* 0 C for VGS 0.3 V. With bodies on VIN the flying nodes came back only to 0.17 V of VIN's 0.30 V
* at tt each cycle, and VBOOST held near 0.44 V. The body junctions then conduct forward by up to
* VIN, in the simulation through the MOS junction areas. W 160: at ff, 70 C, 0.30 V the ring
* runs near 800 kHz and W 80 still left the flying nodes 0.1 V short of VIN (VBOOST 0.395 V,
* against 0.42 V at W 160). The pMOS wells and the deep n-well ring sit on VBOOST, never below
* VIN. Its load is the charge of the ring and of about 2 pF of final-driver gates each cycle; at
* 7.2 pF a side it holds VBOOST near 0.47 V at tt (2.45 pF gave 0.35 V). The output pMOS are W 8
* so the flying cap reaches the reservoir within an edge.
.subckt doubler_stage IN OUT CK CKB WELL VSS
xinput_a flying_a flying_b IN flying_b sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.58 ps=320.58
xinput_b flying_b flying_a IN flying_a sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.58 ps=320.58
xoutput_a flying_a flying_b OUT WELL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoutput_b flying_b flying_a OUT WELL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* flying capacitors
xcap_a flying_a CK sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xcap_b flying_b CKB sky130_fd_pr__cap_mim_m3_1 w=60 l=60
cbottom_a CK VSS 360f
cbottom_b CKB VSS 360f
cwire_a flying_a VSS 3f
cwire_b flying_b VSS 3f

* well junctions
* Each input nMOS as four fingers of 40 um in a p-well of 42 x 6 um with its body taps along one
* long side; both p-wells and a 3 um gap inside a deep n-well of 48 x 21 um; the output pMOS in
* an n-well of 14 x 5 um.
* Spreading resistance, an estimate as in the pump: 3816 ohm/sq, taps along the 42 um side, the
* junction spread over the 6 um width: 3816 x 6/42 / 3 = 180 ohm.
rpwell_a flying_b well_a 180
rpwell_b flying_a well_b 180
dpwell_a well_a WELL pwell_junction area=252 pj=96
dpwell_b well_b WELL pwell_junction area=252 pj=96
xdeep VSS WELL sky130_fd_pr__model__parasitic__diode_ps2dn area=1008 perim=138
xnwell VSS WELL sky130_fd_pr__model__parasitic__diode_pd2nw area=70 perim=38
.ends doubler_stage

.subckt ring VIN OSC CK CKB VBOOST PASS DISABLE VSS

* start reference
* An lvt nMOS with VGS = VIN sets the start current, so on VIN alone the ring's speed follows
* the doubler drivers' nMOS, which also have only VIN on their gates: 0.21 nA/um at ss, 0 C,
* 1.7 at tt, 14.5 at ff, 70 C (tables/gmid/nfet_01v8_lvt_l0.35.csv). Each stage mirrors it 1:1.
xreference BIASP VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmirror_diode BIASP BIASP VBOOST VBOOST sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cbias BIASP VSS 2f

* stage 1, NOR with PASS and DISABLE
* The series pMOS gated by PASS and DISABLE sit above VIN when high; the pull-downs rest N1 at VSS.
xstart1 starved1 BIASP VBOOST VBOOST sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain1 starved1 VSS VBOOST VBOOST sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhead_pass h1 PASS starved1 VBOOST sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhead_disable h2 DISABLE h1 VBOOST sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpull_up1 N1 OSC h2 VBOOST sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpull_down1 N1 OSC VSS VIN sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xstop_pass N1 PASS VSS VIN sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstop_disable N1 DISABLE VSS VIN sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire1 N1 VSS 1f

* stages 2 to 15
xstage2 N1 N2 VIN VBOOST BIASP VSS ring_stage
xstage3 N2 N3 VIN VBOOST BIASP VSS ring_stage
xstage4 N3 N4 VIN VBOOST BIASP VSS ring_stage
xstage5 N4 N5 VIN VBOOST BIASP VSS ring_stage
xstage6 N5 N6 VIN VBOOST BIASP VSS ring_stage
xstage7 N6 N7 VIN VBOOST BIASP VSS ring_stage
xstage8 N7 N8 VIN VBOOST BIASP VSS ring_stage
xstage9 N8 N9 VIN VBOOST BIASP VSS ring_stage
xstage10 N9 N10 VIN VBOOST BIASP VSS ring_stage
xstage11 N10 N11 VIN VBOOST BIASP VSS ring_stage
xstage12 N11 N12 VIN VBOOST BIASP VSS ring_stage
xstage13 N12 N13 VIN VBOOST BIASP VSS ring_stage
xstage14 N13 N14 VIN VBOOST BIASP VSS ring_stage
xstage15 N14 OSC VIN VBOOST BIASP VSS ring_stage

* PASS keeper, off once PASS is high
* Until VSTART is near 0.4 V the core cannot drive PASS. The keeper is gated by PASS inverted on
* VIN through a standard nMOS, so it lets go only once the core drives PASS above about 0.5 V,
* and then sinks an off lvt nMOS's leakage instead of the 55 nA that a VIN-gated keeper drew
* at ff, 70 C, 0.40 V.
* W 2: at W 0.42 PASS, coupled to 0.09 V by the VIN step, decayed over about 100 us, and with the
* faster start VSTART passed 0.1 V while PASS was still above half of it.
xkeep_invert_p pass_low PASS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_invert_n pass_low PASS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep PASS pass_low VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_keep pass_low VSS 1f

* PASS hold-down capacitor
* The clock headers' gates couple the 1 us VIN step into PASS; 1 pF to VSS keeps the coupled
* level under 0.1 V, so PASS does not stop the ring at power-up.
xpass_cap PASS VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* VBOOST doubler, one pump stage from VIN
xdouble VIN doubled CK CKB VBOOST VSS doubler_stage

* selector, the higher of VIN and the doubler
* A cross-coupled pair goes weak while the doubler's output passes VIN: at tt VBOOST sagged to
* 0.21 V and the ring stalled. Both switches are driven from a sense node instead, which rises
* once the doubler is above VIN, so each switch has the full doubler level or VIN on its gate.
* Until then the doubler carries no load. The sense pull-down is a pMOS four times the sense
* device's width with VSG = 0, so both carry the same kind of leakage and the switch-over lies
* near VIN at every corner. An nMOS pull-down with VGS = VIN (74 nA/um of pMOS leakage against
* 14.5 nA/um at ff, 70 C, but 4 pA/um against 0.21 nA/um at ss, 0 C) put it 0.2 V above VIN at
* ss, 0 C, where the doubler then sat 60 mV above VBOOST with both switches half on. The
* pull-down is L 0.5, so its own current stays near 23 nA at ff, 70 C (150 nA at L 0.35); the
* sense device stays L 0.35, as at L 0.5 it took 300 us to lift the sense node at ss, 0 C. The
* hold, on while VIN is selected, keeps the sense node at VSS until the doubler rises, so the
* VIN switch has its full VSG at the start; it is a few pA at ss, 0 C and opens once the
* selector flips.
xselect_in VBOOST boosted VIN VBOOST sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xselect_doubled VBOOST boosted_low doubled VBOOST sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsense_up boosted VIN doubled VBOOST sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_down boosted boosted VSS boosted sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=4.94 ps=4.94
xsense_hold boosted boosted_low VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_invert_p boosted_low boosted VBOOST VBOOST sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_invert_n boosted_low boosted VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_boosted boosted VSS 1f
cwire_boosted_low boosted_low VSS 1f

* sense pull-down n-well on boosted, 4 x 3 um
xwell_sense VSS boosted sky130_fd_pr__model__parasitic__diode_pd2nw area=12 perim=14

* VBOOST reservoir
* The predrivers take about 0.4 pC from VBOOST at each edge: 3.2 pF keeps the dip near 40 mV.
* 10 pF slowed the bootstrap at ss, 0 C past 2 ms, as the doubler fills it a few fC a cycle on
* VIN alone.
xreservoir VBOOST VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
cwire_boost VBOOST VSS 10f
cwire_doubled doubled VSS 3f

* n-wells to substrate
xdwell_in VSS VIN sky130_fd_pr__model__parasitic__diode_pd2nw area=12 perim=14
xdeep_ring VSS VIN sky130_fd_pr__model__parasitic__diode_ps2dn area=150 perim=80

* VBOOST n-well, 38 x 26 um
* The 16 L 20 starvers side by side at 2 um pitch, a 3 um row of the small pMOS beside them, the
* selector and sense pMOS at one end.
xwell_boost VSS VBOOST sky130_fd_pr__model__parasitic__diode_pd2nw area=988 perim=128
.ends ring
