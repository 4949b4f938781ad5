pump block bench, clocked by the ring and clock drivers
.include ../design/ring.sp
.include ../design/clkgen.sp
.include ../design/pump.sp

* harvester input
vsupply supply 0 {vdd}
rsource supply input_sense 1k
vinput input_sense input 0

* ring and clock drivers; DISABLE stops them for the reverse-charge window
* Stopped, CK rests low and CKB at VIN, as in the IP.
.param t_stop=1
vpass pass 0 0
vdisable disable 0 pwl(0 0 {t_stop} 0 {t_stop+1u} 1.0)
xring input osc doubler_clock doubler_clock_bar vboost pass disable 0 ring
xclkgen input vboost osc clock clock_bar doubler_clock doubler_clock_bar pass disable 0 clkgen

* output held
.param vhold=0.6
.csparam clock_middle={vdd/2}
.csparam clock_boosted={1.4*vdd}
vstart output 0 {vhold}
* pump running: hold low
vhold hold 0 0
xpump input clock clock_bar hold output 0 pump

* start near the pumping profile
.ic v(xpump.tap1)={vdd+(vhold-vdd)/6} v(xpump.tap2)={vdd+2*(vhold-vdd)/6} v(xpump.tap3)={vdd+3*(vhold-vdd)/6}
.ic v(xpump.tap4)={vdd+4*(vhold-vdd)/6} v(xpump.tap5)={vdd+5*(vhold-vdd)/6}

.control
set num_threads=1
save i(vstart) i(vinput) v(clock) i(vsupply)

* clock period at this corner, from a first run with the clocks free
* The run goes on until VBOOST has risen to 1.4 VIN and 0.2 ms more, so a slow corner is not cut
* short and a fast one is not simulated for longer than it needs; the period is then taken over
* the last five clock periods found, wherever they lie.
save v(vboost)
stop when v(vboost) > $&clock_boosted
tran 0.1u 4m 0 0.2u
let t_boosted = time[length(time)-1]
if t_boosted > 3.99m
  echo "pump bench: VBOOST never reached 1.4 VIN"
end
let t_settled = t_boosted + 0.2m
delete all
stop when time > $&t_settled
resume
meas tran t_last when v(clock)=$&clock_middle rise=LAST
let cut = t_last - 1n
meas tran t_first when v(clock)=$&clock_middle rise=LAST to=$&cut
let count = 1
while count < 5
  let cut = t_first - 1n
  meas tran t_first when v(clock)=$&clock_middle rise=LAST to=$&cut
  let count = count + 1
end
* The windows are kept as variables: vectors of this run are gone once the next run starts.
* The pump settles for 40 periods from its near-profile start before each 20-period window.
let period = (t_last - t_first)/5
let t_stop = t_settled + 60*period
let t_end = t_stop + 15*period
let from = t_stop - 20*period
let from_reverse = t_stop + 5*period
let step = period/100
let step_max = period/50
set period = $&period
set t_stop = $&t_stop
set t_end = $&t_end
set from = $&from
set from_reverse = $&from_reverse
set step = $&step
set step_max = $&step_max
echo "pump bench: period $period s, VBOOST risen at $&t_boosted s"

* first hold point
alterparam t_stop=$t_stop
reset
tran $step $t_stop 0 $step_max
meas tran i_low avg i(vstart) from=$from to=$t_stop
set i_low = $&i_low

* second hold point, then reverse charge with the clocks stopped
alterparam vhold=1.1
reset
tran $step $t_end 0 $step_max
meas tran i_high avg i(vstart) from=$from to=$t_stop
meas tran i_input avg i(vsupply) from=$from to=$t_stop
meas tran i_reverse avg i(vstart) from=$from_reverse to=$t_end
set i_high = $&i_high
set i_input = $&i_input
set i_reverse = $&i_reverse

* two-point line
let pump_rout_mohm = (1.1 - 0.6)/($i_low - $i_high)/1e6
let pump_voc_v = 1.1 + $i_high*pump_rout_mohm*1e6
let pump_iout_na = $i_high*1e9
let pump_iin_ua = -1e6*($i_input)
let pump_reverse_fc = -1e15*($i_reverse)*($period)
let pump_clock_hz = 1/$period
echo "pump_voc_v = $&pump_voc_v"
echo "pump_rout_mohm = $&pump_rout_mohm"
echo "pump_iout_na = $&pump_iout_na"
echo "pump_iin_ua = $&pump_iin_ua"
echo "pump_reverse_fc = $&pump_reverse_fc"
echo "pump_clock_hz = $&pump_clock_hz"
.endc
.end
