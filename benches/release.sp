lizard-start release under a 200 nA load
.include ../design/lizard_start.sp
.include load.sp
.param vpre=0.5 vinlevel=0
.csparam vinset={vdd}
.csparam strapset={highrange*vdd}

* harvester behind 1 kOhm; held at 0 V while the reference core is swept
Vin vinsource 0 {vinlevel}
Rin vinsource vin 1k
Vdisable disable 0 0
Vstrap strap 0 {highrange*vdd}

* IP with RANGE set by highrange, and four sinks of the load fixture on VOUT
Xip vin vout pass strap disable 0 lizard_start
Xload vout 0 load_fixture sinks=4

* static trips of this corner, from a copy of the core
Vsense sense 0 0
Xreference sense refout refpass refhold strap disable 0 core

* COUT 10 mV below D2, set by vpre below; the pump's stages on their profile
.include precharge.sp

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* static D1 and D2
save v(xreference.d1) v(xreference.d2) v(sense)
dc vsense 0.2 1.8 0.005
let half = v(sense)/2
meas dc d1_static when v(xreference.d1)=half rise=1 from=0.2
meas dc d2_static when v(xreference.d2)=half rise=1 from=0.2
let vstart0 = d2_static - 0.01
echo "d1_static_v $&d1_static" > levels.txt
alterparam vpre = $&vstart0
alterparam vinlevel = $&vinset
reset

* pass-on, then the 200 nA load draws VSTART down through D1 until PASS clears
save v(xip.vstart) v(pass)
stop when v(pass) > 0.3
tran 0.05u 2m
* The 200 nA load draws VSTART down at about 10 V/ms, through D1 within tens of us of pass-on,
* so a PASS still high 300 us after pass-on reads as not cleared.
let tnow = time[length(time)-1]
if tnow < 1.99m
  let tclear = tnow + 300u
  delete all
  stop when v(pass) < 0.05
  stop when time > $&tclear
  resume
  let tnow = time[length(time)-1]
  let pass_last = v(pass)[length(time)-1]
  if pass_last < 0.05
    let tend = tnow + 5u
    delete all
    stop when time > $&tend
    resume
  end
end
let vstart = v(xip.vstart)
wrdata release.txt vstart pass
.endc
.end
