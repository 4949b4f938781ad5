# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures come from
schematic simulations in ngspice with the kit's models.

## Detector

**Stack and off-device of different widths gave no usable ratio.** A W 0.42 stack against a W 8
off-device tripped at a few tens of mV per device. Cause: the kit's narrow-width effect; at L 0.18
a W 1 device leaks 3.4e-13 A/um and a W 8 device 1.3e-14 A/um, so the width ratio cancelled.
Fix: every stacked and off device is one unit device, and the ratio is a count of units.

**Off-device at L 0.15 made VX a divider, not a trip.** VX followed VSENSE at a fixed fraction
with no knee. Cause: DIBL; at L 0.15 the off current rises 8x from VDS 0.3 V to 1.0 V, so the
off-device behaves as a diode. Fix: unit at L 0.18, where it rises 1.3x from 0.1 to 0.3 V.

**ngspice's default gmin moved the trips.** With gmin 1e-12 S the high-range D1 was 90 mV higher
and non-monotonic in temperature, because 1e-12 S across pA nodes is a real leak. Fix: the
configuration sets gmin 1e-15 and rshunt 1e15 for every simulation.

**Comparator false trip at low VSENSE, ff 70 C.** With an lvt or short nMOS on VX, its leakage at
VX = 0 exceeded the one-unit reference, so D1 and D2 read high from VSENSE 0.3 V. Fix: an
nfet_01v8 comparator that leaks less than the reference at every corner; the measurement ignores
outputs below VSENSE 0.2 V, where every node follows VSENSE through leakage.

**Trip spread over temperature is wider than kT/q.** From 0 C to 70 C the typical high-range D1
moves from 0.96 V to 1.38 V (ratio 1.44; kT/q alone gives 1.26), which with process fills more
than the 0.95 to 1.35 V window. Tried: unit lengths 0.15 to 0.2, bodies to each source, the off
device's well to VSENSE, comparator devices of three flavours. None brought the ratio under 1.42.
Fixed by attempt 3 below (hvt diode shares).

**Detector lag on a ramping VSTART.** At typical D2 fired 237 mV above its static trip in the
high-range pass-on. Cause: VX gathers charge from the difference of two pA currents. Units of
W 0.55 carry about 2x the current of W 1 units on half the capacitance, which cut the lag to
about 140 to 160 mV. A probe of the typical pass-on showed where the rest goes: VX reaches 0.1 V
85 us after VSTART crosses the static D2, but the comparator node then takes 270 to 320 us to
fall from 90% to 50% of VSTART, because the comparator's current grows only as fast as VX
does. Shorter first-inverter gates on that node did not help, and with L 0.15 and 0.18 gates the
inverter's shoot-through stalled VSTART near 1.24 V. Open: regenerative feedback.

**Cold start over 2 ms at typical.** The whole cold start passes on at 2.29 ms (limit 2 ms).
VSTART reaches the static D2 near 1.9 ms; the detector lag above adds about 0.4 ms. Attempts:
(1) pump capacitance doubled to 6.3 pF a side: no faster, see the pump entry; (2) detector units
from W 1 to W 0.55: lag from 237 to about 150 mV; (3) forward body bias on the ring's nMOS:
f(tt) up by a third, cold start 2.21 ms, and the clock swing at ff, 70 C, 0.30 V fell, so it was
not kept; (4) shorter first-inverter gates in the detector output: no gain; (5) a stronger
first-inverter pull-up, so that the inverter flips earlier on the falling comparator node: its
shoot-through stalled VSTART near 1.21 V and the typical high-range pass-on took 790 us instead
of 658 us. Open in signoff/pending.

**A reworked detector met the static windows where it converged, but was not kept.** Built
from the extended tables: a pfet_01v8 W 2 L 0.18 unit (slope factor 1.32 at ss, 0 C to 1.46 at
ff, 70 C, against 1.45 to 1.69 for the W 0.55 unit; sigma(Vth) 9.8 mV), nine diode shares of
eight parallel units, off banks of 112 (D1) and 144 (D2) units each drawn separately, a VX
comparator weighed against sixteen nMOS of its own kind at VGS = 0, and regeneration that
releases one bank once OUTB falls. Schematic figures, high range: D1 1.024 V (tt), 0.984 V
(ff, 0 C), 1.330 V (ff, 70 C); gap 73 to 116 mV; 13.3 nA at ff, 70 C; D1 sigma 17.1 mV at ff
over 30 samples, but the gap left 30 to 150 mV in 5 of 30 samples (66 to 164 mV). Three
faults kept it out: (1) at ss, 0 C its .dc sweep landed on the regenerative loop's middle
solution (outputs toggling from point to point, microamps of crowbar current), so no trip was
found in either range; (2) a detect run took 4 to 8 minutes at the cold corners, where 60 to
200 points fell back to gmin stepping, so the 30-sample rows at three corners would not fit in
CI; (3) its ramp bench, which would show D2's lag and D1's falling decision, never ran. Units
longer than 0.18 um, whose slope factor was flatter still, did not converge at all with gmin
1e-15 S once VX rose. An estimate from the unit's current per unit of capacitance (about 80 V/s
at tt, 100 times less at ss, 0 C, with the bank current fixed by the 20 nA row at ff, 70 C) says
that no unit with a flat slope factor reaches 30 mV of lag at 5 V/ms or a 20 us falling decision.
This was attempt 1 on the detector rows; attempts 2 and 3 follow.

**Fine sweeps from a fresh operating point disagreed with the continuous sweep at ss, 0 C.**
Sweeps of 1 mV started just below each coarse trip found no D1 trip at all at ss, 0 C, with the
first cut's detector as well as with the reworked one, while one continuous sweep from 0.2 V
found it. Cause: at ss, 0 C the detector's nodes carry femtoamps, and the solution reached at a
point depends on where the solver starts. Fix: the detect benches sweep up and down once each,
continuously, at 5 mV.

**Attempt 2: the rework without its regenerative loop still had two solutions at 0 C.** Built
from the rework (a pfet_01v8 W 2 L 0.18 unit, nine diode shares of eight units, off banks of 112
and 144 units, the VX comparator weighed against sixteen nMOS at VGS 0), with the switched bank
made a fixed one and the release devices removed, so nothing fed back. Schematic figures, high
range: D1 1.0225 V at tt, 27 C; at 70 C 1.2175 V (tt), 1.1875 V (ss), 1.3325 V (ff); gap 90 to
115 mV. At 0 C, at every corner, the falling sweep stayed high far above the rising trip: tt
1.0225 V up and 1.7775 V down (0.755 V of hysteresis, 15 nA below the trip), ss 1.3275 V and
1.7525 V (gap 5 mV), ff 0.9875 V and 1.3575 V. One detect run took 6 to 8 s at 70 C, but 104 s
at tt, 27 C, 144 s at ss, 0 C, about 440 s at ff, 0 C and 718 s at tt, 0 C, with 150 to 560
fallbacks to gmin stepping. Cause: the second solution was not the loop's alone; at 0 C the
stack's inner nodes carry femtoamps through hundreds of units, and the state the solver reaches
depends on where it starts. Not kept: it fails the hysteresis rows at 0 C, and its run times
would not fit the 30-sample rows into CI.

**Attempt 3: the trip's PTAT spread, met with hvt shares.** The first cut's trip is
N·n·kT/q·ln K of one unit, so it rose with temperature and with the slope factor: 0.97 V at tt,
0 C to 1.50 V at ff, 70 C against the 0.95 to 1.35 V window. Fix: the stack's diodes are
pfet_01v8_hvt W 1 L 1 units and the off banks W 0.55 L 0.18 units. The hvt device's slope factor
is 1.31 at every corner, and its leakage rises with temperature faster than the off unit's, so
at the bank's current it holds about 0.5 V at every corner and temperature (0.50 V at ss, 0 C to
0.57 V at ff, 70 C in the gm/ID tables). Two shares of twelve units (the low range shorts the top
one), banks of 16 (D1) and 56 (D2) units, and a VX comparator of four nMOS weighed against
sixteen at VGS 0 through a four-unit pMOS mirror. Extracted core: D1 high 1.0675 V (ss, 0 C) to
1.2975 V (ff, 70 C), D1 low 0.557 to 0.722 V, gap 75 to 110 mV (high) and 40 to 55 mV (low),
at most 6.9 nA below the trip, hysteresis at most 25 mV; D1 sigma over 30 samples 12.7, 16.9
and 11.0 mV at tt, ss and ff (high range) and 8.5, 10.9 and 7.2 mV (low); the gap at tt 65 to
125 mV in every sample. A detect run takes 3 to 15 s. On the way: with eight units a share the
high range reached 1.3375 V at ff, 70 C; with two-unit mirror sides and W 0.42 comparator
devices the gap's sigma at tt was 23 mV and one sample of 30 fell to 25 mV. Still tight: 52 mV
from the top of the high window at ff, 70 C and 57 mV from the bottom of the low window at
ss, 0 C, because one share (0.53 V) is more than the 0.475 V between the windows' centres.

**The hvt shares couple VX to the ramp.** At ff, 70 C, 0.30 V, D2 fired on the high-range
pass-on at 1.336 V, 71 mV below its static trip and 38 mV above the static D1. Cause: the lower
share's twelve gates sit on VX, with their channels and well on the node above, which follows
VSTART up. Open: no early pass-on in the runs made, but the margin is that 38 mV.

**D1's falling decision is slow.** At ff on a falling VSTART the hvt-share detector released PASS
0.39 V below its static trip, and at tt not at all (release bench at ff, low range, 56.8 us; high
range no figure). Cause (schematic probes of the core alone on a ramp): y is lifted only through
its mirror of sixteen reference leakages (0.43 pA at tt, 0.03 pA at ss, 0 C). On a falling VSTART
the mirror's gate r stayed 40 to 50 mV above VSTART and shut the load off, y's capacitance to
VSTART dragged it below 0 V, and at tt VX was still well above its static level from the rising
ramp. Attempts: (1) r coupled to VSTART by an accumulated pMOS: y no longer dragged below 0 V, no
release; (2) transient feedback from OUTB onto y (probe only, an ideal capacitor): no gain, since
y never leaves 0 V; (3) lvt comparator and reference (14 times the current) and an lvt
first-inverter pull-down, with (1): at ff D1 released 0.11 V below its static trip instead of
0.39 V and every static row held, but the typical cold start passed on early (0.347 ms, VSTART
1.009 V against a static D1 of 1.115 V), the switch's kick at ff, high range, rose to 0.45 V, and
the release bench gave no figure at ff (no convergence at its first point), so it was not kept;
(4) a diode drain on VX: VX tracks the fall at tt, but y still cannot rise. A boost large enough
for a 20 us decision, nA from C dV/dt, would move D1's falling trip up by n kT/q ln(boost /
reference), about 0.2 to 0.3 V, so PASS would clear above the static D1. Open: release_delay,
restart_low and restart_high stay pending.

## Switch

**The switch threw its charge onto VOUT at turn-off.** With VSTART falling at 10 V/ms through
D1 at ff, 70 C, VOUT rose 0.18 V above VSTART as PASS fell. Cause: the 40 um switch's channel
and overlap charge leave through VOUT, whose own capacitance is about 0.1 pF. Fix: a pMOS of half
the switch's width with source and drain on VOUT and its gate on PASS, which falls as the
switch's gate rises, takes the charge back; the same case now gives 0.04 V (schematic, a core
bench with VSTART on a ramp).

**The switch's well floated above both rails.** At pass-on VOUT jumps from 0 V to VSTART, and
its junction capacitance lifted the well 0.25 V above both VSTART and VOUT, where the first
cut's pfet_01v8 selectors (L 0.5, |Vth| near 0.9 V) could not pull it back. A charge-cancelling
device sharing the well made it worse, lifting the well to 2.19 V with VSTART at 1.8 V. Fix: lvt
selectors, which conduct with tens of mV across them, with a pfet_01v8 in series on the VOUT side
gated like the switch, so that no lvt device at VSG = 0 leaks into VOUT before pass-on; the
cancelling device has its own well on VOUT. The well now follows VSTART within 40 mV on a
10 V/ms ramp at tt.

## Layout

**Generated devices came out empty.** The first LVS saw no devices in the layout. Cause: the
script defined a Tcl procedure named `snap`, which replaced Magic's own `snap` command that the
kit's device generator calls, so every generated cell was empty in the GDS. Fix: the grid
procedure is named `ongrid`.

**Dummies on a shared gate bar were not dropped by LVS.** The layout held 130 pfet_01v8 against
108 in the schematic. Cause: a dummy whose source and drain are one net but whose gate is on
another is not a shorted device. Fix: each dummy has its own gate contact strapped to its own
node.

**Metal2 notches between close pads.** KLayout found 16 m2.2 errors and Magic 160 once the
trunks sat near their nets. Cause: a via2 pad and a via1 pad of one net 0.035 um apart on a
0.2 um track left a notch. Fix: metal2 fills the gap between pads closer than 0.8 um on a track.

**A lone unit with dummies shorted rh to VSTART.** Three gate contacts on adjacent gates gave
poly.2 errors and a metal1 strap that joined rh to VSTART. Fix: a lone unit gets no dummies.

**The schematic's wire estimates failed LVS.** A drawn cell's schematic may hold no ideal
capacitor. Fix: the core and detector netlists lost their wire estimates; the extracted netlist
carries the real loads.

**The latch powered up set on the extracted core.** At typical start-up PASS rose to half of
VSTART at 0.33 V and the start stalled at 0.36 V. Cause: disb is pulled up by two units' pA
and carries 11 fF of drawn wiring (about 3 fF estimated), so it lagged the VSTART ramp, disl
fell near 0.27 V and the reset mask opened. Fix: a pfet_01v8 gate (W 1, L 2) couples disb to
VSTART; the typical start-up no longer passes on early (extracted).

**The drawn VX nodes slowed the detectors.** Each detector's VX carries 35 to 40 fF in the
drawing, mostly to VSS through the bank wells that sit on VX and about 95 um of metal2 and
32 um of metal3 to the comparator, against the 1 fF estimate. The typical high-range pass-on at
0.30 V went from 640 us (schematic) to no pass-on within 1.1 ms. With VX's extracted capacitors
removed the same deck passes on at 740 us; spacing the tracks further apart left VX unchanged.
Open: a compact array with the comparators beside the bank row, or a detector that tolerates
the load.

## Simulation set-up

**The load fixture's sink drew 29.6 nA, not 50 nA.** Its four L 16 nMOS were biased at 0.75 V,
set by hand from a subthreshold estimate. Fix: 0.82 V, which gives 50.6 nA at tt and 1.2 V
(38 nA at ss, 0 C, 65 nA at ff, 70 C); the pass-on benches print the sink's current at 1.2 V
from a copy of the fixture as sink_na.


**The hand-over bench did not connect the boost rail.** Built from the pass-on bench by a text
substitution that did not match, it raised DISABLE but left out the rail and its switch, so its
first figures (held at tt, dropped at ff) tested no hand-over. Found by probing VOUT, which
never moved toward the rail. Fix: the rail, its 10 kOhm and the connecting pMOS are in the bench;
at tt a 1.0 V rail, below D1, now holds VSTART and PASS stays high.

**A device named in a deck cannot be altered under the sign-off tool.** The tool renumbers
devices, so `alter vconnect` failed. Fix: the hand-over bench finds PASS in a first run, sets the
connection time by alterparam and reruns.

**The kit's HSPICE compatibility mode made every .dc point of the detectors fall back to gmin
stepping.** The reference sweep of a pass-on bench took 225 s with 322 gmin-stepping fallbacks,
against 8 s and 2 with the mode off, with the same trip to the last digit. Fix: the configuration
unsets ngbehavior after the kit's start-up file; no device here uses nf.

**The reference sweep solved the whole running IP.** With VIN at its level during the .dc of the
reference core, every point solved the ring as well. Fix: VIN is held at 0 V for the sweep and
raised by alterparam before the transient.

**Crossing runs of one bench emptied each other's folder.** Two runs of the same bench at
different crossing corners, started together, shared signoff's default output folder, which
each run empties first, so seven of the 36 runs came back with no figures. Fix: each crossing
run has its own folder (`--out build/crossings/CORNER_BENCH`), and those seven were run again.

**The pump bench's first run went to 4 ms at ff, 70 C, 0.30 V.** It waited for VBOOST to reach
1.4 VIN, which never happened there, so it ran 4 ms at 530 kHz: about 20 minutes of the CI.
Windows of fixed time (50 us, VBOOST's mean within 5 mV) read the ring's slow start on VIN alone
at ss, 0 C as settled at 0.30 V. Fix: every 50 us the run compares VBOOST's mean over the last
ten clock periods with the ten before, and stops within 5 mV, at most at 3 ms. The clock's rises
are counted on the vectors first, so no measurement asks for a rise not yet there. The bench now
takes 1.0 min at tt, 2.1 min at ss and 1.0 min at ff (0.7 min at ff and 2.7 min at ss with the
clock before this rework).

**The leakage bench averaged before PASS had risen at ss, 0 C.** With the hvt-share detector the
IP takes more than 200 us at ss, 0 C to pass on at the held level, and the bench's fixed window
from 200 us found PASS low. Fix: the window is the last 50 us of the 150 us after PASS rises,
and a run without a rise in 2 ms fails.

**Pass-on and release runs stopped at their first point at ff.** Left to the operating point,
the PASS latch came up set at ff, 70 C, 0.30 V with VSTART pre-charged below D1; the transient's
stop on PASS fired at its first point and ngspice then failed to converge ("Too many iterations
without convergence"), so no figure came out. Fix: the pre-charge sets the latch cleared
(.ic on q and qb), as it is while the IP charges.

**A pass-on run at ss, 70 C, 0.30 V stops without convergence at the pass-on.** In the whole run
made after the pump's wells gained their kit diodes and the pre-charge set the latch, the
high-range run there stopped with "Too many iterations without convergence" as PASS rose, so
PASS is never seen high; the run made before both changes passed on there in 143 us. Which of
the two changes it follows was not isolated. Open: the row passon_high_hot is pending as not
measured there.

**The crossing table judged every detect run failed.** Rows of the drawn core alone print "met:"
with no qualifier, and tools/crossings.py took only "met " (as in "met on the schematic") for a
met row, so every detect run read as failed; the earlier table's "2 of 36 runs held" counted
this way. Fix: "met" followed by a space or a colon; the detect runs were run again.

## Core logic

**PASS undriven at power-up, switch half on.** During a cold start, with VSTART under 0.5 V, PASS
sat at 0.1 to 0.17 V and the switch's gate lagged VSTART, so about 4 nA of pump current leaked
into the load. Cause: pfet_01v8 at L 0.5 to 2 has |Vth| near 0.9 V, so the latch and buffers
could not pull up. Fix: logic pMOS at L 0.18.

**PASS rectified to 0.19 V, ring half stopped.** Before VSTART could drive PASS, clock coupling
into the high-impedance net held it at 0.19 V, where the ring's first-stage NOR conducts. Fix: a
weak lvt pull-down in the ring, gated by VIN.

**Early PASS in the typical cold start.** The cold start at tt passed on at 0.39 ms with VSTART
at 0.72 V, the low range's D2, although RANGE was tied to VIN (extracted core). A probe of the
core's nodes showed two nodes pulled up by pA lagging a VSTART that rose at about 2 V/ms: the
first cut's comparator node y in D2 rode at 0.3 of VSTART, so the first inverter read it low and
D2 fired with VX still at 0.02 V; and the DISABLE reader's disb rode at 0.47 of VSTART, so the
reset mask stayed open and D1's reset could not hold the latch. Fix for disb: a pMOS with its
gate on VSTART and its well on disb, accumulated whenever disb lies below VSTART, couples about
70 fF of disb to VSTART (it rides near 0.6 to 0.7 of it). For y, a coupling of the same kind to
VSTART stopped the early trip (pass-on at 0.98 ms) but raised D2's lag in the typical high-range
pass-on from 0.20 to 0.34 V, and on a sag it pulled y down faster than one unit lifts it, so D1
never released at tt, 70 C; a coupling to a held peak of VSTART with four reference units brought
the release back (165 us after pass-on). Neither was kept: the reworked detector's comparator
(attempt 3 above) pulls y up through a pMOS mirror whose gate follows VSTART, and with it the
typical cold start passes on at 0.61 ms with VSTART at 1.49 V, above the static D2, and no early
pass (signoff sim coldstart --corner tt, extracted core). The range reader's rb lags in the low
range the same way and then reads the high range; a coupling on it was tried and not kept: its
.dc sweep at tt, 0 C found a one-point alternate solution on the way down (D1 read 0.66 V falling
against 0.59 V rising). No bench runs a low-range cold start, so that lag is not shown by a row.

**The reset does not hold PASS against the set (open).** With set and reset both acting (a
planted slip with the set device on d2b), the typical cold start passed on at VSTART 0.53 V
(`signoff sim signoff/lizard_start.toml coldstart --corner tt --samples 0` on a patched copy,
extracted core, probe of q and qb). Cause: the set pulls qb low and the reset pulls q low, so with
both on, q and qb both fell to about 3 mV, and PASS, driven from qb, rose; the wider reset wins only
on its own node. The design relies on D2 tripping above D1 (the gap rows, every mismatch sample
30 to 150 mV). Open: a set device in series with one gated by D1 would make the reset dominant
(not tried). The model's control takes the clear as winning.

**The collapse measure read a PASS dip as a restart at ff.** With the boost rail gone, PASS's
driver no longer held PASS high once VSTART fell to about 0.41 V at ff, 70 C. PASS sank below
VSTART/2 while the latch stayed set; the ring ran, the pump lifted VSTART to 0.6 V and PASS rose
with it, 24 times in 200 us, and the measure counted 294 ring rises as a restart. Fix: a rise of
PASS after its fall with VSTART below the static D1 reads as no restart; the bench writes the
static D1 to its levels (`signoff sim signoff/lizard_start.toml collapse --corner ff --samples 0`,
schematic ring, clkgen and pump, extracted core).

**A collapsed boost rail leaves PASS set (open).** After a hand-over at tt the rail falls from
1.0 V to 0 V in 100 us. D1's output stays high with VSTART 0.7 V under its static trip, and disb
is pulled below 0 V by the follower's coupling to the falling VSTART, so the reset stays masked.
The switch's drive fades near VSTART 0.5 V and leaves COUT stranded at 0.40 V with PASS high and
the ring stopped (collapse bench at tt; probe copies of the deck saving the core's nodes). ss,
0 C behaves the same in a 4 ms probe run. Open: D1's falling decision, and a pull-up on disb once
DISABLE is low.

## Oscillator and clocks

**Clock generator stuck at tt.** Cross-coupled keepers with lvt pMOS each passed about 140 nA at
0.30 V, so the chain's nMOS could not flip them. Fix: nMOS-only cross-coupled pull-downs.

**Clock generator latched at ff, 70 C, 0.40 V.** 80 um cross-coupled pull-downs outran the
inverter pMOS there. Fix: 8 um, with 0.83% skew at tt.

**Ring stopped at ff, 70 C, 0.30 V.** The nMOS could not pull low against the lvt pMOS, whose
threshold is 0.07 V there. Fix: two stacked lvt pMOS behind a pfet_01v8 starving device, and an
nMOS at least 1.5 times the starving device's width.

**Both clock phases held low discharge the pump.** With equal phases a cross-coupled cell turns
both its switches half on. Fix: stopped, CK is held low and CKB high.

**Faster ring variants failed.** Forward body bias on the ring nMOS raised f(tt) by a third but cut
the clock swing at ff, 70 C, 0.30 V to 0.17 V; four-times-wider stages and gate-tied bodies gave
no gain, because the L 0.35 lvt nMOS sets the ratio of current to gate capacitance. The ring
ran at about 36 kHz at tt and 2.3 kHz at ss, 0 C on VIN; the VBOOST ring below replaced it.

**VBOOST sagged below VIN and stalled the ring.** A plain cross-coupled selector goes weak while
the doubler's output passes VIN; at tt VBOOST fell to 0.21 V and the ring stopped. Fix: both
selector switches are driven from a sense node that rises once the doubler is about 0.15 V above
VIN.

**A doubler clocked from the pump's CK and CKB did not start.** On VIN alone every nMOS pull-down
has VGS = VIN, and the pump's load held the clocks back. Fix: the doubler has small drivers of
its own.

**VBOOST stalled near 0.35 V with a VIN-referenced ring current.** With the ring's current
mirrored from a pfet_01v8 at VSG = VIN, the ring ran fastest at the start, while the drivers'
nMOS had only VIN on their gates (0.21 nA/um at ss, 0 C, against 15 for an lvt pMOS), so the
doubler's edges never completed. Fix: a small start current from an lvt nMOS with VGS = VIN,
plus a main starver whose current rises with VBOOST.

**A VBOOST - VIN starver ran the ring at 7 MHz at ff, 70 C.** In weak inversion it spread 11x
from tt to ff, and about 20 pF per clock phase behind 1 kOhm cannot give 5% edges at that speed.
Fix: an lvt starver with its gate at VSS (VSG = VBOOST) and L 20 um, in moderate inversion, which
spreads about 2.4x from tt to ff. This departs from the plan's pfet_01v8 with VSG near VIN.

**VBOOST dipped 60 to 100 mV at every clock edge.** The pre-drivers take about 0.4 pC from
VBOOST per edge; with 1 pF of reservoir the CKB pull-down slowed tenfold. Fix: 3.2 pF of
reservoir and 7.2 pF a side in the doubler. A 10 pF reservoir stalled the bootstrap at ss.

**Skewed phases threw spikes onto the clocks.** A single buffer on the ring's slow starved edge,
and final devices that turn on at different gate swings, made CK lead CKB, and the pump coupled
30 to 50 mV spikes onto both. Fix: two squaring inverters, and pre-driver nMOS about half as
strong as their pMOS.

**At ff, 70 C on VIN alone the ring and the clock chain stalled mid-rail.** An lvt pMOS at
VSG = 0 passes 74 nA/um there against about 8 nA/um for an lvt nMOS at VGS 0.27 V. Fix: forward
body bias (p-well on VIN in a deep n-well on VIN) on the ring's pull-downs, the chain, the
pre-drivers and the final pull-downs, with the junction areas and the deep n-well diode in the
netlist because those junctions then conduct forward by up to VIN; long pMOS in the chain.

**Body-biased cross-coupled pull-downs stopped the clocks at ss.** They held the chain's node at
0.05 V against the buffer's long pMOS. Fix: no body bias on those two devices.

**The kit's well diodes stopped the benches' reference sweep.** The combined models' pw2dn, ps2dn
and pd2nw carry a series resistance scaled by area; on VBOOST, which floats while VIN is 0 V
during the static-D1 sweep, the sweep failed with a time step too small. Workaround: kit diodes
only on wells tied to VIN; VBOOST's wells carry estimated capacitors. Open for the pump's wells.

**VBOOST held near 0.44 V, not 2 VIN.** At tt the flying nodes of the doubler came back only to
0.17 V each cycle, against VIN's 0.30 V, and peaked at 0.48 V; at ff, 70 C, 0.30 V they came
back to 0.11 V. Cause: the input nMOS had only VGS = VIN on their gates (1.7 nA/um at tt,
0.21 at ss, 0 C), so they could not refill 7.2 pF within half a period. The load (the
predrivers, the ring) was not the limit. Attempt 2: each input nMOS in a p-well of its own,
tied to its gate (the other flying node), so it has VIN of forward body bias while it conducts
(6.5x the current at tt, 9x at ss, 0 C). VBOOST 0.466 V at tt (probe deck, 0.2 ms), 0.402 V at
ss, 0 C, 0.398 V at ff, 70 C, 0.30 V; clock edges 12.5% at ss, 9.7% at ff; 0.127 V/ms at ss
(start-up runs, schematic clock, extracted core). The tt start-up run stopped at 78 us with
early_pass 1 (next entry). Not kept.

**A faster start read PASS as risen.** The VIN step couples PASS to 0.09 V, and the W 0.42 keeper
took about 100 us to pull it back. With attempt 2's faster pump, VSTART passed 0.1 V while PASS
was still above half of VSTART, so the start-up window closed at 78 us. Fix: the keeper is W 2;
PASS is at 0.003 V by 80 us (tt).

**The selector lagged the doubler at ss, 0 C.** Its nMOS sense pull-down (VGS = VIN) gives
0.21 nA/um there against 4 pA/um of pMOS leakage, so it switched only about 0.2 V above VIN.
The doubler then sat 60 mV above VBOOST with both switches half on. Fix: the pull-down is a
pMOS with VSG = 0 (W 1.68, L 0.5), so the switch-over lies near VIN at every corner. At L 0.35
it drew 150 nA at ff, 70 C and VBOOST fell to 0.36 V there. The sense device stays L 0.35: at
L 0.5 it took 300 us to lift the sense node at ss. A hold (L 4, on while VIN is selected) keeps
the sense node at VSS at the start, so the VIN switch has its full VSG. Without the hold, VBOOST
sat 20 to 40 mV below VIN for the first 300 us at ss.

**Attempt 3 met VBOOST at every corner, but not the ss charge rate.** Attempt 3: attempt 2
with the input nMOS W 160, the selector and keeper above, the final headers W 1000 and
pull-ups W 160, and stronger split pull-ups (next entry). Start-up runs (schematic clock,
extracted core):

| | tt | ss, 0 C | ff, 70 C, 0.30 V |
|---|---|---|---|
| VBOOST | 0.471 V | 0.455 V | 0.430 V |
| ring | 268 kHz | 15.0 kHz | 889 kHz |
| clock edge | 19.8% | 4.1% | 18.4% |
| charge rate | 2.40 V/ms | 0.186 V/ms | 8.29 V/ms |

Input current 1.43 uA at tt. The charge rate at ss, 0 C is still under 0.2 V/ms. Cause: the
ring's first period on VIN alone takes 330 us there (3.1 kHz), and VBOOST rises only near
500 us. After that VSTART climbs at about 0.27 V/ms.

**Phase kicks through the pump decide the clock edge figure at tt and ff.** The real 10 to 90%
edges are 1.5 to 4% of the period at tt. But when one phase starts to move while the other's
driver is in its dead band (gate between the pull-down's and the pull-up's threshold), the pump
drags the held phase 15 to 50 mV past its rail on some cycles. The figure takes its 10% level from
the deepest dip, so a fall that settles at 0 V never reaches it, and the figure jumped between
5% and 100% for the same circuit and window in two decks that differ only in numerics. The cause is skew: the
split's pass gate falls faster than the inverter's W 1, L 1 pull-up rises, so one phase led the
other by 50 to 80 ns. A W 2 pull-up moved the dips from 50 to 15 to 35 mV (5.3% and 19.8% in two tt
start-up runs whose circuits differ only in the selector); W 2 at L 0.5 overshot the other way (the held phase rose 45 mV above VIN).
At ff, 70 C the period is 1.1 us and the edges take 8 to 20% of it. Open: drive each final's
pull-up and pull-down from separate predrivers, so that each phase is held strongly while the
other moves, and a ring whose ff frequency does not rise with VBOOST.

**Attempt 4 on the ss charge rate: the chain's second inverter delays the first doubler edge.**
At ss, 0 C on VIN alone the ring's output rises near 150 us, but CK follows only near 270 us:
the second squaring inverter's W 0.42, L 2 pMOS lifts the buffer's gates (about 20 fF) by
0.15 V in 100 us. A W 0.84, L 1 pMOS there made it worse, not better: VBOOST settled at 0.43 V
instead of 0.48 V and VSTART reached 0.385 V in 2 ms against 0.397 V (probe decks of the start-up
bench, schematic clock and pump, extracted core). Not kept. Neither a reference four times wider
(the first period 50 us shorter, since the mirror saturates at ss and each stage's start device
runs at VSG near VBOOST) nor start devices at L 0.35 with a reference twice as wide (the ring ran
but the clock chain did not follow on VIN alone, CK held low to 2 ms) gave a faster bootstrap.

**The VBOOST wells' junctions cost the ring about 6% of its frequency.** The doubler's p-wells
now carry pwell_junction (the kit's pw2dn card without its internal resistance) behind 180 ohm
each. The doubler's deep n-well, its pMOS n-well and the n-wells on VBOOST and on the sense node
carry the kit's ps2dn and pd2nw, anode on VSS, in place of 90 fF of estimated capacitors. The
start-up runs (`signoff sim signoff/lizard_start.toml startup --corner C --samples 0`, schematic
clock and pump, extracted core) ran at tt, ss and ff without a stall, and no row changed state.
The ring fell from 269 to 253 kHz at tt, 15.0 to 14.2 kHz at ss and 855 to 809 kHz at ff, 70 C.
VBOOST fell by 2 to 4 mV (0.425 V at ff against at least 0.40), and VSTART at a fixed time by
about 2%. Cause: capacitance, not leakage. With the new diodes' saturation currents at zero, the
tt run gave the same ring and VBOOST (252 kHz, 0.470 V); with the p-well junctions back at 15 fF
it gave 262 kHz and 0.471 V, so the junctions between the flying nodes and VBOOST (about 0.13 pF
each) cost most of VBOOST's drop (probe decks). Kept.

## Pump

**The last pump stage's p-well junction stops two transients at tt (open).** In the sign-off run
of commit 0ec927d, with the junction card behind 190 ohm on every pump stage's p-well, the release
bench at tt, high range stopped at 244 us and the collapse bench at tt at 337 us, both with "time
step too small" at xip.xpump.xstage6.well, while VSTART falls under load with the pump stopped and
cut off by its isolator, so the last stage's output floats. The start-up, pump and pass-on benches
run at every corner. Both rows were missed before (PASS never cleared) and are now not measured.
The same run moved the switch's turn-off kick at ff, high range from 0.13 to 0.68 V (0.30 V) and
0.08 to 0.41 V (0.40 V), and restart_high now restarts at tt, 0.30 V; the cause of the kick's rise
is not isolated. Open.

**Kit parameter names clashed.** Subcircuit parameters named wn, ln, wp, lp gave "Undefined
parameter swx_nrds". Fix: renamed.

**An included file's first line was read as a device.** Fix: design files begin with a comment.

**pMOS at L 0.5 limited the stage at ss.** Fix: minimum L 0.35 gives 5x the current for the same
leakage per um; the nMOS then limit and are 40 um wide.

**Doubling the flying capacitors did not speed the cold start.** Cause: the pump's own fill
charge grows with C (about 2C times the sum of (k/N)^2 seen at the output), so with a slow clock
the time to a level is set mostly by the frequency. The 6.3 pF per side was kept.

**Attempt 4 on the ss charge rate: forward body bias on the pump's switches.** Each input nMOS
in a p-well of its own tied to its gate, as in the VBOOST doubler. Start-up at ss, 0 C, 0.30 V
(signoff sim signoff/lizard_start.toml startup --corner ss --samples 0, schematic clock and
pump, extracted core): 0.197 V/ms against at least 0.2 (0.188 with bodies on IN), and the clock
edge rose from 3.9 to 4.99% of the period, because the switches now conduct harder during the
edges and the pump loads the clock more. Wider switches (W 60: 0.395 V at 2 ms against 0.404),
narrower (W 24: 0.389 V) or shorter (L 0.35: 0.391 V) were all worse with it; W 8 output pMOS
gained 3 mV; a W 12 VIN selector switch lost 17 mV (probe decks). Not kept: the row stays
missed and the edge would be worse. Open: the ss rate is set by the ring's 15 kHz after the
bootstrap and the 500 us the bootstrap takes; a faster ss clock raises the ff clock too, whose
edge row is already missed.

**The kit's p-well diode stops the transient on the pump's p-wells.** With
sky130_fd_pr__model__parasitic__diode_pw2dn on each stage's p-well (anode on the stage input,
cathode on the deep n-well at the stage output, 246 um2), `signoff sim signoff/lizard_start.toml
startup --corner ff --samples 0` passed its reference sweep and its operating point, then made
no progress in the transient for 9.7 minutes and was stopped (ngspice: exit code -15). A probe
deck of the same circuit at ff, 70 C stopped at once: "doAnalyses: TRAN: Timestep too small;
time = 1.34105e-06, timestep = 1.25e-19"; at ss, 0 C it stalled at 1.24 us, before the VIN step.
With forward body bias (each p-well on the other flying node) it stalled at the VIN step,
10.7 us, at ss. Cause: the model's series resistance, 900e-12 ohm scaled by area, next to nodes
that float while VIN is 0 V. A first workaround gave the p-wells
their estimated capacitance only (25 fF a stage).

**The kit's pw2dn stalls the transient on a floating p-well: the cause.** The combined models'
pw2dn puts its series resistance, 900e-12 ohm over the area, inside the diode on the anode side:
3.7e-12 ohm at 246 um2. Its 2.7e11 S leaves the p-well's row of the matrix a resolution of about
3e-5 S in double precision, and a p-well floating while VIN is 0 V is held by about 1e-6 S (its
capacitance over the time step), so the steps collapse. The ps2dn and pd2nw diodes have their
anode on VSS, which is not in the matrix, and run. A series resistor for the well did not help
(190 ohm to 1 Gohm: stalled or time step too small, pump alone with ideal clocks at ff, 70 C, probe
decks), nor did the reverse terminal order or stepping VIN at once. Fix: each stage's p-well
junction is the kit's pw2dn card with its corner parameters and rs dropped (design/junctions.sp),
as in the kit's own pw2dn_noresistor card, behind 190 ohm of estimated spreading resistance. It
matches the kit's diode in current and capacitance (76 to 134 fF a stage, against the 25 fF
estimate). Start-up at ss, 0 C: 0.184 V/ms, unchanged; at ff, 70 C the clock edge went from 9.6 to
10.6% of the period (`signoff sim signoff/lizard_start.toml startup --corner C --samples 0`,
schematic pump and clock, extracted core).

## Model

**A lone Thevenin source into COUT ran the cold start fast.** The first model fed COUT from the
pump's Thevenin line ((Voc - V)/Rout, fitted through a quarter and all of D2 on the real clock)
and passed on at 0.287 ms at tt, 0.30 V (`signoff sim signoff/lizard_start.toml model --corner
tt --samples 0`), against 0.469 ms for the transistors' cold start (bench coldstart, clean-clone
CI run of commit 9067aad). At ff, 70 C it gave 0.091 ms against 0.139 ms (`signoff sim
signoff/lizard_start.toml coldstart --corner ff --samples 0`). Cause: while VSTART rises, every
tap of the pump rises with it, and the stages' flying capacitors take their charge from the same
current; from the cold start's slope the transistors' current into COUT ran at about half the
line's above 0.8 V. Fix: the model spreads the same Voc and Rout over the pump's six stages, each
tap carrying one stage's flying capacitance (measured from the netlist in the same bench). Held
still it is the same line, so the agreement figure is unchanged (6.9% at tt); the cold start now
takes 0.441 ms at tt and 0.138 ms at ff, 70 C (model bench, same commands).

**The logic bench raced with itself.** The sign-off ran the `logic` command at tt, ss and ff at
once, and each run compiled into the same build/logic folder. In the clean-clone CI run of commit
acbbbd7 the clean runs passed, but in the copy of the control_priority fault two of the three runs
read a vvp file that another was writing ("vpi error: bad global property"), so the fault was not
counted as caught and the run failed. Fix: under the sign-off each run compiles into its own run
folder ($SIGNOFF_DIR).

**Held pump runs started from a preset VBOOST did not hold it.** To save the run time that the
model bench spends settling VBOOST again before each of its three held points, a held run started
with VBOOST set to its settled level (.ic) and ran 70 clock periods. At ff, 70 C, 0.40 V VBOOST
sagged 11 mV in the window, and at tt, 0.40 V the held currents moved by 13% against the runs that
settle from 0 V; by estimate the taps' time constant there is about 56 periods, so 50 were too few (`signoff sim
signoff/lizard_start.toml model --corner C --samples 0`). Not landed; the held runs still settle
from 0 V.
