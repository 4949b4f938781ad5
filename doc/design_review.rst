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
     - Not used. The range is set by the stack count (one or two diode shares).
     - d1_low, d1_high at every corner, 0 and 70 C.
   * - R3
     - The trip's temperature coefficient was taken as symmetric; from 27 C it is -9% at 0 C and
       +14% at 70 C, so the high range's centre at 70 C runs out of the window.
     - minor
     - Centres chosen against the asymmetric slope. The first cut's slope was steeper than kT/q
       alone (detect_high at tt: 0.97 V at 0 C, 1.38 V at 70 C). The stack's diodes are now hvt
       units whose voltage at the off bank's current hardly moves with temperature: 1.1075 V at
       0 C and 1.2025 V at 70 C at tt, 1.0675 to 1.2975 V over every corner (extracted core).
     - d1_low, d1_high (the rows' temperature list).
   * - R4
     - D2 with the smaller off/on ratio trips below D1, so the reset-dominant latch never
       holds and pass-on chatters.
     - blocks D2 rows
     - D2 has the larger ratio: 56 off units against D1's 16.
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

Review of the first cut in transistors
--------------------------------------

The first landed schematic design was reviewed by reading its netlists and benches and by
running its startup bench at ss, 0 C, its pass-on bench at ff, 70 C, 0.40 V with every node
kept, its detector sweeps at each corner at 0 and 70 C, mismatch samples and short device decks.
The plan changed where the first cut could not hold. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R14
     - At ss, 0 C, 0.30 V the ring ran at 2.3 kHz and CK rose in 132 us, so the pump charged at
       0.058 V/ms against 0.2 and the 8 ms row could not hold.
     - blocks pump_charges
     - VBOOST from a doubler of its own for the ring and the clock pre-drivers; the ring's
       current is a small start current mirrored from an lvt nMOS with VGS = VIN plus an lvt
       starver with VSG = VBOOST, so the ring speeds up only as the drivers get stronger;
       forward body bias on the drivers' nMOS; the CK pull-up sized for ss.
     - startup rows at ss (osc_starts, pump_charges, own rows on the clock's edges, VBOOST and the
       ring on VIN alone).
   * - R15
     - D1 high spread 1.55x from tt, 0 C to ff, 70 C against 1.26x from kT/q, because the
       W 0.55 L 0.18 unit's slope factor moved from 1.45 to 1.69 and its shares reached
       moderate inversion at ff, 70 C.
     - blocks d1_low, d1_high, d2_gap_high
     - The stack's shares are pfet_01v8_hvt W 1 L 1 units, whose slope factor stays near 1.31
       and whose share holds about 0.5 V at every corner and temperature, against off banks of
       the W 0.55 L 0.18 unit (a W 2 L 0.18 unit from the extended gm/ID tables was tried first
       and did not converge at ss, 0 C; see the failure notes).
     - d1 and d2_gap rows at 0 and 70 C; ``make gmid``.
   * - R16
     - Trip mismatch sigma 46 to 61 mV: small units, the off bank entering the trip several
       times, and the VX comparator's own threshold.
     - blocks d1_*_sigma
     - Large hvt stack units, off banks of 16 and 56 units, each its own instance; a comparator
       of four nMOS weighed against sixteen of its own kind at VGS = 0 through a pMOS mirror.
     - d1_low_sigma, d1_high_sigma (30 samples at each corner).
   * - R17
     - The D2 - D1 gap spanned -60 to 250 mV over 30 samples.
     - blocks d2_gap_mismatch
     - The same units and comparator; the pair drawn common-centroid in the core's layout.
     - d2_gap_mismatch; the extracted core in every bench.
   * - R18
     - At ff, 70 C, 0.40 V the switch's gate rose in 0.1 us at PASS's fall and threw 50 to
       60 fC onto VOUT; the switch's well floated.
     - risks node_max
     - A charge-cancelling pMOS of half the switch's width on VOUT, gated by PASS, in a well of
       its own on VOUT; lvt well selectors with a pfet_01v8 in series on the VOUT side.
     - own rows kick_low, kick_high (VOUT's rise at PASS's fall); node_max rows.
   * - R19
     - The pump bench was clocked by an ideal 36 kHz pulse at every corner, which hid R14.
     - risks model_agreement
     - The pump bench runs the real ring and clkgen at each corner, and so do the model
       bench's pump runs.
     - pump bench figures at each corner; model bench (model_agreement at every corner).
   * - R20
     - No well junctions: the pump's isolated p-wells, its deep n-well and every n-well had no
       diode to the substrate.
     - risks the 70 C rows
     - Junction areas on every device, and the kit's deep n-well diode (ps2dn) where the
       drivers' body-biased p-wells sit on VIN. In the pump, ps2dn on the deep n-wells and
       pd2nw on the pMOS and isolator n-wells; the same on the VBOOST wells of the ring and
       clkgen. The isolated p-wells of the pump and of the VBOOST doubler carry the kit's pw2dn
       card without its internal series resistance, behind the well's estimated spreading
       resistance (with the kit's pw2dn subcircuit the start-up transient stalled; see the
       failure notes). The drawn core
       carries no diode instance: its wells are in its layout, and the capacitance-only
       extraction gives their capacitance, not their leakage.
     - d1 rows at 70 C; pump and startup rows at ff.
   * - R21
     - ff at 0 C and 0.40 V was never run, where the detectors are slow and the pump fast.
     - risks node_max
     - The pass-on benches also run at 0 and 70 C at every corner.
     - own rows passon_low_cold and _hot, passon_high_cold and _hot, node_max_low_cold and
       _hot, node_max_high_cold and _hot (ss runs at 0 C and ff at 70 C in the rows without a
       temperature).
   * - R22
     - The ring's PASS keeper sank about 55 nA from PASS at ff, 70 C, 0.40 V.
     - risks hand-over and restart
     - The keeper lets go once the core drives PASS.
     - own row leakage_passed (all current from COUT but the core's, PASS high, every corner).
   * - R23
     - DISABLE raised before pass-on left CKB near 0 V, so the pump conducted backwards and
       VSTART fell 44 mV in 0.6 ms.
     - risks the hand-over
     - CKB held at VIN by DISABLE as by PASS; the pump's output isolator opens while PASS or
       DISABLE is high.
     - own row disabled_droop.
   * - R24
     - Under a 200 nA load PASS followed VSTART down instead of clearing at D1.
     - blocks restart_*
     - D1's falling decision regenerates like its rising one. Not built: every feedback tried
       converged to a middle solution in the .dc at 0 C or moved the falling trip (failure notes).
     - own row release_delay (PASS clears within 20 us of VSTART falling through D1);
       restart rows.
   * - R25
     - The load fixture's "50 nA" sink drew 29.6 nA at tt, 1.2 V.
     - risks every pass-on row
     - Bias set for 50.6 nA at tt, 1.2 V.
     - the pass-on benches print sink_na from a copy of the fixture.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R26
     - VBOOST from the pump's first tap sits at or below VIN until VSTART nears 0.7 V, and the
       selector then passes pA; the ring would stall near 0.1 kHz at ss.
     - blocks osc_starts, pump_charges, t_pass_corners at ss; model_agreement
     - A doubler of its own, one cross-coupled stage from VIN clocked by CK and CKB; the
       selector switches from a sense node, so each switch sees the full level.
     - startup rows at ss; own row on VBOOST's level; the model bench's rows t_pass_corners
       and model_agreement at every corner, whose pump runs wait for VBOOST to settle.
   * - R27
     - A VIN-gated lvt nMOS starver rises 9 to 20x from 0.30 to 0.40 V, so D2 would fire
       220 to 310 mV late at 0.40 V.
     - risks node_max
     - Not the plan's pfet_01v8 at VSG = VIN: as a VBOOST - VIN starver it ran the ring at
       7 MHz at ff, 70 C. An lvt starver of L 20 um at VSG = VBOOST, in moderate inversion,
       spreads about 2.4x from tt to ff.
     - node_max rows at 0 and 70 C, every corner; clock_edge at every corner.
   * - R28
     - Stopped, the pump's last lvt output pMOS passes about 0.3 uA from VSTART back towards
       VIN at ff, 70 C.
     - blocks the leakage budget
     - A pfet_01v8 isolator between the pump and VSTART, off while PASS or DISABLE is high.
     - own row leakage_passed.
   * - R29
     - Final clock pull-ups cut off by gates at VBOOST leak 55 to 220 nA once the doubler
       decays after DISABLE.
     - blocks iin_disabled
     - The STOP header stays in series with the final pull-ups, gated by PASS and DISABLE.
     - iin_disabled.
   * - R30
     - The 20 mV-per-edge pump budget holds only above about 210 kHz at tt.
     - minor
     - f(tt) window 150 to 400 kHz; 40 mV per edge, with the node row as the gate.
     - node_max rows.
   * - M1
     - Documents misstated, against this release: open DISABLE and RANGE pins, skewed corners,
       currents at 0.40 V, low-range and ss pass-on levels, DISABLE's release, the load rule,
       detector current, cold-start step.
     - misleads integration
     - Documents corrected.
     - no row.
