* lizard-start top level
.include ring.sp
.include clkgen.sp
.include pump.sp
.include core.sp

.subckt lizard_start VIN VOUT PASS RANGE DISABLE VSS
Xring VIN osc dck dckb vboost PASS DISABLE VSS ring
Xclkgen VIN vboost osc ck ckb dck dckb PASS DISABLE VSS clkgen
Xpump VIN ck ckb hold vstart VSS pump
Xcore vstart VOUT PASS hold RANGE DISABLE VSS core

* COUT, 20 pF of MIM units
XCout1 vstart VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout2 vstart VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout3 vstart VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout4 vstart VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout5 vstart VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout6 vstart VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout7 vstart VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout8 vstart VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout9 vstart VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout10 vstart VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCout11 vstart VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCout12 vstart VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* bottom plate to VSS directly, so no estimate is added here

* wire estimate
Cvstart vstart VSS 20f
Cosc osc VSS 5f
Cboost vboost VSS 10f
.ends
