lizard-start boost rail collapse after hand-over, high range
.include ../design/lizard_start.sp
.include load.sp
.param vpre=0.5 vinlevel=0 tconnect=1 tfall=2
.param tramp=100u
.csparam vinset={vdd}

* harvester behind 1 kOhm; held at 0 V while the reference core is swept, as in the hand-over bench
Vin vinsource 0 {vinlevel}
Rin vinsource vin 1k
Vstrap strap 0 {vdd}

* boost rail and DISABLE, one level behind 10 kOhm each
* DISABLE rises 10 us after PASS, the rail holds for 50 us, then both fall to 0 V in 100 us as a
* stopped boost converter's rail would, through VIN and below.
Vdisable disablesource 0 pwl(0 0 {tconnect} 0 {tconnect+1u} {vdis} {tfall} {vdis} {tfall+tramp} 0)
Rdisable disablesource disable 10k
Vrail railsource 0 pwl(0 {vdis} {tfall} {vdis} {tfall+tramp} 0)
Rrail railsource rail 10k
Vrailgate railgate 0 pwl(0 2.5 {tconnect} 2.5 {tconnect+1u} -1.2)
XMrail vout railgate rail rail sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* IP and its load
Xip vin vout pass vin disable 0 lizard_start
Xload vout 0 load_fixture

* static trips of this corner, from a copy of the core
Vsense sense 0 0
Xreference sense refout refpass refhold strap disable 0 core

* COUT 50 mV below D1
.include precharge.sp

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* static D1
save v(xreference.d1) v(sense)
dc vsense 0.2 1.8 0.01
let half = v(sense)/2
meas dc d1_static when v(xreference.d1)=half rise=1 from=0.2
set d1_static_value = $&d1_static
let vstart0 = d1_static - 0.05
alterparam vpre = $&vstart0
alterparam vinlevel = $&vinset
reset

* pass-on, found first; then the same run with the hand-over 10 us after PASS rises, the rail's
* fall 50 us later, and 200 us after the rail is gone for the ring to run again
save v(xip.vstart) v(pass) v(disable) v(vin) v(xip.osc)
stop when v(pass) > 0.3
tran 0.1u 1.1m
let tnow = time[length(time)-1]
if tnow < 1.09m
  let tconnect_now = tnow + 10u
  let tfall_now = tnow + 60u
  let tgone_now = tnow + 160u
  let tend = tnow + 360u
  set tconnect_value = $&tconnect_now
  set tfall_value = $&tfall_now
  set tgone_value = $&tgone_now
  set tend_value = $&tend
  alterparam tconnect = $&tconnect_now
  alterparam tfall = $&tfall_now
  reset
  delete all
  tran 0.1u $tend_value
  echo "t_fall $tfall_value" > levels.txt
  echo "t_gone $tgone_value" >> levels.txt
  echo "d1_static_v $d1_static_value" >> levels.txt
end
let vstart = v(xip.vstart)
let osc = v(xip.osc)
wrdata collapse.txt vstart pass disable vin osc
.endc
.end
