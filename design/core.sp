* lizard-start core: detectors, range select, PASS latch and pass-on switch
.include detector.sp

.subckt core VSTART VOUT PASS HOLD RANGE DISABLE VSS

* range strap reader
* RANGE is VIN (0.30 to 0.40 V) for the high range, so an nfet_01v8 in weak inversion reads it
* against two detector units of pMOS leakage: 2.4e-10 A against about 4e-12 A at tt
* (tables/gmid/nfet_01v8_l0.5.csv, pfet_01v8_w0.55_l0.18.csv).
XMrange rb RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrangeup1 rb VSTART VSTART VSTART detector_unit
Xrangeup2 rb VSTART VSTART VSTART detector_unit
XMrhp rh rb VSTART VSTART sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrhn rh rb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* off pull-down on the pin; it does not hold an open pin low, so RANGE is strapped
XMrangedown RANGE VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* detectors
XD1 VSTART rh d1 d1b VSS detector_d1
XD2 VSTART rh d2 d2b VSS detector_d2

* DISABLE reader
* It must read 0.55 V as high at ss, 0 C, where nfet_01v8 at L 0.5 still passes 3e-8 A/um
* (tables/gmid/nfet_01v8_l0.5.csv) against two units of leakage.
XMdis disb DISABLE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdisup1 disb VSTART VSTART VSTART detector_unit
Xdisup2 disb VSTART VSTART VSTART detector_unit
* disb follows VSTART up
* Two units pass pA into disb's capacitance to VSS, so on a fast start-up ramp disb lagged: with
* 17 fF of coupling it rode at 0.47 of VSTART in the typical cold start, the reset mask opened
* and the latch was set early. This pMOS, gate on VSTART and well on disb, is accumulated
* whenever disb lies below VSTART and couples about 70 fF of disb to it.
XMdisfollow disb VSTART disb disb sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdhp dish disb VSTART VSTART sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdhn dish disb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdlp disl dish VSTART VSTART sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdln disl dish VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* off pull-down on the pin; it does not hold an open pin low, so DISABLE is driven
XMdisdown DISABLE VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PASS latch
* Standard pMOS at L 0.18 rather than longer: a long pfet_01v8 has |Vth| near 0.96 V and left the
* latch and PASS undriven below VSTART 0.5 V during a cold start. The lvt set and reset devices
* still overpower these narrow keepers at every corner.
XMkqp q qb VSTART VSTART sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMkqn q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMkbp qb q VSTART VSTART sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMkbn qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set by D2
XMset qb d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset by D1 low, masked while DISABLE is high
* Two devices in series against one set device. With set and reset both on, q and qb both
* fall and PASS rises, so D2 must trip above D1, as the gap rows hold in every sample.
XMreset q d1b r1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMresetmask r1 disl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PASS and switch drive
XMpp PASS qb VSTART VSTART sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpn PASS qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgp gate PASS VSTART VSTART sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgn gate PASS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pump hold, high while PASS or DISABLE is high
* It cuts the stopped pump off VSTART, so its output devices cannot drain COUT back into VIN.
XMholdp1 HOLD qb VSTART VSTART sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMholdp2 HOLD disb VSTART VSTART sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMholdn1 HOLD qb h1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMholdn2 h1 disb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pass-on switch
* L 0.2 holds its leakage at ff, 70 C under 1 nA for 40 um (2.0e-11 A/um at |VDS| 1 V,
* tables/gmid/pfet_01v8_l0.2.csv), where L 0.15 would leak 160 nA (pfet_01v8_l0.15.csv).
XMsw1 VOUT gate VSTART well sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsw2 VOUT gate VSTART well sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsw3 VOUT gate VSTART well sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsw4 VOUT gate VSTART well sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* turn-off charge cancel
* Half the switch's width, gated by PASS, which falls as the switch's gate rises: its channel and
* overlap charge take back most of what the switch throws onto VOUT at turn-off (0.18 V of kick
* at ff, 70 C without it, 0.04 V with it, on a core bench with VSTART falling at 10 V/ms). In the
* whole IP at ff, VOUT still rises 0.3 to 0.7 V at PASS's fall: open. Its well is its own, on
* VOUT, so PASS's rise does not couple into the switch's well.
XMcancel VOUT PASS VOUT VOUT sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* switch well to the higher of VSTART and VOUT
* lvt pairs conduct with 0.1 V between VSTART and VOUT; the first cut's L 0.5 pfet_01v8 pair
* needed 0.9 V, and VOUT's jump at pass-on left the well 0.25 V above both. The VOUT side has a
* pfet_01v8 in series, gated like the switch, because an lvt device at VSG = 0 would leak about
* 60 nA into VOUT at ff, 70 C before pass-on.
XMwell1 well VOUT VSTART well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMwell2 well VSTART wellcut well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMwellcut wellcut gate VOUT well sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
