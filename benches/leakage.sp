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

* PASS sets on the ramp and stops the clocks; both currents are averaged over the last 50 us of
* the 150 us after PASS has risen. At ss, 0 C the detectors take more than 200 us to decide on
* the held level, so the window follows PASS rather than a fixed time; without a rise within
* 2 ms the run ends there and the measurement fails.
save v(xip.vstart) v(pass) i(vforce) i(vsense)
let pass_level = 0.8*vhold_now
stop when v(pass) > $&pass_level
tran 0.1u 2m
let t_rise = time[length(time)-1]
let t_end = t_rise + 150u
let t_from = t_rise + 100u
if t_rise < 1.99m
  delete all
  stop when time > $&t_end
  resume
end
let vstart = v(xip.vstart)
let iip = -i(vforce)
let icore = -i(vsense)
wrdata leakage.txt vstart pass iip icore
echo "t_from $&t_from" > levels.txt
.endc
.end
