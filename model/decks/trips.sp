* lizard-start model bench: the core's static trips in both ranges
* The sign-off header and the cells' netlist are written above this text by tools/model_bench.py.

* core alone, RANGE strapped high first, then low
.param strap_level={vdd}
Vsense vsense 0 0
Vstrap strap 0 {strap_level}
Vdisable disable 0 0
Xcore vsense vout pass hold strap disable 0 core

.control
set num_threads=1
save v(xcore.d1) v(xcore.d2) v(vsense) i(vsense)

* high range: up, then down
dc vsense 0.2 1.8 0.005
let half = v(vsense)/2
meas dc d1_rise_high when v(xcore.d1)=half rise=1 from=0.2
meas dc d2_high when v(xcore.d2)=half rise=1 from=0.2
* the core's current from VSTART 25 mV below the high range's D1, as the detect benches take it
let below = d1_rise_high - 0.025
meas dc i_below find i(vsense) at=$&below
let i_detect = -i_below
echo "d1_rise_high_v = $&d1_rise_high"
echo "d2_high_v = $&d2_high"
echo "i_detect_a = $&i_detect"
dc vsense 1.8 0.2 -0.005
let half = v(vsense)/2
meas dc d1_fall_high when v(xcore.d1)=half fall=1
echo "d1_fall_high_v = $&d1_fall_high"

* low range
alterparam strap_level=0
reset
dc vsense 0.2 1.8 0.005
let half = v(vsense)/2
meas dc d1_rise_low when v(xcore.d1)=half rise=1 from=0.2
meas dc d2_low when v(xcore.d2)=half rise=1 from=0.2
echo "d1_rise_low_v = $&d1_rise_low"
echo "d2_low_v = $&d2_low"
dc vsense 1.8 0.2 -0.005
let half = v(vsense)/2
meas dc d1_fall_low when v(xcore.d1)=half fall=1
echo "d1_fall_low_v = $&d1_fall_low"
.endc
.end
