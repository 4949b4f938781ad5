lizard-start leakage onto COUT with PASS high
.include ../design/lizard_start.sp
.param vhold=1.0 vinlevel=0
.csparam vinset={vdd}

* harvester behind 1 kOhm; held at 0 V while the reference core is swept
Vin vinsource 0 {vinlevel}
Rin vinsource vin 1k
Vdisable disable 0 0
Vstrap strap 0 {vdd}

* IP, high range, VOUT open; VSTART ramped to vhold by a source on the COUT node
Xip vin vout pass vin disable 0 lizard_start
Vforce xip.vstart 0 pwl(0 0 20u {vhold})

* a copy of the core on its own source, for the core's share of the current
Vsense sense 0 pwl(0 0 20u {vhold})
Xreference sense refout refpass refhold strap disable 0 core

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* static D2 of this corner
save v(xreference.d2) v(sense)
dc vsense 0.2 1.8 0.005
let half = v(sense)/2
meas dc d2_static when v(xreference.d2)=half rise=1 from=0.2
let vhold_now = d2_static + 0.05
alterparam vhold = $&vhold_now
alterparam vinlevel = $&vinset
reset

* PASS sets on the ramp and stops the clocks; both currents are averaged once settled
save v(xip.vstart) v(pass) i(vforce) i(vsense)
tran 0.1u 300u
let vstart = v(xip.vstart)
let iip = -i(vforce)
let icore = -i(vsense)
wrdata leakage.txt vstart pass iip icore
echo "t_from 200e-6" > levels.txt
.endc
.end
