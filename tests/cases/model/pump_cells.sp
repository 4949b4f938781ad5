* pump cells for the model bench tests
.subckt ring IN OUT VSS
xcap_ring OUT VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends ring

.subckt pump_stage IN OUT CK CKB VSS
xinput_a flying_a flying_b IN IN sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5
xcap_a1 flying_a CK sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap_b1 flying_b CKB sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cbottom_a CK VSS 157f
.ends pump_stage

.subckt pump VIN CK CKB HOLD VSTART VSS
xstage1 VIN tap1 CK CKB VSS pump_stage
xstage2 tap1 tap2 CK CKB VSS pump_stage
xstage3 tap2 pumped CK CKB VSS pump_stage
xisolate pumped HOLD VSTART VSTART sky130_fd_pr__pfet_01v8 w=4 l=0.2
.ends pump
