* lizard-start pre-charge for the pass-on and hand-over benches
* COUT at vpre; the pump's stages on the linear profile from VIN to VSTART
.ic v(xip.vstart)={vpre}
.ic v(xip.xpump.tap1)={vdd+(vpre-vdd)*1/6} v(xip.xpump.tap2)={vdd+(vpre-vdd)*2/6}
.ic v(xip.xpump.tap3)={vdd+(vpre-vdd)*3/6} v(xip.xpump.tap4)={vdd+(vpre-vdd)*4/6}
.ic v(xip.xpump.tap5)={vdd+(vpre-vdd)*5/6} v(xip.xpump.pumped)={vpre}
.ic v(xip.xpump.xstage1.flying_a)={vdd} v(xip.xpump.xstage1.flying_b)={vdd+(vpre-vdd)*1/6}
.ic v(xip.xpump.xstage2.flying_a)={vdd+(vpre-vdd)*1/6} v(xip.xpump.xstage2.flying_b)={vdd+(vpre-vdd)*2/6}
.ic v(xip.xpump.xstage3.flying_a)={vdd+(vpre-vdd)*2/6} v(xip.xpump.xstage3.flying_b)={vdd+(vpre-vdd)*3/6}
.ic v(xip.xpump.xstage4.flying_a)={vdd+(vpre-vdd)*3/6} v(xip.xpump.xstage4.flying_b)={vdd+(vpre-vdd)*4/6}
.ic v(xip.xpump.xstage5.flying_a)={vdd+(vpre-vdd)*4/6} v(xip.xpump.xstage5.flying_b)={vdd+(vpre-vdd)*5/6}
.ic v(xip.xpump.xstage6.flying_a)={vdd+(vpre-vdd)*5/6} v(xip.xpump.xstage6.flying_b)={vpre}
* the PASS latch cleared, as it is while the IP charges; left to the operating point, the latch
* came up set in some runs at ff and ss, and the transient then failed to converge at its first
* point
.ic v(xip.xcore.q)=0 v(xip.xcore.qb)={vpre}
