* lizard-start detectors D1 and D2

* off unit
* The off banks are counts of this unit, so D2's ratio to D1 is a count ratio. Of the short
* units its leakage rises least with temperature, which the shares rely on.
.subckt detector_unit D G S B
XM D G S B sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.16 as=0.16 pd=1.68 ps=1.68
.ends

* share unit
* An hvt device of L 1 carrying the off unit's current holds about 0.5 V, with a slope factor
* of 1.31 at every corner. Its leakage rises with temperature faster than the off unit's, which
* cancels most of kT/q: 0.50 V at ss, 0 C to 0.57 V at ff, 70 C, a ratio of 1.15, where the
* first cut's stack of short units spread 1.55 (tables/gmid/summary.csv).
.subckt detector_share_unit D G S B
XM D G S B sky130_fd_pr__pfet_01v8_hvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* diode share of twelve units
.subckt detector_share TOP BOT
X1 BOT BOT TOP TOP detector_share_unit
X2 BOT BOT TOP TOP detector_share_unit
X3 BOT BOT TOP TOP detector_share_unit
X4 BOT BOT TOP TOP detector_share_unit
X5 BOT BOT TOP TOP detector_share_unit
X6 BOT BOT TOP TOP detector_share_unit
X7 BOT BOT TOP TOP detector_share_unit
X8 BOT BOT TOP TOP detector_share_unit
X9 BOT BOT TOP TOP detector_share_unit
X10 BOT BOT TOP TOP detector_share_unit
X11 BOT BOT TOP TOP detector_share_unit
X12 BOT BOT TOP TOP detector_share_unit
.ends

* off bank of four units
* Gate, source and well on VX; each unit draws its own mismatch.
.subckt detector_bank VX VSS
X1 VSS VX VX VX detector_unit
X2 VSS VX VX VX detector_unit
X3 VSS VX VX VX detector_unit
X4 VSS VX VX VX detector_unit
.ends

* stack of two shares
* The low range shorts the top share with a unit whose gate is RH, at VSENSE in the high range,
* where it leaks about a sixteenth of D1's bank current.
.subckt detector_stack VSENSE VX RH
X1 VSENSE c1 detector_share
X2 c1 VX detector_share
Xbypass c1 RH VSENSE VSENSE detector_unit
.ends

* comparator on VX and output buffer
* Four VX nMOS are weighed against sixteen of their own kind at VGS 0, so they read VX high at
* n kT/q ln 4 at every corner; against pMOS leakage the threshold would move about 0.15 V from
* ss, 0 C to ff, 70 C. Four-unit mirror sides and W 1 comparator devices took the gap's sigma at
* tt from 23 to 15 mV against two-unit sides and W 0.42.
.subckt detector_output VSENSE VX OUT OUTB VSS
* leakage reference
XMref1 r VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref2 r VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref3 r VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref4 r VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref5 r VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref6 r VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref7 r VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref8 r VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref9 r VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref10 r VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref11 r VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref12 r VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref13 r VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref14 r VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref15 r VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref16 r VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror onto y
* At L 1 the mirror needed VSG 0.43 V and starved at low VSENSE; short units need tens of mV.
XMmirror1 r r VSENSE VSENSE sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmirror2 r r VSENSE VSENSE sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmirror3 r r VSENSE VSENSE sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmirror4 r r VSENSE VSENSE sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload1 y r VSENSE VSENSE sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload2 y r VSENSE VSENSE sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload3 y r VSENSE VSENSE sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload4 y r VSENSE VSENSE sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcompare1 y VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcompare2 y VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcompare3 y VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcompare4 y VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

* D1: 16 off units
.subckt detector_d1 VSENSE RH OUT OUTB VSS
Xstack VSENSE vx RH detector_stack
Xbank1 vx VSS detector_bank
Xbank2 vx VSS detector_bank
Xbank3 vx VSS detector_bank
Xbank4 vx VSS detector_bank
Xout VSENSE vx OUT OUTB VSS detector_output
.ends

* D2: 56 off units
* The 3.5 times larger bank puts D2 75 to 110 mV above D1 in the high range, 40 to 55 mV in the low.
.subckt detector_d2 VSENSE RH OUT OUTB VSS
Xstack VSENSE vx RH detector_stack
Xbank1 vx VSS detector_bank
Xbank2 vx VSS detector_bank
Xbank3 vx VSS detector_bank
Xbank4 vx VSS detector_bank
Xbank5 vx VSS detector_bank
Xbank6 vx VSS detector_bank
Xbank7 vx VSS detector_bank
Xbank8 vx VSS detector_bank
Xbank9 vx VSS detector_bank
Xbank10 vx VSS detector_bank
Xbank11 vx VSS detector_bank
Xbank12 vx VSS detector_bank
Xbank13 vx VSS detector_bank
Xbank14 vx VSS detector_bank
Xout VSENSE vx OUT OUTB VSS detector_output
.ends
