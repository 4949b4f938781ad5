lizard-start hand-over to a boost rail, high range
.include ../design/lizard_start.sp
.include load.sp
.param vpre=0.5 vinlevel=0 tconnect=1
.csparam vinset={vdd}

* harvester behind 1 kOhm; held at 0 V while the reference core is swept, so the .dc solves the
* copy alone and not the running ring
Vin vinsource 0 {vinlevel}
Rin vinsource vin 1k
Vdisable disablesource 0 pwl(0 0 {tconnect} 0 {tconnect+1u} {vdis})
Rdisable disablesource disable 10k
Vstrap strap 0 {vdd}

* IP and its load
Xip vin vout pass vin disable 0 lizard_start
Xload vout 0 load_fixture

* boost rail at {vdis} behind 10 kOhm, connected to VOUT by a pMOS 10 us after PASS rises
Vrail railsource 0 {vdis}
Rrail railsource rail 10k
Vrailgate railgate 0 pwl(0 2.5 {tconnect} 2.5 {tconnect+1u} -1.2)
XMrail vout railgate rail rail sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* static trips of this corner, from a copy of the core
Vsense sense 0 0
Xreference sense refout refpass refhold strap disable 0 core

* COUT 50 mV below D1, set by vpre below; the pump's stages on their profile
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
let vstart0 = d1_static - 0.05
alterparam vpre = $&vstart0
alterparam vinlevel = $&vinset
reset

* pass-on, found first; then the same run again with the boost rail and DISABLE taking over
* 10 us after PASS rises, for 200 us
save v(xip.vstart) v(pass) v(vout) v(disable) v(rail)
stop when v(pass) > 0.3
tran 0.1u 1.1m
let tnow = time[length(time)-1]
if tnow < 1.09m
  let tconnect_now = tnow + 10u
  let tend = tnow + 210u
  set tconnect_value = $&tconnect_now
  set tend_value = $&tend
  alterparam tconnect = $&tconnect_now
  reset
  delete all
  tran 0.1u $tend_value
  echo "t_connect $tconnect_value" > levels.txt
end
let vstart = v(xip.vstart)
wrdata handover.txt vstart pass
.endc
.end
