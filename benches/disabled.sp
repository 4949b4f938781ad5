lizard-start input current with DISABLE asserted
.include ../design/lizard_start.sp
.include load.sp
.csparam disable_level={vdis}

* harvester behind 1 kOhm; DISABLE rises 90 us after VIN, with the ring running
Vin vinsource 0 pwl(0 0 10u 0 11u {vdd})
Rin vinsource vin 1k
Vdisable disablesource 0 pwl(0 0 100u 0 101u {vdis})
Rdisable disablesource disable 10k

* IP, high range strap, and its load
Xip vin vout pass vin disable 0 lizard_start
Xload vout 0 load_fixture

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save i(vin) v(disable) v(xip.osc) v(xip.vstart)
tran 0.2u 700u
let iin = -i(vin)
let vstart = v(xip.vstart)
wrdata disabled.txt iin vstart
echo "t_from 400e-6" > levels.txt
.endc
.end
