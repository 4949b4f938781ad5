lizard-start detect, low range
.include ../design/core.sp
.include load.sp

* supplies
Vin vinsource 0 {vdd}
Rin vinsource vin 1k
Vsense vsense 0 0
Vdisable disable 0 0

* core alone, RANGE strapped
Xcore vsense vout pass hold 0 disable 0 core
Xload vout 0 load_fixture

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(xcore.d1) v(xcore.d2) i(vsense)

* sweep up, then down
dc vsense 0.2 1.8 0.005
let d1 = v(xcore.d1)
let d2 = v(xcore.d2)
let isense = -i(vsense)
wrdata detect_rise.txt d1 d2 isense
dc vsense 1.8 0.2 -0.005
let d1 = v(xcore.d1)
let d2 = v(xcore.d2)
let isense = -i(vsense)
wrdata detect_fall.txt d1 d2 isense
.endc
.end
