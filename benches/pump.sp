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
* Every 50 us the run compares VBOOST's mean over the last ten clock periods with its mean over
* the ten before, and stops once they differ by less than 5 mV, at most at 3 ms. A fixed level of
* 1.4 VIN was never reached at ff, 70 C, 0.30 V, and that run went on to 4 ms, 20 minutes of the
* CI; windows of fixed time read the ring's slow start on VIN alone at ss, 0 C as settled. The
* rises are counted on the vectors first, so no measurement is asked for a rise not yet there.
save v(vboost)
let window = 50u
let t_check = window
let vboost_last = 0
let vboost_mean = 0
let settled = 0
stop when time > $&t_check
tran 0.1u 3.05m 0 0.2u
while settled = 0
  let high = v(clock) gt $&clock_middle
  let points = length(high)
  let step_up = high[1,points-1] - high[0,points-2]
  let up = step_up gt 0.5
  let rises = floor(mean(up)*length(up) + 0.5)
  if rises > 21.5
    let rise_a = rises - 21
    let rise_b = rises - 11
    let rise_c = rises - 1
    meas tran t_a when v(clock)=$&clock_middle rise=$&rise_a
    meas tran t_b when v(clock)=$&clock_middle rise=$&rise_b
    meas tran t_c when v(clock)=$&clock_middle rise=$&rise_c
    meas tran vboost_last avg v(vboost) from=$&t_a to=$&t_b
    meas tran vboost_mean avg v(vboost) from=$&t_b to=$&t_c
    if abs(vboost_mean - vboost_last) < 5m
      let settled = 1
    end
  end
  if t_check > 2.99m
    let settled = 1
    echo "pump bench: VBOOST not settled by 3 ms"
  end
  if settled = 0
    let t_check = t_check + window
    delete all
    stop when time > $&t_check
    resume
  end
end
let t_settled = t_check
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
echo "pump bench: period $period s, first run to $&t_settled s, VBOOST $&vboost_mean V over its last ten periods"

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
