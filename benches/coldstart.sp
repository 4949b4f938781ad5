lizard-start cold start, high range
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

* cold start
save v(xip.vstart) v(vout) v(pass) v(xip.osc)
stop when v(pass) > 0.5
tran 0.2u 4m
let tnow = time[length(time)-1]
if tnow < 3.99m
  let tend = tnow + 60u
  delete all
  stop when time > $&tend
  resume
end
let vstart = v(xip.vstart)
let osc = v(xip.osc)
wrdata coldstart.txt vstart vout pass osc
.endc
.end
