* two-phase clock drivers

.subckt clkgen VIN OSC CK CKB PASS DISABLE VSS

* Sizes keep W(nMOS)/W(pMOS) between 20 and 50: pfet_01v8_lvt gives 3.3e-7 A/um at VSG 0.3 V, tt,
* nfet_01v8_lvt 1.7e-9 (tables/gmid/*_l0.35.csv), and an lvt pMOS at VSG 0 leaks 7.4e-8 A/um at ff, 70 C.

* STOP header
* Both gates sit above VIN when high, so the stopped drivers draw no current from VIN.
XHP HEAD PASS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHD RAIL DISABLE HEAD VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input stage, a copy of a ring stage
XS0 S0 VSS RAIL VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT0 T0 OSC S0 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0 A OSC T0 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN0 A OSC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* buffer
XP1 Y A RAIL VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* split: inverter to XB, pass gate to XA
* The pass gate stands in for the inverter delay of the other branch.
XP2 XB Y RAIL VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 XB Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
XGP XA VSS Y VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN XA RAIL Y VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58

* cross-coupled pull-downs
* Each rising branch pulls the other down, so XA and XB switch together.
* Wider pull-downs latch at ff, 70 C, 0.40 V, where they outrun the inverter pMOS.
XKA XA XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKB XB XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* predrivers
XP3A PA XA RAIL VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3A PA XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
XP3B PB XB RAIL VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3B PB XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58

* CK driver with STOP pull-downs
XPFA CK PA RAIL VIN sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNFA CK PA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=30  $ drawn as 30 fingers of 10 um
XSPA CK PASS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSDA CK DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CKB driver, held high when stopped
* The pump's cross-coupled stages need complementary phases while stopped; equal phases turn
* both switches of a stage half on and discharge VSTART back into VIN.
XPFB CKB PB RAIL VIN sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNFB CKB PB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=30  $ drawn as 30 fingers of 10 um
XSPPB PB PASS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSDPB PB DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STOP inverse, at VIN while running
XNRP1 nr1 PASS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRP2 stopb DISABLE nr1 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRN1 stopb PASS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRN2 stopb DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CKB hold
* A standard pMOS at VSG = VIN holds CKB against the off 300 um nMOS: 2e-9 A/um against
* 5e-13 A/um at tt (tables/gmid/pfet_01v8_l0.15.csv, nfet_01v8_lvt_l0.35.csv). Running, its
* gate sits at VIN and it leaks under 1 nA.
XHOLDB CKB stopb VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
CWA A VSS 3f
CWY Y VSS 3f
CWXA XA VSS 3f
CWXB XB VSS 3f
CWPA PA VSS 3f
CWPB PB VSS 3f
CWSTOPB stopb VSS 1f

.ends clkgen
