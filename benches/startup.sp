lizard-start start-up from 0 V, high range
.include ../design/lizard_start.sp
.include load.sp

* harvester behind 1 kOhm, stepped on with a 1 us edge
Vin vinsource 0 pwl(0 0 10u 0 11u {vdd})
Rin vinsource vin 1k
Vdisable disable 0 0

* IP, high range strap, and its load
Xip vin vout pass vin disable 0 lizard_start
Xload vout 0 load_fixture

* static D1 of this corner, from a copy of the core strapped the same way
Vstrap strap 0 {vdd}
Vsense sense 0 0
Xreference sense refout refpass refhold strap disable 0 core

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* static D1
save v(xreference.d1) v(sense)
dc vsense 0.2 1.8 0.01
let half = v(sense)/2
meas dc d1_static when v(xreference.d1)=half rise=1 from=0.2
echo "d1_static_v $&d1_static" > levels.txt
echo "t_step 10e-6" >> levels.txt

* start-up window, 2 ms from the step or until PASS rises
* At ss, 0 C the ring runs a few kHz on VIN alone and VBOOST takes a few hundred us to rise, so
* a 0.5 ms window would hold only the start on VIN.
save v(vin) v(xip.osc) v(xip.ck) v(xip.ckb) v(xip.vstart) v(xip.vboost) v(pass) i(vin)
stop when v(pass) > 0.3
tran 0.1u 2.01m
let osc = v(xip.osc)
let ck = v(xip.ck)
let ckb = v(xip.ckb)
let vstart = v(xip.vstart)
let vboost = v(xip.vboost)
let iin = -i(vin)
wrdata startup.txt vin osc ck ckb vstart vboost pass iin
.endc
.end
