* lizard-start load fixture
* The boost converter's gate driver on VOUT, its switch, a 50 nA sink and the boost rail behind
* an isolating device that is off, with the rail still discharged.
.subckt load_fixture VOUT VSS sinks=1

* gate driver, input low
XMd1p drive1 VSS VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd1n drive1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2p gate drive1 VOUT VOUT sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd2n gate drive1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* boost switch
XMboost lx gate VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
Rlx lx VSS 1Meg

* sink, 50 nA at tt and VOUT 1.2 V for each of its sinks, in saturation from VOUT 0.2 V up
Vbias bias VSS 0.82
XMsink1 VOUT bias s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={sinks}
XMsink2 s1 bias s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={sinks}
XMsink3 s2 bias s3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={sinks}
XMsink4 s3 bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={sinks}

* boost rail, isolated until DISABLE rises
* The off-chip output capacitor of the boost converter, discharged.
XMisolate rail VOUT VOUT VOUT sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Crail rail VSS 1n
Rrail rail VSS 100Meg

* wire estimate
Cvout VOUT VSS 50f
.ends
