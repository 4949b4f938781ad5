lizard-start pass-on from 50 mV below D1, low range
.include ../design/lizard_start.sp
.include load.sp
.param vpre=0.5 vinlevel=0
.csparam vinset={vdd}
.csparam vhalf={vdd/2}

* harvester behind 1 kOhm; held at 0 V while the reference core is swept, so the .dc solves the
* copy alone and not the running ring
Vin vinsource 0 {vinlevel}
Rin vinsource vin 1k
Vdisable disable 0 0
Vstrap strap 0 {vdd}

* IP and its load
Xip vin vout pass 0 disable 0 lizard_start
Xload vout 0 load_fixture

* the load fixture's sink at 1.2 V, printed as a check of its bias
Vsinkcheck sinkcheck 0 1.2
Xsinkcheck sinkcheck 0 load_fixture

* static trips of this corner, from a copy of the core
Vsense sense 0 0
Xreference sense refout refpass refhold 0 disable 0 core

* COUT 50 mV below D1, set by vpre below; the pump's stages on their profile
.include precharge.sp

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* static D1 and D2
save v(xreference.d1) v(xreference.d2) v(sense) i(vsinkcheck)
dc vsense 0.2 1.8 0.005
let half = v(sense)/2
meas dc d1_static when v(xreference.d1)=half rise=1 from=0.2
meas dc d2_static when v(xreference.d2)=half rise=1 from=0.2
let sink_na = -i(vsinkcheck)[0]*1e9
echo "sink_na = $&sink_na"
let vstart0 = d1_static - 0.05
echo "d1_static_v $&d1_static" > levels.txt
echo "d2_static_v $&d2_static" >> levels.txt
echo "t_start 0" >> levels.txt
alterparam vpre = $&vstart0
alterparam vinlevel = $&vinset
reset

* pass-on, then one sag below D1 and a restart; every IP node is kept for the highest node
save all
stop when v(pass) > 0.3
tran 0.1u 1.1m
* The load fixture's sink is chosen so that VSTART sags to a restart within 100 us of pass-on;
* the sag window is three times that, and a restart later than it reads as none.
let tnow = time[length(time)-1]
if tnow < 1.09m
  let tsag = tnow + 300u
  delete all
  stop when v(pass) < 0.1
  stop when time > $&tsag
  resume
  let tnow = time[length(time)-1]
  let pass_last = v(pass)[length(time)-1]
  if pass_last < 0.1
    meas tran period1 when v(xip.osc)=$&vhalf rise=2
    meas tran period2 when v(xip.osc)=$&vhalf rise=4
    let tend = tnow + 1.5*(period2 - period1) + 20u
    delete all
    stop when time > $&tend
    resume
  end
end
let vstart = v(xip.vstart)
let osc = v(xip.osc)
wrdata passon.txt vstart vout pass osc
write nodes.raw
.endc
.end
