* two-phase clock drivers


* one final driver
* The pull-up's source is VIN through two series devices: the STOP header (PASS, DISABLE) for
* CK, two always-on copies for CKB, so both chains match. The predriver swings its gate from 0 to
* VBOOST, so while running the off pull-up has VSG = VIN - VBOOST and the pull-down VGS = VBOOST.
.subckt clock_driver IN OUT VIN FIRST SECOND VSS wheader=40 wpull_up=10 wpull_down=60
xfirst head1 FIRST VIN VIN sky130_fd_pr__pfet_01v8_lvt w={wheader} l=0.35 ad={0.29*wheader} as={0.29*wheader} pd={2*wheader+0.58} ps={2*wheader+0.58}
xsecond head2 SECOND head1 VIN sky130_fd_pr__pfet_01v8_lvt w={wheader} l=0.35 ad={0.29*wheader} as={0.29*wheader} pd={2*wheader+0.58} ps={2*wheader+0.58}
xpull_up OUT IN head2 VIN sky130_fd_pr__pfet_01v8_lvt w={wpull_up} l=0.35 ad={0.29*wpull_up} as={0.29*wpull_up} pd={2*wpull_up+0.58} ps={2*wpull_up+0.58}
xpull_down OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wpull_down} l=0.35 ad={0.29*wpull_down} as={0.29*wpull_down} pd={2*wpull_down+0.58} ps={2*wpull_down+0.58}
cwire_head head2 VSS 5f
xdwell VSS VIN sky130_fd_pr__model__parasitic__diode_pd2nw area={1.6*(2*wheader+wpull_up)} perim={2*(2*wheader+wpull_up)+6}
.ends clock_driver

* one inverter on VBOOST
.subckt boost_inverter IN OUT VBOOST VSS wp=1 wn=1
xp OUT IN VBOOST VBOOST sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
cwire OUT VSS 2f
.ends boost_inverter

.subckt clkgen VIN VBOOST OSC CK CKB DCK DCKB PASS DISABLE VSS

* input buffer
* Every nMOS in the chain is five to ten times its pMOS: at VBOOST 0.35 to 0.4 V and ss, 0 C an
* lvt nMOS passes about a tenth of what the lvt pMOS does.
xbuffer OSC Y VBOOST VSS boost_inverter wp=0.42 wn=2

* split: inverter to XB, pass gate to XA
* The pass gate stands in for the inverter's delay in the other branch.
xsplit Y XB VBOOST VSS boost_inverter wp=0.42 wn=4
xgate_n XA VBOOST Y VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_p XA VSS Y VBOOST sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_xa XA VSS 2f

* cross-coupled pull-downs
* Each rising branch pulls the other down, so XA and XB switch together.
xcross_a XA XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcross_b XB XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* predrivers
xpre_a XA PA VBOOST VSS boost_inverter wp=2 wn=20
xpre_b XB PB VBOOST VSS boost_inverter wp=2 wn=20

* final drivers: CK from the inverter branch, so a stopped ring (OSC low) leaves CK low
xdrive_ck PB CK VIN PASS DISABLE VSS clock_driver wheader=40 wpull_up=10 wpull_down=60
xdrive_ckb PA CKB VIN VSS VSS VSS clock_driver wheader=40 wpull_up=10 wpull_down=60

* doubler clocks, copies of CK and CKB
* While VBOOST equals VIN every nMOS pull-down has only VGS = VIN and the pump's clocks are slow.
* The doubler gets small drivers of its own so that it starts pumping on VIN alone; each nMOS
* pull-down is ten times its pMOS, so it holds low against the pMOS leakage at VSG = 0.
xpre_doubler_a XA PDA VBOOST VSS boost_inverter wp=0.42 wn=4
xpre_doubler_b XB PDB VBOOST VSS boost_inverter wp=0.42 wn=4
xdrive_dck PDB DCK VIN PASS DISABLE VSS clock_driver wheader=8 wpull_up=2 wpull_down=20
xdrive_dckb PDA DCKB VIN VSS VSS VSS clock_driver wheader=8 wpull_up=2 wpull_down=20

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

* n-well of the VBOOST logic, capacitance only (see the ring's doubler stage)
cwell_boost VBOOST VSS 5f
.ends clkgen
