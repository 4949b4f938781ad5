* lizard-start detectors D1 and D2

* unit pMOS
* Every stacked and off device is this one unit, so the kit's width and length binning gives
* them one threshold and the trip rests on the count ratio alone. At L 0.18 the off current
* changes little with VDS, so the off-devices act as a current source; at L 0.15 DIBL turned
* them into a divider. W 0.55 leaks about twice a W 1 unit's current on half its capacitance,
* which sets how fast VX follows a rising VSTART (tables/gmid/pfet_01v8_w0.55_l0.18.csv).
.subckt detector_unit D G S B
XM D G S B sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.16 as=0.16 pd=1.68 ps=1.68
.ends

* composite diode
* Eight units in series act as one device of eight times the length with the unit's threshold.
.subckt detector_composite TOP BOT G
X1 n1 G TOP TOP detector_unit
X2 n2 G n1 TOP detector_unit
X3 n3 G n2 TOP detector_unit
X4 n4 G n3 TOP detector_unit
X5 n5 G n4 TOP detector_unit
X6 n6 G n5 TOP detector_unit
X7 n7 G n6 TOP detector_unit
X8 BOT G n7 TOP detector_unit
.ends

* off-device bank
* Four separate fingers with gate, source and well on VX; each finger draws its own mismatch.
.subckt detector_bank VX VSS
X1 VSS VX VX VX detector_unit
X2 VSS VX VX VX detector_unit
X3 VSS VX VX VX detector_unit
X4 VSS VX VX VX detector_unit
.ends

* stack of five composites
* The high range uses all five. The low range shorts the top two with a unit switch whose gate
* is RH (at VSENSE in the high range, so it is off and leaks one unit's current against the
* 20 to 32 units of the off-devices).
.subckt detector_stack VSENSE VX RH VSS
X1 VSENSE c1 c1 detector_composite
X2 c1 c2 c2 detector_composite
X3 c2 c3 c3 detector_composite
X4 c3 c4 c4 detector_composite
X5 c4 VX VSS detector_composite
Xbypass c2 RH VSENSE VSENSE detector_unit
.ends

* comparator and output buffer
* The nMOS on VX is compared with one unit of pMOS leakage, so OUT rises once VX reaches about
* 0.1 V; a low threshold keeps the charge that VX must gather small. At VX = 0 the nMOS leaks
* less than the unit at every corner, so OUT stays low from VSENSE = 0.2 V up. The first inverter
* sees a slow input, so long series devices limit its shoot-through.
.subckt detector_output VSENSE VX OUT OUTB VSS
XMcompare y VX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xreference y VSENSE VSENSE VSENSE detector_unit

* first inverter, starved
XMp1 a y p1 VSENSE sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp1s p1 VSS VSENSE VSENSE sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMn1 a y n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMn1s n1 VSENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverters
XMp2 OUTB a VSENSE VSENSE sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMn2 OUTB a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp3 OUT OUTB VSENSE VSENSE sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMn3 OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends

* D1: 20 off fingers
.subckt detector_d1 VSENSE RH OUT OUTB VSS
Xstack VSENSE vx RH VSS detector_stack
Xbank1 vx VSS detector_bank
Xbank2 vx VSS detector_bank
Xbank3 vx VSS detector_bank
Xbank4 vx VSS detector_bank
Xbank5 vx VSS detector_bank
Xout VSENSE vx OUT OUTB VSS detector_output
.ends

* D2: 32 off fingers
* The larger off/on ratio puts D2 about 90 mV above D1 in the high range and 55 mV in the low.
.subckt detector_d2 VSENSE RH OUT OUTB VSS
Xstack VSENSE vx RH VSS detector_stack
Xbank1 vx VSS detector_bank
Xbank2 vx VSS detector_bank
Xbank3 vx VSS detector_bank
Xbank4 vx VSS detector_bank
Xbank5 vx VSS detector_bank
Xbank6 vx VSS detector_bank
Xbank7 vx VSS detector_bank
Xbank8 vx VSS detector_bank
Xout VSENSE vx OUT OUTB VSS detector_output
.ends
