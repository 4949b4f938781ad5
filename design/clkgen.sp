* two-phase clock drivers


* one final driver
* The pull-up's source is VIN through two series devices: the STOP header (PASS, DISABLE) for
* CK, two always-on copies for CKB, so both chains match. The predriver swings its gate from 0 to
* VBOOST, so while running the off pull-up has VSG = VIN - VBOOST and the pull-down VGS = VBOOST.
* The pull-down sits in a p-well on VIN inside a deep n-well on VIN: 0.3 V of forward body bias
* lowers its threshold and multiplies its current several times at VGS 0.3 to 0.5 V, which is
* all VBOOST gives while it rises. Its source and drain junctions then conduct forward by up to
* VIN; the MOS junction areas and the deep n-well diode carry that current in the simulation.
.subckt clock_driver IN OUT VIN FIRST SECOND VSS wheader=40 wpull_up=10 wpull_down=60
xfirst head1 FIRST VIN VIN sky130_fd_pr__pfet_01v8_lvt w={wheader} l=0.35 ad={0.29*wheader} as={0.29*wheader} pd={2*wheader+0.58} ps={2*wheader+0.58}
xsecond head2 SECOND head1 VIN sky130_fd_pr__pfet_01v8_lvt w={wheader} l=0.35 ad={0.29*wheader} as={0.29*wheader} pd={2*wheader+0.58} ps={2*wheader+0.58}
xpull_up OUT IN head2 VIN sky130_fd_pr__pfet_01v8_lvt w={wpull_up} l=0.35 ad={0.29*wpull_up} as={0.29*wpull_up} pd={2*wpull_up+0.58} ps={2*wpull_up+0.58}
xpull_down OUT IN VSS VIN sky130_fd_pr__nfet_01v8_lvt w={wpull_down} l=0.35 ad={0.29*wpull_down} as={0.29*wpull_down} pd={2*wpull_down+0.58} ps={2*wpull_down+0.58}
cwire_head head2 VSS 5f
xdwell VSS VIN sky130_fd_pr__model__parasitic__diode_pd2nw area={1.6*(2*wheader+wpull_up)} perim={2*(2*wheader+wpull_up)+6}
xdeep VSS VIN sky130_fd_pr__model__parasitic__diode_ps2dn area={2*wpull_down+20} perim={2*wpull_down+24}
.ends clock_driver

* one inverter on VBOOST, its nMOS body on BODY
.subckt boost_inverter IN OUT VBOOST BODY VSS wp=1 wn=1 lp=0.35
xp OUT IN VBOOST VBOOST sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn OUT IN VSS BODY sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
cwire OUT VSS 2f
.ends boost_inverter

.subckt clkgen VIN VBOOST OSC CK CKB DCK DCKB PASS DISABLE VSS

* input buffer, three inverters
* The ring's starved rising edge takes about a quarter of the period's stage delay; the first two
* inverters square it, so the split sees a sharp Y and both branches flip at one moment.
* At ff, 70 C on VIN alone an lvt pMOS at VSG = 0 passes 74 nA/um and an lvt nMOS at VGS 0.27 V
* about 8: with L 0.35 pMOS every inverter of the chain stuck near 0.25 V and the clocks never
* ran. The chain's nMOS have forward body bias and its pMOS are long.
xsquare1 OSC S1 VBOOST VIN VSS boost_inverter wp=0.42 wn=1.5 lp=2
xsquare2 S1 S2 VBOOST VIN VSS boost_inverter wp=0.42 wn=2 lp=2
xbuffer S2 Y VBOOST VIN VSS boost_inverter wp=1 wn=4 lp=1

* split: inverter to XB, pass gate to XA
* The pass gate stands in for the inverter's delay in the other branch. Both rising branches
* must keep up with the falling one: with VBOOST near 0.47 V the finals' pull-downs act within
* tens of ns, and at a W 1, L 1 pull-up on XB (and W 1, L 1 in the pass gate) one phase fell
* 50 to 80 ns before the other rose, which kicked the held phase 50 mV below VSS through the pump.
xsplit Y XB VBOOST VIN VSS boost_inverter wp=2 wn=4 lp=1
xgate_n XA VBOOST Y VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_p XA VSS Y VBOOST sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_xa XA VSS 2f

* cross-coupled pull-downs
* Each rising branch pulls the other down, so XA and XB switch together. No body bias here: with
* it, at ss, 0 C on VIN alone they held XA, and Y through the pass gate, at 0.05 V against the
* buffer's long pMOS, and the clocks stopped.
xcross_a XA XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcross_b XB XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* predrivers, nMOS bodies on VIN
* Each drives 0.85 pF of final gates from VBOOST. The nMOS, with forward body bias, is about
* half as strong as the pMOS, so a final pull-up (on once its gate falls 0.15 V) turns on no
* earlier than the other phase's pull-down (on once its gate rises 0.3 V).
xpre_a XA PA VBOOST VIN VSS boost_inverter wp=6 wn=12 lp=0.5
xpre_b XB PB VBOOST VIN VSS boost_inverter wp=6 wn=12 lp=0.5

* final drivers: CK from the inverter branch, so a stopped ring (OSC low) leaves CK low
* The pump loads each phase with about 20 pF once its switches conduct (six stages of 3.1 pF,
* in series through the switches with the other phase). At ss, 0 C the lvt pull-up has
* 15 nA/um at VSG 0.3 V (tables/gmid/pfet_01v8_lvt_l0.35.csv). In weak inversion the two headers
* and the pull-up act as one device of W 1/(1/Wh + 1/Wh + 1/Wp): headers of 1000 before a W 160
* pull-up give 123 um against 111 for 500 and 200, with a fifth less gate for the predrivers
* to swing from VBOOST. The rising edge at ss, 0 C fell from 5.2 to 4.1% of the period. The
* headers' gates are static. The pull-down, at VGS = VBOOST, has forward body
* bias: without it a W 40 pull-down at VBOOST 0.45 V fell ten times slower than CK rose, and CKB
* overshot VIN by 50 mV while CK rose.
xdrive_ck PB CK VIN PASS DISABLE VSS clock_driver wheader=1000 wpull_up=160 wpull_down=40
xdrive_ckb PA CKB VIN VSS VSS VSS clock_driver wheader=1000 wpull_up=160 wpull_down=40

* doubler clocks, copies of CK and CKB
* While VBOOST equals VIN every nMOS pull-down has only VGS = VIN and the pump's clocks are slow.
* The doubler gets drivers of its own for its 7.2 pF a side, so that it starts pumping on VIN
* alone, where the ring runs at the start current: 1.8 kHz at ss, 0 C.
xpre_doubler_a XA PDA VBOOST VIN VSS boost_inverter wp=1.5 wn=8 lp=0.5
xpre_doubler_b XB PDB VBOOST VIN VSS boost_inverter wp=1.5 wn=8 lp=0.5
xdrive_dck PDB DCK VIN PASS DISABLE VSS clock_driver wheader=100 wpull_up=35 wpull_down=100
xdrive_dckb PDA DCKB VIN VSS VSS VSS clock_driver wheader=100 wpull_up=35 wpull_down=100

* STOP holds
* CK is pulled low and CKB's pull-up gate held at VSS, both by gates above VIN, so the
* stopped phases do not depend on VBOOST, which decays to VIN once the clocks stop.
xstop_ck_pass CK PASS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstop_ck_disable CK DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstop_pa_pass PA PASS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstop_pa_disable PA DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstop_dck_pass DCK PASS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstop_dck_disable DCK DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstop_pda_pass PDA PASS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstop_pda_disable PDA DISABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* deep n-well on VIN under the chain's, split's and predrivers' nMOS
* 51.5 um of W, sized as in the final drivers: 2 um2 per um of W plus 20 um2.
xdeep_chain VSS VIN sky130_fd_pr__model__parasitic__diode_ps2dn area=123 perim=127

* VBOOST n-well, 24 x 8 um
* The chain's, split's and predrivers' pMOS (about 21 um of W) in one row.
xwell_boost VSS VBOOST sky130_fd_pr__model__parasitic__diode_pd2nw area=192 perim=64
.ends clkgen
