* lizard-start model bench: the pump on the real clock at three held output levels
* The sign-off header and the cells' netlist are written above this text by tools/model_bench.py,
* with .param lines for v_low, v_middle and v_high.
.csparam v_low={v_low}
.csparam v_middle={v_middle}
.csparam v_high={v_high}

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
save v(vboost) v(osc)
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
* the ring's first period after the start, on VIN alone
meas tran osc_first when v(osc)=$&clock_middle rise=1
meas tran osc_second when v(osc)=$&clock_middle rise=2
let f_vin_hz = 1/(osc_second - osc_first)
echo "f_vin_hz = $&f_vin_hz"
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
let pump_clock_hz = 1/period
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
echo "f_osc_hz = $&pump_clock_hz"
echo "t_boost_s = $&t_settled"

* three hold points: the pump's line is drawn through the outer two, and the middle one is the
* transistors' current that the model is checked against
alterparam t_stop=$t_stop
alterparam vhold=$&v_low
reset
tran $step $t_stop 0 $step_max
meas tran i_low avg i(vstart) from=$from to=$t_stop
echo "i_low_a = $&i_low"
alterparam vhold=$&v_middle
reset
tran $step $t_stop 0 $step_max
meas tran i_middle avg i(vstart) from=$from to=$t_stop
echo "i_middle_a = $&i_middle"
alterparam vhold=$&v_high
reset
tran $step $t_stop 0 $step_max
meas tran i_high avg i(vstart) from=$from to=$t_stop
echo "i_high_a = $&i_high"
.endc
.end
