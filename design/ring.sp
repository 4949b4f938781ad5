* ring oscillator

.subckt ring VIN OSC PASS DISABLE VSS

* Each stage is an lvt inverter fed through a pfet_01v8 starving device with its gate at VSS.
* pfet_01v8 at L 0.15 and VSG 0.3 V gives 2.1e-9 A/um at tt and 1.2e-10 at ss, 0 C
* (tables/gmid/pfet_01v8_l0.15.csv), close to the lvt nMOS (nfet_01v8_lvt_l0.35.csv: 1.7e-9, 2.1e-10).
* An lvt pMOS would give 3.3e-7 A/um (pfet_01v8_lvt_l0.35.csv) and no nMOS could pull low.
* Two lvt pMOS in series cut the off-leakage at ff, 70 C, where the lvt pMOS threshold is 0.07 V.

* stage 1, NOR with PASS and DISABLE
* The series pMOS gated by PASS and DISABLE sit above VIN when high and cut the pull-up hard.
XS1 S1 VSS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ1 Q1 PASS S1 VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR1 R1 DISABLE Q1 VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT1 T1 OSC R1 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 N1 OSC T1 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 N1 OSC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XH1 N1 PASS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1 N1 DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
C1 N1 VSS 2f  $ wire estimate

* stage 2
XS2 S2 VSS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2 T2 N1 S2 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 N2 N1 T2 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 N2 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
C2 N2 VSS 2f  $ wire estimate

* stage 3
XS3 S3 VSS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3 T3 N2 S3 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 N3 N2 T3 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 N3 N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
C3 N3 VSS 2f  $ wire estimate

* stage 4
XS4 S4 VSS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4 T4 N3 S4 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 N4 N3 T4 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4 N4 N3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
C4 N4 VSS 2f  $ wire estimate

* stage 5
XS5 S5 VSS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT5 T5 N4 S5 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5 N5 N4 T5 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN5 N5 N4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
C5 N5 VSS 2f  $ wire estimate

* stage 6
XS6 S6 VSS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT6 T6 N5 S6 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP6 N6 N5 T6 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN6 N6 N5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
C6 N6 VSS 2f  $ wire estimate

* stage 7
XS7 S7 VSS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT7 T7 N6 S7 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP7 N7 N6 T7 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN7 N7 N6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
C7 N7 VSS 2f  $ wire estimate

* stage 8
XS8 S8 VSS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT8 T8 N7 S8 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP8 N8 N7 T8 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN8 N8 N7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
C8 N8 VSS 2f  $ wire estimate

* stage 9
XS9 S9 VSS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT9 T9 N8 S9 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP9 N9 N8 T9 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN9 N9 N8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
C9 N9 VSS 2f  $ wire estimate

* stage 10
XS10 S10 VSS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT10 T10 N9 S10 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP10 N10 N9 T10 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN10 N10 N9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
C10 N10 VSS 2f  $ wire estimate

* stage 11
XS11 S11 VSS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT11 T11 N10 S11 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP11 N11 N10 T11 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN11 N11 N10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
C11 N11 VSS 2f  $ wire estimate

* stage 12
XS12 S12 VSS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT12 T12 N11 S12 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP12 N12 N11 T12 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN12 N12 N11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
C12 N12 VSS 2f  $ wire estimate

* stage 13
XS13 S13 VSS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT13 T13 N12 S13 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP13 N13 N12 T13 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN13 N13 N12 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
C13 N13 VSS 2f  $ wire estimate

* stage 14
XS14 S14 VSS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT14 T14 N13 S14 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP14 N14 N13 T14 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN14 N14 N13 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
C14 N14 VSS 2f  $ wire estimate

* stage 15
XS15 S15 VSS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT15 T15 N14 S15 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP15 OSC N14 T15 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN15 OSC N14 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
C15 OSC VSS 2f  $ wire estimate

* PASS keeper
* While VSTART is under about 0.4 V the core cannot drive PASS, and clock coupling into this
* high-impedance net rectified it to 0.19 V, which half-stopped stage 1. A weak lvt pull-down
* gated by VIN holds it low: 0.7 nA at tt and 90 pA at ss, 0 C (tables/gmid/nfet_01v8_lvt_l0.35.csv),
* far below what the core's PASS driver sources once VSTART is up.
XKEEP PASS VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ring
