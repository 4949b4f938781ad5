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
* The ring and VBOOST settle within 0.5 ms at ss, 0 C; the period is taken after that.
tran 0.1u 0.8m 0 0.2u
meas tran t_first when v(clock)=$&clock_middle rise=3 from=0.5m
meas tran t_last when v(clock)=$&clock_middle rise=13 from=0.5m
* The windows are kept as variables: vectors of this run are gone once the next run starts.
let period = (t_last - t_first)/10
let t_stop = 0.5m + 30*period
let t_end = t_stop + 15*period
let from = t_stop - 15*period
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
