pump block bench
.include ../design/pump.sp

* harvester input
vsupply supply 0 {vdd}
rsource supply input_sense 1k
vinput input_sense input 0

* complementary clocks at the ring frequency of the typical start-up bench (36 kHz), 5% edges,
* behind the driver's 3 kOhm
* The pulse count stops both phases, CK low and CKB high, for the reverse-charge window.
.param fclk=36k period={1/fclk} edge={0.05/fclk}
.param pumping=50
.csparam clock_hz={fclk}
vclock clock_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period} {pumping})
vclock_bar clock_bar_source 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period} {pumping})
rclock clock_source clock 3k
rclock_bar clock_bar_source clock_bar 3k

* output held
.param vhold=0.6
vstart output 0 {vhold}
* pump running: hold low
vhold hold 0 0
xpump input clock clock_bar hold output 0 pump

* start near the pumping profile
.ic v(xpump.tap1)={vdd+(vhold-vdd)/6} v(xpump.tap2)={vdd+2*(vhold-vdd)/6} v(xpump.tap3)={vdd+3*(vhold-vdd)/6}
.ic v(xpump.tap4)={vdd+4*(vhold-vdd)/6} v(xpump.tap5)={vdd+5*(vhold-vdd)/6}

.control
set num_threads=1
let period = 1/clock_hz
let t_stop = 50*period
let t_end = 75*period
let step = period/200
let step_max = period/100
let from = t_stop - 10*period
let from_reverse = t_stop + 5*period

* first hold point
tran $&step $&t_end 0 $&step_max
meas tran i_low avg i(vstart) from=$&from to=$&t_stop
set i_low = $&i_low

* second hold point, then reverse charge with the clocks stopped
alterparam vhold=1.1
reset
tran $&step $&t_end 0 $&step_max
meas tran i_high avg i(vstart) from=$&from to=$&t_stop
meas tran i_input avg i(vinput) from=$&from to=$&t_stop
meas tran i_reverse avg i(vstart) from=$&from_reverse to=$&t_end
set i_high = $&i_high
set i_input = $&i_input
set i_reverse = $&i_reverse
* input current adds the charge the clock sources pull up, as drivers on VIN would
linearize i(vclock) i(vclock_bar)
let pull_up = -i(vclock)*(i(vclock) lt 0) - i(vclock_bar)*(i(vclock_bar) lt 0)
meas tran i_clock avg pull_up from=$&from to=$&t_stop

* two-point line
let pump_rout_mohm = (1.1 - 0.6)/($i_low - $i_high)/1e6
let pump_voc_v = 1.1 + $i_high*pump_rout_mohm*1e6
let pump_iout_na = $i_high*1e9
let pump_iin_ua = ($i_input + i_clock)*1e6
let pump_reverse_fc = -$i_reverse*period*1e15
echo "pump_voc_v = $&pump_voc_v"
echo "pump_rout_mohm = $&pump_rout_mohm"
echo "pump_iout_na = $&pump_iout_na"
echo "pump_iin_ua = $&pump_iin_ua"
echo "pump_reverse_fc = $&pump_reverse_fc"
.endc
.end
