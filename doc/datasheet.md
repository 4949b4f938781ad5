# lizard-start datasheet

lizard-start is a cold-start IP for SKY130. You connect it to a thermoelectric harvester that
gives 0.30 to 0.40 V behind about 1 kOhm, and with no battery, clock or reference it charges a
20 pF capacitor (COUT, on the node VSTART) and hands it to the gate-driver rail of your boost
converter. A 15-stage ring oscillator clocks a six-stage cross-coupled charge pump. Two
reference-less all-pMOS subthreshold detectors watch VSTART: D1 sets the trigger, and D2, just
above it, raises PASS, connects VSTART to VOUT through a pMOS switch and stops the oscillator.
If VOUT's load pulls VSTART back below D1 before your converter takes over, PASS clears and the
pump runs again.

Unless a figure names another run, it comes from the sign-off run of commit 0ec927d (`make test` on
8 cores, 2026-12-21, 26 min), whose results table is near the end of this datasheet, and the plots
come from the same run. The clean-clone CI run of commit 2510426 gave the same figures. Every corner
in this datasheet means the kit's tt, ss and ff models. At the skewed corners (sf, fs) the IP does
not start from VIN 0.30 V. Each figure says whether it comes from the schematic, from the extracted
layout of the core, or from the real-number model. In every transistor run the core (detectors,
readers, latch and switch) is simulated from its extracted layout, while the ring, clock drivers and
pump are schematics with estimated wire loads and the kit's well junctions.

## Operation

At power-up VIN rises and the ring starts on VIN alone (2.9 kHz at ss, 0 C to 0.53 MHz at ff,
70 C, VIN 0.30 V). Its clock drives a voltage doubler of its own, and within about 0.15 ms at tt
(2 ms at ss) the ring and the clock pre-drivers run from that doubled rail, VBOOST (0.43 V at ff
to 0.47 V at tt), and the ring runs at 14 kHz (ss) to 0.82 MHz (ff). The pump then charges COUT.
When VSTART reaches D2, the PASS latch sets: PASS rises to VSTART, the switch connects VSTART to
VOUT, the ring and clock drivers stop (CK low, CKB at VIN), and the stopped pump is isolated from
VSTART so that it cannot drain COUT back into VIN. The times to VBOOST's level come from the model
bench's pump runs, the frequencies from the start-up bench (schematic ring, clock drivers and
pump).

While PASS is high, COUT supplies your gate driver. When your converter has started, it drives
DISABLE high from its own rail. DISABLE holds PASS and keeps the ring stopped, so VSTART may then
fall below D1 without the IP restarting. If DISABLE is not raised and VSTART falls below D1,
PASS clears, the switch opens and the pump charges COUT again.

## Pins

| pin | direction | level | use |
|---|---|---|---|
| VIN | in | 0.30 to 0.40 V | harvester input, behind its own 1 kOhm; supplies the ring, the clock drivers and the pump's first stage |
| VOUT | out | VSTART when passed on | rail of the boost gate driver; before pass-on the open switch leaks a little, so use PASS, not VOUT, to know when the rail is valid |
| PASS | out | 0 or VSTART | high while the load is connected; use it as the boost controller's enable |
| RANGE | in | strap | tie to VIN for the high range; tie to VSS for the low range; do not leave it open: an open pin can read as the high range |
| DISABLE | in | 0, or the boost rail (0.55 to 1.8 V) | high stops the ring and the clocks and holds PASS; never leave it open |
| VSS | | 0 | ground and substrate |

## Modes

| RANGE | D1 window | D2 above D1 | for |
|---|---|---|---|
| VIN (high range) | 0.95 to 1.35 V | 30 to 150 mV | a boost switch in nfet_01v8 |
| VSS (low range) | 0.50 to 0.85 V | 30 to 150 mV | a low-threshold boost switch |

The windows are the specification's limits. The measured trips are in the results table and
in the plots below.

## Integration

- **Load on VOUT.** At pass-on VOUT shares COUT's charge, so the capacitance on VOUT must stay under
  1.2 pF: the D2 to D1 gap times 20 pF, divided by D2. The figure leaves out the charge that pass-on
  takes from COUT for the IP's own PASS node, which alone can pull VSTART below D1 at ff and ss.
  PASS then stays high because D1's falling decision is slow. The pass-on benches load VOUT with a
  gate driver and a boost switch (nfet_01v8, W 20 um) and a 50 nA sink.
- **Your converter's own capacitor.** Keep the boost converter's output capacitor isolated from
  VOUT until your converter drives DISABLE high. A discharged capacitor connected at pass-on would
  pull VSTART below D1 at once. The pass-on benches carry such an isolating pMOS, off, with a
  discharged 1 nF rail behind it.
- **DISABLE.** Drive it from your converter's rail, 0.55 to 1.8 V. The hand-over bench drives
  VOUT and DISABLE from a source at that level behind 10 kOhm. Until your converter runs, hold
  DISABLE at VSS. An open pin is lifted by the VIN step and holds the ring off.
- **RANGE.** Strap it. The reader works from VSTART's leakage, so do not drive it from logic
  that is itself unpowered at start-up.
- **VIN.** The IP draws 1.4 uA on average while pumping at tt and VIN 0.30 V, and 6.5 uA at ff,
  70 C and VIN 0.30 V (bench startup). With DISABLE high it draws 11 nA at tt and VIN 0.30 V
  (bench disabled). Both currents rise steeply with VIN.

## Behavioural model

`model/lizard_start.sv` is a real-number SystemVerilog model of the IP up to pass-on, for
system simulation in Verilator. Its ports are `range_high` (RANGE strapped to VIN), `disabled`
(DISABLE high), `vin_on` (harvester connected), `i_load` (real, amperes drawn from VOUT while PASS
is high), `vstart` (real, volts) and `pass`. It reads its
parameters from a text file of `name value` lines, given by its `PARAMS` parameter.

Each block is one equation:

- **Ring.** The clock runs at `f_vin_hz` for `t_boost_s` after VIN is connected, then at
  `f_osc_hz`, and stops while STOP is high.
- **Pump.** A Thevenin source, open-circuit voltage `pump_voc_v` and output resistance
  `pump_rout_ohm` at the clock `f_osc_hz`, spread over its `pump_stages` stages. Each stage adds
  (Voc - VIN)/N through Rout/N, scaled by f_osc/f at another clock, and each tap carries one
  stage's flying capacitance `pump_stage_c_f`. Held at one voltage it gives (Voc - V)/Rout. While
  VSTART rises, the taps' charge is drawn too, which slows a cold start by about 1.5 times at tt
  against a lone Thevenin source into COUT (failure notes, Model).
- **COUT and detectors.** COUT (`c_out_f`) with the detectors' current `i_detect_a` drawn from it;
  D1 rises at `d1_rise_*_v` and falls at `d1_fall_*_v`, D2 trips at `d2_*_v`, in each range.
- **Control.** `model/lizard_control.sv`: the PASS latch is set by D2 and cleared by a low D1
  unless DISABLE is high, the clear winning when both act; STOP is PASS or DISABLE.

The model bench (`tools/model_bench.py`, bench `model` of the sign-off) makes the parameter file
at each corner from block runs in the same run: the core's static trips from a .dc sweep, the
pump's current on the real ring and clock drivers held at a quarter, a half and all of the
high-range D2, the ring's frequencies and VBOOST's settling from the same pump run, and the
capacitances of COUT and of one pump stage from the netlists. The Thevenin line is drawn through
the quarter and full points, and the agreement figure compares the model's current at half of D2
with the transistors' current there. `make model` builds the Verilator binary that the bench
runs.

The model stops at the switch: VOUT's load is a current drawn from VSTART while PASS is high
(`i_load`), and its detectors decide at their static trips with no lag. Its latch lets the clear
win when D1 reads low and D2 high at once. The drawn latch does not: both its outputs fall and
PASS rises. A good part never meets that case, because D2 trips 30 to 150 mV above D1 in every
mismatch sample (row d2_gap_mismatch).

## Control logic

The only logic in the IP is the PASS latch and the STOP gates, drawn in transistors on VSTART
and VIN, because no standard cell of the kit is characterised from 0.5 to 1.5 V or leaks little
enough at 70 C. There is no synthesised logic, so there is no OpenROAD flow. The model's control
has two self-checking benches and a power-up test, all run in Icarus by `make logic` and by the
sign-off's `logic` bench. `model/lizard_control_tb.sv` drives the latch alone through a cold
start, pass-on, sags, the hand-over, DISABLE before pass-on and loss of power, with D1 and D2 read
high in both orders. `model/lizard_start_logic_tb.sv` runs the whole model from made-up
round parameters (`tests/cases/model/`): pass-on at each range's D2, a part whose D2 trips below
its D1, a sag under a 1 uA load that clears PASS at D1's falling trip, the same sag held by
DISABLE, and the restart. `model/lizard_control_powerup.sv` counts every sample at which PASS or STOP is unknown.

## Performance

From VIN 0.30 V the whole cold start at tt passes on at 0.52 ms in transistors (on a 0.2 us largest
step, at which the PASS latch can be set at a ring edge before D2 decides, so the figure is early;
bench coldstart, extracted core). The model passes on at 0.47 ms at tt, 6.7 ms at ss, 0 C and 0.14
ms at ff, 70 C, and at 0.089, 1.0 and 0.033 ms from VIN 0.40 V. Its pump current at half the trigger
is within 0.5 to 6.2% of the transistors' at every corner and supply (model bench). The start-up
bench runs the same cold start without the load at every corner, to PASS or to its 2 ms window's
end; at ss it ends below D1. D1 lies within 0.557 to 0.722 V in the low range and 1.067 to 1.297 V
in the high range from 0 to 70 C at every corner, and its mismatch sigma is at most 18.4 mV (30
samples at ss, extracted core). The detector current is the largest drawn with VSENSE up to 25 mV
under D1's trip. Nearer the trip, the comparator's crossover current adds to it. The plots carry the
run and the source of their data.

![Cold start](cold_start.png)

![D1 and D2 against temperature](detector_temperature.png)

![D1 mismatch](d1_mismatch.png)

![Input current while pumping](input_current.png)

![Core layout](core_layout.png)

<!-- results table: generated by tools/datasheet.py, do not edit -->
Generated by tools/datasheet.py from the run folder build/signoff/lizard_start (sign-off run of commit 0ec927d, make test, 2026-12-21); do not edit.

## Results

Every row of the specification and every row the project adds, as the sign-off run left them.
Typical is the tt value at the row's first point; worst is the value nearest its limit over every point.
Source names the netlists of the row's bench, from the cells of its runs: the core is drawn and
extracted, the ring, clock drivers (clkgen) and pump are schematics, and the model rows come from
the model bench. The run's values.csv calls a bench whose cells are all as configured (here the core
alone, extracted) 'configured', and one that holds any cell from its schematic 'schematic'.
The run keeps no value of a row when any of its runs gave none, so such a row reads 'not measured'
even where its other points ran; its pending reason says where.

### Specification

| Row | About | Limit | Typical | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| osc_starts | Ring oscillator frequency from a cold start at VIN 0.30 V | at least 1000 Hz | 253120 Hz (vdd=0.3) | 14217 Hz | ss vdd=0.3 | schematic ring, clkgen, pump; extracted core | met at every point |
| clock_swing | Pump clock swing at VIN 0.30 V, at least 80% of VIN | at least 0.24 V | 0.3144 V (vdd=0.3) | 0.3024 V | ss vdd=0.3 | schematic ring, clkgen, pump; extracted core | met at every point |
| pump_charges | Rate at which the pump charges the output capacitor from 0 V, at VIN 0.30 V | at least 0.2 V/ms | 2.796 V/ms (vdd=0.3) | 0.1797 V/ms | ss vdd=0.3 | schematic ring, clkgen, pump; extracted core | pending: missed at ss, 0 C: 0.180 V/ms against at least 0.2 (schematic clock and pump, extracted core) |
| passon_low | Low range: time from D1 - 50 mV to the load connected | at most 1000 us | not measured | not measured |  | schematic ring, clkgen, pump; extracted core | pending: not measured at ss, 0 C, 0.30 V: PASS does not rise within the 1.1 ms window (the detectors decide on fA there) |
| passon_high | High range: time from D1 - 50 mV to the load connected | at most 1000 us | not measured | not measured |  | schematic ring, clkgen, pump; extracted core | pending: not measured at ss, 0 C, 0.30 V: PASS does not rise within the 1.1 ms window |
| node_max_low | Highest voltage on any node of the IP, low range, VIN 0.40 V | at most 1.95 V | 1.234 V (vdd=0.4) | 1.234 V | tt vdd=0.4 | schematic ring, clkgen, pump; extracted core | met at every point |
| node_max_high | Highest voltage on any node of the IP, high range, VIN 0.40 V | at most 1.95 V | 1.867 V (vdd=0.4) | 1.867 V | tt vdd=0.4 | schematic ring, clkgen, pump; extracted core | met at every point |
| d1_low | D1 trip, low range | 0.5 to 0.85 V | 0.5825 V (temp=0) | 0.5575 V | ss temp=0 | extracted core | met at every point |
| d1_high | D1 trip, high range | 0.95 to 1.35 V | 1.107 V (temp=0) | 1.297 V | ff temp=70 | extracted core | met at every point |
| d1_low_sigma | D1 trip mismatch sigma, low range | at most 0.025 V; 30 samples, sigma | 0.009048 V (sigma of 30 samples) | 0.01173 V | ss, sigma of 30 samples | extracted core | met at every point |
| d1_high_sigma | D1 trip mismatch sigma, high range | at most 0.025 V; 30 samples, sigma | 0.01192 V (sigma of 30 samples) | 0.01842 V | ss, sigma of 30 samples | extracted core | met at every point |
| d2_gap_low | D2 trip above D1, low range | 0.03 to 0.15 V | 0.04000 V (temp=0) | 0.04000 V | tt temp=0 | extracted core | met at every point |
| d2_gap_high | D2 trip above D1, high range | 0.03 to 0.15 V | 0.08500 V (temp=0) | 0.1100 V | ff temp=70 | extracted core | met at every point |
| det_current_low | D1 and D2 together, below the trigger, low range | at most 20 nA | 0.002788 nA (temp=0) | 4.795 nA | ff temp=70 | extracted core | met at every point |
| det_current_high | D1 and D2 together, below the trigger, high range | at most 20 nA | 0.01306 nA (temp=0) | 6.913 nA | ff temp=70 | extracted core | met at every point |
| iin_pumping | Average input current while pumping | at most 5 uA | 1.416 uA (vdd=0.3) | 1.416 uA | tt vdd=0.3 | schematic ring, clkgen, pump; extracted core | met at every point |
| iin_disabled | Input current with DISABLE asserted | at most 50 nA | 11.12 nA (vdd=0.3) | 11.12 nA | tt vdd=0.3 | schematic ring, clkgen, pump; extracted core | met at every point |
| coldstart_typ | Cold start from 0 V to the load connected, high range, transistors | at most 2 ms | 0.5226 ms (vdd=0.3) | 0.5226 ms | tt vdd=0.3 | schematic ring, clkgen, pump; extracted core | met at every point |
| t_pass_typ | Time from input to pass-on, high range, typical (model) | at most 2 ms | 0.4717 ms (vdd=0.3) | 0.4717 ms | tt vdd=0.3 | model | met at every point |
| t_pass_corners | Time from input to pass-on, high range, every corner (model) | at most 8 ms | 0.4717 ms (vdd=0.3) | 6.717 ms | ss vdd=0.3 | model | met at every point |
| model_agreement | Pump charge current at half the trigger, model against transistors | at most 20 % | 6.205 % (vdd=0.3) | 6.205 % | tt vdd=0.3 | model | met at every point |
| passon_low_200mv | Low range passes on from VIN 0.20 V | at most 1000 us | not measured | not measured |  | schematic ring, clkgen, pump; extracted core | stretch: not measured |
| det_current_low_stretch | Detector current below 5 nA, low range | at most 5 nA | 0.03561 nA | 0.03561 nA | tt | extracted core | stretch: met |
| det_current_high_stretch | Detector current below 5 nA, high range | at most 5 nA | 0.04340 nA | 0.04340 nA | tt | extracted core | stretch: met |

### The project's own rows

| Row | About | Limit | Typical | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| passon_low_cold | Low-range pass-on at 0 C | at most 1000 us | 392.8 us (temp=0 vdd=0.3) | 392.8 us | tt temp=0 vdd=0.3 | schematic ring, clkgen, pump; extracted core | met at every point |
| passon_low_hot | Low-range pass-on at 70 C | at most 1000 us | 35.34 us (temp=70 vdd=0.3) | 89.77 us | ss temp=70 vdd=0.3 | schematic ring, clkgen, pump; extracted core | met at every point |
| passon_high_cold | High-range pass-on at 0 C | at most 1000 us | 809.8 us (temp=0 vdd=0.3) | 809.8 us | tt temp=0 vdd=0.3 | schematic ring, clkgen, pump; extracted core | met at every point |
| passon_high_hot | High-range pass-on at 70 C | at most 1000 us | 60.98 us (temp=70 vdd=0.3) | 146.4 us | ss temp=70 vdd=0.3 | schematic ring, clkgen, pump; extracted core | met at every point |
| node_max_low_cold | Highest node, low range, VIN 0.40 V, at 0 C | at most 1.95 V | 1.300 V (temp=0 vdd=0.4) | 1.307 V | ff temp=0 vdd=0.4 | schematic ring, clkgen, pump; extracted core | met at every point |
| node_max_low_hot | Highest node, low range, VIN 0.40 V, at 70 C | at most 1.95 V | 1.163 V (temp=70 vdd=0.4) | 1.163 V | tt temp=70 vdd=0.4 | schematic ring, clkgen, pump; extracted core | met at every point |
| node_max_high_cold | Highest node, high range, VIN 0.40 V, at 0 C | at most 1.95 V | 1.861 V (temp=0 vdd=0.4) | 1.892 V | ff temp=0 vdd=0.4 | schematic ring, clkgen, pump; extracted core | met at every point |
| node_max_high_hot | Highest node, high range, VIN 0.40 V, at 70 C | at most 1.95 V | 1.720 V (temp=70 vdd=0.4) | 1.815 V | ss temp=70 vdd=0.4 | schematic ring, clkgen, pump; extracted core | met at every point |
| handover_held | PASS stays high once the boost rail at vdis, behind 10 kOhm, drives VOUT and DISABLE | at least 1 | not measured | not measured |  | schematic ring, clkgen, pump; extracted core | pending: not measured at ss, 0 C: PASS does not rise within the window, so the hand-over is not reached |
| collapse_restart | After a hand-over, PASS clears and the ring restarts as the boost rail (VOUT and DISABLE, 10 kOhm each) falls from vdis to 0 V; no rise of PASS again below D1 | at least 1 | not measured | not measured |  | schematic ring, clkgen, pump; extracted core | pending: not measured at tt: the transient stopped at 337 us, during the rail's fall (time step too small at xip.xpump.xstage6.well, the last pump stage's p-well junction) |
| d2_gap_mismatch | D2 above D1 in every mismatch sample, high range | 0.03 to 0.15 V; 30 samples, each | 0.07500 V (sample 1) | 0.1300 V | tt sample 13 | extracted core | met at every point |
| no_early_pass_startup | PASS never rises while VSTART is below the corner's static D1, start-up from 0 V | at most 0 | 0 (vdd=0.3) | 0 | tt vdd=0.3 | schematic ring, clkgen, pump; extracted core | met at every point |
| no_early_pass_coldstart | PASS never rises while VSTART is below static D1, whole cold start | at most 0 | 0 (vdd=0.3) | 0 | tt vdd=0.3 | schematic ring, clkgen, pump; extracted core | met at every point |
| no_early_pass_low | PASS never rises while VSTART is below static D1, low-range pass-on | at most 0 | not measured | not measured |  | schematic ring, clkgen, pump; extracted core | pending: not measured at ss, 0 C, 0.30 V, where PASS never rises in the window |
| no_early_pass_high | PASS never rises while VSTART is below static D1, high-range pass-on | at most 0 | not measured | not measured |  | schematic ring, clkgen, pump; extracted core | pending: not measured at ss, 0 C, 0.30 V, where PASS never rises in the window |
| restart_low | After pass-on and a sag below D1, PASS clears and the ring restarts, low range | at least 1 | not measured | not measured |  | schematic ring, clkgen, pump; extracted core | pending: missed at tt (0.30 and 0.40 V) and ss, 0.40 V: PASS is still high 300 us after pass-on (D1's falling decision is slow; four attempts in the failure notes) |
| restart_high | After pass-on and a sag below D1, PASS clears and the ring restarts, high range | at least 1 | not measured | not measured |  | schematic ring, clkgen, pump; extracted core | pending: missed at tt, 0.40 V and ss, 0.40 V: PASS is still high 300 us after pass-on (D1's falling decision is slow; four attempts in the failure notes) |
| d1_hysteresis_low | D1 rising trip less its falling trip, low range | at most 0.05 V | 0 V (temp=0) | 2.600e-07 V | ss temp=0 | extracted core | met at every point |
| d1_hysteresis_high | D1 rising trip less its falling trip, high range | at most 0.05 V | 0 V (temp=0) | 0.02500 V | ss temp=0 | extracted core | met at every point |
| pump_current_floor | Pump current into VSTART held at 1.10 V, clocked by the ring and clock drivers | at least 15 nA | 83.04 nA (vdd=0.3) | 7.438 nA | ss vdd=0.3 | schematic ring, clkgen, pump | stretch: missed |
| pump_input_current | Input current at that point: pump, ring, doubler and clock drivers | at most 2 uA | 1.416 uA (vdd=0.3) | 6.741 uA | ff vdd=0.3 | schematic ring, clkgen, pump | stretch: missed |
| kick_low | VOUT's rise above VSTART as the switch turns off at PASS's fall, low range | at most 0.1 V | not measured | not measured |  | schematic ring, clkgen, pump; extracted core | pending: missed at ff, 0.40 V: 0.18 V against at most 0.1, and at ff, 0.30 V the figure is -0.23 V (VOUT below VSTART at PASS's fall), which the sign-off does not take as met |
| kick_high | VOUT's rise above VSTART as the switch turns off at PASS's fall, high range | at most 0.1 V | not measured | not measured |  | schematic ring, clkgen, pump; extracted core | pending: missed at ff: 0.68 V at 0.30 V and 0.41 V at 0.40 V against at most 0.1 (0.13 and 0.08 V before the well junctions of the pump, ring and clock drivers) |
| release_delay | PASS clears after VSTART falls through the static D1 under a 200 nA load, both ranges (highrange 1) | at most 20 us | not measured | not measured |  | schematic ring, clkgen, pump; extracted core | pending: missed at ff, low range: 57.1 us against at most 20 |
| leakage_passed | Current drawn from COUT with PASS high and the clocks stopped, all but the core's own | at most 10 nA | -0.01299 nA (vdd=0.3) | 0.05902 nA | ff vdd=0.4 | schematic ring, clkgen, pump; extracted core | met at every point |
| disabled_droop | VSTART's droop while DISABLE holds the IP before pass-on | at most 5 mV | 0 mV (vdd=0.3) | 0 mV | tt vdd=0.3 | schematic ring, clkgen, pump; extracted core | met at every point |
| d2_lag_typical | D2's trip on the live pass-on ramp less its static trip, high range, VIN 0.30 V | at most 0.03 V | 0.2174 V (vdd=0.3) | 0.2174 V | tt vdd=0.3 | schematic ring, clkgen, pump; extracted core | pending: missed: 0.217 V at tt, 0.30 V against at most 0.03 (extracted core, schematic clock) |
| d2_lag_extremes | D2's trip on the live pass-on ramp less its static trip, high range, VIN 0.30 V, extremes | at most 0.1 V | not measured | not measured |  | schematic ring, clkgen, pump; extracted core | pending: not measured at ss, 0 C, where PASS never rises in the window |
| clock_edge | Worst 10 to 90% edge of CK and CKB into the pump, share of the period, once VBOOST has risen | at most 5 % | 3.384 % (vdd=0.3) | 7.775 % | ff vdd=0.3 | schematic ring, clkgen, pump; extracted core | pending: missed at ff, 70 C, 0.30 V: 7.78% of the period against at most 5 (schematic) |
| iin_pumping_corners | Average input current while pumping, at every corner; the specification's row holds it at typical, and the crossing runs found ff, 70 C above it | at most 5 uA | 1.416 uA (vdd=0.3) | 6.489 uA | ff vdd=0.3 | schematic ring, clkgen, pump; extracted core | pending: missed at ff, 70 C, 0.30 V: 6.49 uA against at most 5 (schematic ring, clkgen and pump), where the ring runs at 0.82 MHz |
| vboost_level | VBOOST over the last clock periods of the start-up window; VIN is 0.30 V | at least 0.4 V | 0.4679 V (vdd=0.3) | 0.4273 V | ff vdd=0.3 | schematic ring, clkgen, pump; extracted core | met at every point |
| osc_on_vin | Ring frequency over its first period after the VIN step, before VBOOST has risen | at least 1000 Hz | 52292 Hz (vdd=0.3) | 2917 Hz | ss vdd=0.3 | schematic ring, clkgen, pump; extracted core | met at every point |
| logic_failures | Checks of the control's self-checking bench (latch, STOP, DISABLE, restart) that fail | at most 0 | 0 | 0 | tt | no cells | met at every point |
| logic_checks | Checks that the control's bench makes, so that a bench cut short is seen | at least 22 | 22.00 | 22.00 | tt | no cells | met at every point |
| model_logic_failures | Checks of RANGE, the sag, the hand-over and the restart through the whole model that fail | at most 0 | 0 | 0 | tt | no cells | met at every point |
| model_logic_checks | Checks that the whole model's logic bench makes | at least 15 | 15.00 | 15.00 | tt | no cells | met at every point |
| powerup_unknowns | Samples at which PASS or STOP is unknown during the control's power-up, in Icarus | at most 0 | 0 | 0 | tt | no cells | met at every point |
<!-- end of the results table -->

## Open limits

These limits are not met in this release, and you should allow for them:

- At ss, 0 C the pump charges COUT at 0.18 V/ms from VIN 0.30 V (the specification asks at least
  0.2), and the pass-on benches there do not see PASS within their 1.1 ms window. The model
  passes on at 6.7 ms there. A whole cold start there does pass on within 8 ms, but D2 fires on
  the ramp with VSTART below D1's static trip.
- In the high range, D2 trips 0.22 V above its static level on the typical ramp (the budget is
  0.03 V). In the low range D2 lags far more on the pump's ramp, so PASS can rise well above the
  low range's window. Rate your low-threshold switch's gate for that.
- D1's falling decision is slow. After a sag below D1, PASS does not clear within 300 us at tt,
  so the release, restart and collapse rows miss. Once DISABLE has been high while COUT is
  charged, before or after the hand-over, do not rely on the IP to pass on again by itself after
  DISABLE falls: the pump can stay held off.
- At PASS's fall the switch throws VOUT up to 0.68 V above VSTART at ff (high range, VIN 0.30 V).
- At ff, 70 C the clock's edges take 7.8% of the period, and the input current while pumping is
  6.5 uA.
- At tt, the release bench (high range) and the collapse bench stop with a time step too small
  at the last pump stage's p-well junction, so they give no figure.

`signoff/pending` lists every open row with its best figure, and `doc/failures.md` the design
attempts behind them.
