oscillator and clock drivers into the pump load

.include ../design/ring.sp
.include ../design/clkgen.sp

* harvester behind 1 kOhm, stepped on in 1 us
vharvest source 0 pwl(0 0 1u {vdd})
rsource source vin 1k
vpass pass 0 0
vdisable disable 0 0

xring vin osc pass disable 0 ring
xclock vin osc ck ckb pass disable 0 clkgen

* pump load per phase and stage
* The pump's top plates ride on stage nodes, so a driver mostly sees the bottom plate and the switch gates.
.subckt pumpstage phase
xmim1 top phase sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xmim2 top phase sky130_fd_pr__cap_mim_m3_1 w=25 l=20
cgates top 0 50f  $ switch gate and wire estimate
cbottom phase 0 0.1p  $ bottom-plate estimate, 5% of the MIM
.ends pumpstage

xck1 ck pumpstage
xck2 ck pumpstage
xck3 ck pumpstage
xck4 ck pumpstage
xck5 ck pumpstage
xck6 ck pumpstage
xckb1 ckb pumpstage
xckb2 ckb pumpstage
xckb3 ckb pumpstage
xckb4 ckb pumpstage
xckb5 ckb pumpstage
xckb6 ckb pumpstage

.csparam half={vdd/2}

.save v(osc) v(ck) v(ckb) v(vin) i(vharvest)

.control
set num_threads=1
tran 20n 2.2m

* skip the start, then time two periods
meas tran tstart when v(osc)=$&half rise=2
meas tran tend when v(osc)=$&half rise=4
let osc_hz = 2/(tend - tstart)
meas tran ck_high max v(ck) from=tstart to=tend
meas tran ck_low min v(ck) from=tstart to=tend
meas tran ckb_high max v(ckb) from=tstart to=tend
meas tran ckb_low min v(ckb) from=tstart to=tend
let ck_swing_v = ck_high - ck_low
if ckb_high - ckb_low < ck_swing_v
  let ck_swing_v = ckb_high - ckb_low
end
let iin = -i(vharvest)
meas tran iin_avg avg iin from=tstart to=tend
let iin_ua = iin_avg*1e6
echo "osc_hz = $&osc_hz"
echo "ck_swing_v = $&ck_swing_v"
echo "iin_ua = $&iin_ua"
.endc

.end
