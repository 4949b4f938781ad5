# lizard-start datasheet

lizard-start is a cold-start IP for SKY130. You connect it to a thermoelectric harvester that
gives 0.30 to 0.40 V behind about 1 kOhm, and with no battery, clock or reference it charges a
20 pF capacitor (COUT, on the node VSTART) and hands it to the gate-driver rail of your boost
converter. A 15-stage ring oscillator clocks a six-stage cross-coupled charge pump. Two
reference-less all-pMOS subthreshold detectors watch VSTART: D1 sets the trigger, and D2, just
above it, raises PASS, connects VSTART to VOUT through a pMOS switch and stops the oscillator.
If VOUT's load pulls VSTART back below D1 before your converter takes over, PASS clears and the
pump runs again.

Every figure in this datasheet names the run that made it and whether it comes from the
schematic, from the extracted layout of the core, or from the real-number model. In every
transistor run the core (detectors, readers, latch and switch) is simulated from its extracted
layout, while the ring, clock drivers and pump are schematics with estimated wire loads.

## Operation

At power-up VIN rises and the ring starts on VIN alone (3.1 kHz at ss, 0 C to 0.54 MHz at ff,
70 C, VIN 0.30 V). Its clock drives a voltage doubler of its own, and within 0.1 ms at tt (1.9 ms
at ss) the ring and the clock pre-drivers run from that doubled rail, VBOOST (0.43 to 0.47 V). The
pump then charges COUT. When VSTART reaches D2, the PASS latch sets: PASS rises to VSTART, the
switch connects VSTART to VOUT, the ring and clock drivers stop (CK low, CKB at VIN), and the
stopped pump is isolated from VSTART so that it cannot drain COUT back into VIN.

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
| RANGE | in | strap | tie to VIN for the high range; tie to VSS or leave open for the low range |
| DISABLE | in | 0, or the boost rail (0.55 to 1.8 V) | high stops the ring and the clocks and holds PASS; an open pin reads low |
| VSS | | 0 | ground and substrate |

## Modes

| RANGE | D1 window | D2 above D1 | for |
|---|---|---|---|
| VIN (high range) | 0.95 to 1.35 V | 30 to 150 mV | a boost switch in nfet_01v8 |
| VSS or open (low range) | 0.50 to 0.85 V | 30 to 150 mV | a low-threshold boost switch |

The windows are the specification's limits. The trips measured in the sign-off run named below
the results table are in that table and in the plots.

## Integration

- **Load on VOUT.** At pass-on VOUT shares COUT's charge, so the capacitance on VOUT must stay
  under 1.2 pF: the D2 to D1 gap times 20 pF, divided by D2. The pass-on benches load VOUT with a
  50 nA sink and this capacitance.
- **Your converter's own capacitor.** Keep the boost converter's output capacitor isolated from
  VOUT until your converter drives DISABLE high. A discharged capacitor connected at pass-on would
  pull VSTART below D1 at once. The pass-on benches carry such an isolating pMOS, off, with a
  discharged 1 nF rail behind it.
- **DISABLE.** Drive it from your converter's rail, 0.55 to 1.8 V. The hand-over bench drives
  VOUT and DISABLE from a source at that level behind 10 kOhm.
- **RANGE.** Strap it. The reader works from VSTART's leakage, so do not drive it from logic
  that is itself unpowered at start-up.
- **VIN.** The IP draws 1.4 uA on average while pumping at tt (bench startup, schematic ring,
  clock drivers and pump). With DISABLE high it draws 11 nA at tt (bench disabled).

## Behavioural model

`model/lizard_start.sv` is a real-number SystemVerilog model of the IP up to pass-on, for
system simulation in Verilator. Its ports are `range_high` (RANGE strapped to VIN), `disabled`
(DISABLE high), `vin_on` (harvester connected), `vstart` (real, volts) and `pass`. It reads its
parameters from a text file of `name value` lines, given by its `PARAMS` parameter.

Each block is one equation:

- **Ring.** The clock runs at `f_vin_hz` for `t_boost_s` after VIN is connected, then at
  `f_osc_hz`, and stops while STOP is high.
- **Pump.** A Thevenin source, open-circuit voltage `pump_voc_v` and output resistance
  `pump_rout_ohm` at the clock `f_osc_hz`, spread over its `pump_stages` stages. Each stage adds
  (Voc - VIN)/N through Rout/N, scaled by f_osc/f at another clock, and each tap carries one
  stage's flying capacitance `pump_stage_c_f`. Held at one voltage it gives (Voc - V)/Rout. While
  VSTART rises, the taps' charge is drawn too, which slows a cold start by about 1.6 times
  against a lone Thevenin source into COUT.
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
high in both orders. `model/lizard_start_logic_tb.sv` runs the whole model from made-up round
parameters (`tests/cases/model/`): pass-on at each range's D2, a part whose D2 trips below its D1, a sag
under a 1 uA load that clears PASS at D1's falling trip, the same sag held by DISABLE, and the
restart. `model/lizard_control_powerup.sv` counts every sample at which PASS or STOP is unknown.

## Performance

![Cold start](cold_start.png)

![D1 and D2 against temperature](detector_temperature.png)

![D1 mismatch](d1_mismatch.png)

![Input current while pumping](input_current.png)

![Core layout](core_layout.png)

<!-- results table: generated by tools/datasheet.py, do not edit -->
<!-- end of the results table -->

## Open limits

The rows still missed or not measured are listed in `signoff/pending` with their best figures,
and their design attempts in `doc/failures.md`.
