Design review
=============

The plan of lizard-start was reviewed before any circuit existed, by reading, against the
specification's limits. Each finding below gives the case that failed in the plan as it then
stood, how serious it was, what changed, and the bench or row that now covers it. A second round
of cases (S1 to S4) was found later by reading the plan and the specification; they are entered
the same way. Rows named here are rows of ``signoff/lizard_start.toml`` and its locked limits.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - An lvt detector stack at ff, 70 C: each device's share of the trip sits near or above
       its threshold, so the devices leave weak inversion and the low-range D1 lands far above
       0.85 V.
     - blocks D1 rows
     - One flavour, pfet_01v8, for every stacked and off device. The unit (W 0.55, L 0.18) has
       a threshold far above its share of about 0.22 V (tables/gmid/summary.csv).
     - detect_low and detect_high at every corner, 0 and 70 C; ``make gmid`` tables.
   * - R2
     - Cancelling the trip's temperature slope with two pMOS flavours moves the trip with
       process by far more than the window allows.
     - blocks D1 rows if chosen
     - Not used. The range is set by the stack count (three or five composite devices).
     - d1_low, d1_high at every corner, 0 and 70 C.
   * - R3
     - The trip's temperature coefficient was taken as symmetric; from 27 C it is -9% at 0 C and
       +14% at 70 C, so the high range's centre at 70 C runs out of the window.
     - minor
     - Centres chosen against the asymmetric slope. The simulated slope is steeper than kT/q
       alone (detect_high at tt: 0.97 V at 0 C, 1.38 V at 70 C, schematic), so d1_high is still
       missed at 70 C; it stays pending.
     - d1_low, d1_high (the rows' temperature list).
   * - R4
     - D2 with the smaller off/on ratio trips below D1, so the reset-dominant latch never
       holds and pass-on chatters.
     - blocks D2 rows
     - D2 has the larger ratio: 32 off fingers against D1's 20.
     - d2_gap_low, d2_gap_high; passon_low, passon_high.
   * - R5
     - Under mismatch the D2 - D1 gap can fall below 30 mV or invert, and no row sampled it.
     - risks the gap
     - Off devices drawn as separate fingers, each with its own mismatch draw; the pair is to
       be laid out common-centroid with the core.
     - own row d2_gap_mismatch (30 samples at typical).
   * - R6
     - VX flips on leakage-level current, so a detector on a ramping VSTART fires far above
       its static trip, and a ramped "static" bench reads high.
     - blocks node_max, risks pass-on
     - Static trips come from .dc sweeps only. Units of W 0.55 raise the off current per unit
       of VX capacitance about four times over W 1. D2 still fires 160 mV above its static trip
       in the typical high-range pass-on, most of it while the comparator node slews on pA.
       Regenerative feedback is not built yet.
     - passon benches print d2_dynamic_v; detect benches are .dc sweeps. The lag stays open
       in signoff/pending.
   * - R7
     - A pump sized for 100 nA at ss gives over 5.5 uA of input current at typical, and a
       fixed 0.5 ms average hides the fill charge once PASS stops the ring.
     - blocks iin_pumping (masked)
     - Pump sized from the time rows; the average input current is taken from the VIN step to
       PASS rising.
     - startup's iin_avg_ua; the pump bench prints Voc, Rout and input current (stretch rows
       pump_current_floor, pump_input_current).
   * - R8
     - A strong pump at ff, 0.40 V slews VSTART so fast that the last flying node passes
       1.95 V before the clocks stop.
     - blocks node_max_high
     - Clocks stop straight from PASS in both the ring and clkgen.
     - node_max_low, node_max_high (every IP node in the passon benches).
   * - R9
     - Non-overlapping clocks leave both flying nodes of a cross-coupled cell low in the dead
       time, and its output pMOS conduct backwards.
     - risks pump_charges
     - Complementary clocks from one node with no dead time. Stopped, the phases are held
       complementary (CK low, CKB high), because equal phases turn a cell's switches half on.
     - pump bench prints pump_reverse_fc with the clocks stopped.
   * - R10
     - Stopped clock drivers of wide lvt devices leak tens of nA from VIN.
     - risks iin_disabled
     - The drivers' supply is cut by two series lvt pMOS whose gates sit at PASS and DISABLE,
       above VIN, when stopped.
     - disabled bench (iin_disabled).
   * - R11
     - The off switch leaks, so VOUT follows VSTART and "VOUT at 90% of VSTART" is met at
       once; a pass-on bench cannot fail.
     - risks passon rows
     - t_pass is taken at PASS rising, with VOUT reaching 90% of VSTART within 50 us after; the
       load fixture sinks about 50 nA of kit devices.
     - passon_low, passon_high, coldstart.
   * - R12
     - A boost rail below D1 drags VSTART under D1 through the on switch; the !D1 reset clears
       PASS and the boost loses its enable.
     - risks the main function
     - DISABLE high masks the reset; DISABLE is read by an nMOS gate.
     - own row handover_held.
   * - R13
     - An open RANGE pin pulled up by a leakage source still reads low at ss, 0 C when VSTART
       reaches the low D1, so the IP passes on too low for an nfet_01v8 switch.
     - risks the high-range start
     - RANGE strapped to VIN selects the high range; VSS or open selects the low range, read
       by an nMOS gate with an off-device pull-down on the pin.
     - Not run yet: the crossing (coldstart at ss, 0 C with each strap and the pin's
       capacitance) stands in signoff/pending.
   * - S1
     - After the boost rail collapses, DISABLE equals the latch's own supply; a rail near 0.3 V
       still reads as high, so PASS holds and the ring stays stopped with heat present.
     - risks restart
     - Not fixed yet: DISABLE is read against VSS, not against VIN.
     - Pending as handover_collapse (a rail ramped down at each corner must restart the IP).
   * - S2
     - A PASS that rises early (a latch that powers up set, a range read low) meets every
       start-up row, because no bench checks VSTART when PASS rises.
     - risks every start-up row
     - Each start-up bench finds the corner's static D1 of the strapped range from a copy of the
       core and reports early_pass.
     - own rows no_early_pass_startup, no_early_pass_coldstart, no_early_pass_low,
       no_early_pass_high. The coldstart at ff, 70 C is not run yet (pending).
   * - S3
     - A boost rail wired permanently to VOUT through 10 kOhm drains COUT at each pass-on, so
       the IP cycles without ever driving the gate.
     - risks the main function
     - The load fixture carries the boost rail's output capacitor (1 nF, discharged) behind an
       isolating pMOS that is off; the README's port table states the VOUT capacitance limit
       and that the boost must isolate its rail until DISABLE is high.
     - passon_low, passon_high (fixture in benches/load.sp).
   * - S4
     - Regenerative feedback in the detector can lower D1's falling trip by 100 mV or more,
       and no figure holds the falling trip or the restart.
     - risks restart
     - No feedback is built yet. The detect benches sweep down as well; the passon benches
       report whether PASS clears and the ring restarts.
     - own rows d1_hysteresis_low, d1_hysteresis_high (at most 50 mV), restart_low,
       restart_high.
