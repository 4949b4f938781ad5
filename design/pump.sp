* cross-coupled charge pump
.include junctions.sp

* one cross-coupled stage
* The nMOS sit in a deep n-well, so their p-well (body) can follow the stage input.
* The pMOS wells and the deep n-well follow the stage output, the highest node of the stage.
.subckt pump_stage IN OUT CK CKB VSS

* input switches
* W 40 um, L 0.5: these limit the stage at ss, 0 C, where the gate sees about 0.27 V
* (tables/gmid/nfet_01v8_lvt_l0.35.csv: 0.21 nA/um at VGS 0.3 V; a dc run at L 0.5 gives 0.30 nA/um
* for the same leakage per um). Wider adds gate load and ff, 70 C reverse leakage for little current.
* Bodies tied to the gates, as in the VBOOST doubler, raised the start-up charge rate at ss, 0 C
* only from 0.188 to 0.197 V/ms and slowed the clock edge there from 3.9 to 5.0% of the period.
xinput_a flying_a flying_b IN IN sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xinput_b flying_b flying_a IN IN sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* output switches
* W 4 um at minimum L: 15 nA/um at ss, 0 C (tables/gmid/pfet_01v8_lvt_l0.35.csv), so the nMOS
* limit the stage. Wider pMOS add leakage at ff, 70 C (74 nA/um at VGS 0) and buy no current.
xoutput_a flying_a flying_b OUT OUT sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutput_b flying_b flying_a OUT OUT sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* flying capacitors, 2 x 1.57 pF a side
* The MIM bottom plate (c1) hangs on the clock, so its parasitic loads the driver, not the stage.
xcap_a1 flying_a CK sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap_a2 flying_a CK sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap_b1 flying_b CKB sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap_b2 flying_b CKB sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* bottom-plate estimate, 5% of the MIM
cbottom_a CK VSS 157f
cbottom_b CKB VSS 157f

* wire estimate
cwire_a flying_a VSS 4f
cwire_b flying_b VSS 4f
cwire_out OUT VSS 3f

* well junctions
* Deep n-well 46 x 12 um around the switches' p-well (41 x 6 um); pMOS n-well 10 x 5 um. The
* combined models hold no n-well to substrate diode, so pd2nw stands in, as in the ring.
* The p-well junction is the kit's pw2dn card without its internal resistance (pwell_junction in
* junctions.sp), behind the well's own spreading resistance.
* Spreading resistance, an estimate: 3816 ohm/sq (the kit's isolated p-well resistor), body taps
* along one 41 um side, the junction spread over the 6 um width: 3816 x 6/41 / 3 = 190 ohm. The
* kit's RF model of this junction gives 219 ohm for the same well.
rpwell IN well 190
dpwell well OUT pwell_junction area=246 pj=94
xdeep VSS OUT sky130_fd_pr__model__parasitic__diode_ps2dn area=552 perim=116
xnwell VSS OUT sky130_fd_pr__model__parasitic__diode_pd2nw area=50 perim=30
.ends pump_stage

* Six stages: ideal Voc is 7 x 0.30 V = 2.1 V, so about 1.9 V at ss, 0 C, 0.8 V
* above the 1.10 V hold point; five would leave under 0.5 V.
* 3.1 pF a side: with the ring at about 36 kHz at tt, f C / N is 19 nA/V. Twice the capacitance
* gave no faster cold start, because the stages' own fill charge grows with C, and it cut the
* clock swing at ff, 70 C, 0.30 V below 0.24 V.
.subckt pump VIN CK CKB HOLD VSTART VSS
xstage1 VIN tap1 CK CKB VSS pump_stage
xstage2 tap1 tap2 CK CKB VSS pump_stage
xstage3 tap2 tap3 CK CKB VSS pump_stage
xstage4 tap3 tap4 CK CKB VSS pump_stage
xstage5 tap4 tap5 CK CKB VSS pump_stage
xstage6 tap5 pumped CK CKB VSS pump_stage

* output isolator, off while HOLD is high
* A stopped stage's lvt output pMOS has VSG = 0 and passes about 0.3 uA at ff, 70 C back
* towards VIN. The pfet_01v8 at L 0.2 leaks 2e-11 A/um there (tables/gmid/pfet_01v8_l0.2.csv).
* Its well sits on VSTART: while pumping, the pumped side's junction conducts forward into VSTART,
* the pumping direction; stopped, it is reverse biased.
xisolate pumped HOLD VSTART VSTART sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_pumped pumped VSS 3f

* isolator n-well, 6 x 4 um
xnwell_isolate VSS VSTART sky130_fd_pr__model__parasitic__diode_pd2nw area=24 perim=20

* clock wire estimate
cwire_ck CK VSS 10f
cwire_ckb CKB VSS 10f
.ends pump
