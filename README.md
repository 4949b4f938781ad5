# lizard-start

lizard-start is a cold-start IP for SKY130. It brings up a wireless condition-monitoring chip that
harvests machine heat: from a thermoelectric harvester's 0.30 to 0.40 V behind 1 kOhm, with no
battery, clock or reference, it charges a 20 pF capacitor and hands it to the gate-driver rail of
a boost converter. A ring oscillator clocks a cross-coupled charge pump that fills the capacitor
(VSTART). Two reference-less all-pMOS subthreshold detectors watch VSTART. D1 sets the trigger;
D2 trips just above it, connects the load through a pMOS switch, raises PASS and stops the
oscillator until VSTART falls back below D1. A strap selects the low range (for a low-threshold
boost switch) or the high range (for an nfet_01v8 switch), and DISABLE, driven by the running
boost converter, stops the oscillator and holds PASS.

The detectors follow the capacitor pass-on scheme of "Startup Techniques for 95 mV Step-Up
Converter by Capacitor Pass-On Scheme and VTH-Tuned Oscillator With Fixed Charge Programming"
(Chen et al., IEEE JSSC, May 2012), section IV: a stack of diode-connected pMOS feeds a node VX
that an off pMOS bank pulls down, and the trip is set by the ratio of the off current to the on
current. Here the stack is two shares of twelve pfet_01v8_hvt units (W 1, L 1; the low range
shorts the top share) and the off banks are counts of one pfet_01v8 unit (W 0.55, L 0.18), 16
for D1 and 56 for D2. The first cut's stack of one unit flavour gave a trip of N n kT/q ln K
that spread from 0.97 V (tt, 0 C) to 1.50 V (ff, 70 C); in the gm/ID tables the hvt share holds
about 0.5 V at the bank's current at every corner and temperature, which keeps D1 inside its
windows from 0 to 70 C. VX is compared with
sixteen nMOS of the comparator's own kind at VGS = 0 through a pMOS mirror, so the comparator's
threshold tracks its own leakage.

This release is simulated in transistors: the core (detectors, readers, latch and switch) is
drawn and every bench simulates its extracted netlist, while the ring, clkgen and pump are still
schematics with estimated wire loads. A real-number SystemVerilog model, run in Verilator, takes
its parameters from block runs at each corner and gives the time from input to pass-on. Several
of the specification's limits are still missed. `doc/datasheet.md` is the user guide, with every
row's figures, and `signoff/pending` lists what is open with its best figure.

## Block diagram

```
VIN ─┬──────────────┬──────────────────┐
     │              │                  │
  ┌──┴───┐  OSC  ┌──┴─────┐ CK, CKB ┌──┴─────┐ VSTART ┌───────────────────────┐ VOUT
  │ ring ├──────►│ clkgen ├────────►│  pump  ├───┬───►│ core: D1  D2  latch   ├─────► load
  └──┬───┘       └──┬─────┘         └────────┘   │    │ range select, switch  │
     │ PASS,DISABLE │ PASS,DISABLE              ═╧═   └──┬──────┬──────┬───┬──┘
     └──────────────┴────────────────────────── COUT ─────┘PASS  RANGE  DIS VSS
                                                20 pF
```

| cell | file | what |
|---|---|---|
| ring | design/ring.sp | 15-stage current-starved ring on VBOOST, with the doubler that makes VBOOST from VIN and the selector that picks the higher of the two; stage 1 is a NOR with PASS and DISABLE |
| clkgen | design/clkgen.sp | complementary CK and CKB from OSC through matched chains, pre-drivers on VBOOST, final drivers on VIN; stopped, CK is held low and CKB at VIN |
| pump | design/pump.sp | six cross-coupled (Pelliconi) stages in Dickson series, 3.1 pF of cap_mim_m3_1 per side of each stage, and an isolator that cuts the stopped pump off VSTART |
| core (drawn) | design/core.sp, design/detector.sp, layout/core.tcl | D1, D2, RANGE and DISABLE readers, PASS latch, pump hold, pMOS pass-on switch with a charge-cancelling device and its well on the higher of VSTART and VOUT |
| top | design/lizard_start.sp | wires the cells and COUT (20 pF of cap_mim_m3_1 units) |

The core is drawn by `layout/core.tcl`, which places the kit's devices through Magic's device
generator and wires them by explicit coordinates. D1 and D2 are interleaved common-centroid, with
dummy units at the ends of every row. `make layout` writes `build/layout/core.gds`, and
`signoff/lizard_core.toml` holds the drawn core to zero DRC errors in Magic and in the kit's
KLayout deck, to an LVS match, and to the high-range D1 window on its extracted netlist.

![core layout](doc/core_layout.png)

## Ports of `lizard_start`

| port | direction | level | use |
|---|---|---|---|
| VIN | in | 0.30 to 0.40 V | harvester input, behind its own 1 kOhm; supplies the ring, clkgen and the pump's first stage |
| VOUT | out | VSTART when passed on | rail of the boost gate driver. Before pass-on the off switch leaks a little, so PASS, not VOUT, says when the rail is valid |
| PASS | out | 0 or VSTART | high while the load is connected; the boost controller's enable |
| RANGE | in | strap | tied to VIN: high range; tied to VSS or left open: low range |
| DISABLE | in | 0, or the boost rail (0.55 to 1.8 V) | high stops the ring and clocks and holds PASS; an open pin reads low |
| VSS | | 0 | ground and substrate |

The load on VOUT must stay under 1.2 pF (the D2 - D1 gap times 20 pF over D2), because at
pass-on it shares COUT's charge. The boost converter must keep its own output capacitor isolated
from VOUT until it drives DISABLE high; the pass-on benches carry such an isolating device, off,
with a discharged 1 nF rail behind it.

## Results

Every figure below comes from one run of the project's test command (`make test`, as CI runs
it) on a clean clone of commit 5c374b1, on 8 cores, on 2026-12-21 (23 min 37 s): `signoff run signoff/lizard_start.toml` and `signoff run
signoff/lizard_core.toml`. The tables are the command's own `spec/table.md`, copied here. Every
bench simulates the core's extracted netlist. Rows of the core alone read "met" or "missed" with
no qualifier: they come from the extracted layout. Rows whose benches also hold the ring, clkgen
or pump read "on the schematic", because those cells are not drawn and are simulated from their
netlists with estimated wire loads. No model exists yet, so no figure comes from a model. "Worst" is the worst value over the row's corners and points, and
"Where" names that corner. A row marked "not measured" had at least one run that gave no
figure; `signoff/pending` lists its measured points and the reason. The specification's rows
come first, then the project's own rows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ring oscillator frequency from a cold start at VIN 0.30 V | at least 1000 | 15018 | Hz | ss vdd=0.3 | 15018 | 8.8164e+05 | met on the schematic |
| Pump clock swing at VIN 0.30 V, at least 80% of VIN | at least 0.24 | 0.30101 | V | ff vdd=0.3 | 0.30101 | 0.31973 | met on the schematic |
| Rate at which the pump charges the output capacitor from 0 V, at VIN 0.30 V | at least 0.2 | 0.18424 | V/ms | ss vdd=0.3 | 0.18424 | 9.5707 | missed on the schematic |
| Low range: time from D1 - 50 mV to the load connected | at most 1000 |  | us |  |  |  | not measured |
| High range: time from D1 - 50 mV to the load connected | at most 1000 |  | us |  |  |  | not measured |
| Highest voltage on any node of the IP, low range, VIN 0.40 V | at most 1.95 | 1.2732 | V | tt vdd=0.4 | 1.1357 | 1.2732 | met on the schematic |
| Highest voltage on any node of the IP, high range, VIN 0.40 V | at most 1.95 | 1.8377 | V | tt vdd=0.4 | 1.693 | 1.8377 | met on the schematic |
| D1 trip, low range | at least 0.5, at most 0.85 | 0.55749 | V | ss temp=0 | 0.55749 | 0.72249 | met |
| D1 trip, high range | at least 0.95, at most 1.35 | 1.2975 | V | ff temp=70 | 1.0675 | 1.2975 | met |
| D1 trip mismatch sigma, low range | at most 0.025 | 0.011725 | V | ss, sigma of 30 samples | 0.0072339 | 0.011725 | met |
| D1 trip mismatch sigma, high range | at most 0.025 | 0.018417 | V | ss, sigma of 30 samples | 0.010059 | 0.018417 | met |
| D2 trip above D1, low range | at least 0.03, at most 0.15 | 0.040001 | V | tt temp=0 | 0.040001 | 0.055001 | met |
| D2 trip above D1, high range | at least 0.03, at most 0.15 | 0.11 | V | ff temp=70 | 0.075 | 0.11 | met |
| D1 and D2 together, below the trigger, low range | at most 20 | 4.7949 | nA | ff temp=70 | 0.00088698 | 4.7949 | met |
| D1 and D2 together, below the trigger, high range | at most 20 | 6.9133 | nA | ff temp=70 | 0.007846 | 6.9133 | met |
| Average input current while pumping | at most 5 | 1.4263 | uA | tt vdd=0.3 | 1.4263 | 1.4263 | met on the schematic |
| Input current with DISABLE asserted | at most 50 | 11.047 | nA | tt vdd=0.3 | 11.047 | 11.047 | met on the schematic |
| Cold start from 0 V to the load connected, high range, transistors | at most 2 | 0.46867 | ms | tt vdd=0.3 | 0.46867 | 0.46867 | met on the schematic |
| Time from input to pass-on, high range, typical (model) | at most 2 |  | ms |  |  |  | not measured |
| Time from input to pass-on, high range, every corner (model) | at most 8 |  | ms |  |  |  | not measured |
| Pump charge current at half the trigger, model against transistors | at most 20 |  | % |  |  |  | not measured |
| Low range passes on from VIN 0.20 V | at most 1000 |  | us |  |  |  | not measured (stretch) |
| Detector current below 5 nA, low range | at most 5 | 0.035608 | nA | tt | 0.035608 | 0.035608 | met (stretch) |
| Detector current below 5 nA, high range | at most 5 | 0.043404 | nA | tt | 0.043404 | 0.043404 | met (stretch) |
| PASS stays high once the boost rail at vdis, behind 10 kOhm, drives VOUT and DISABLE | at least 1 |  |  |  |  |  | not measured |
| D2 above D1 in every mismatch sample, high range | at least 0.03, at most 0.15 | 0.13 | V | tt sample 13 | 0.055 | 0.13 | met |
| PASS never rises while VSTART is below the corner's static D1, start-up from 0 V | at most 0 | 0 |  | tt vdd=0.3 | 0 | 0 | met on the schematic |
| PASS never rises while VSTART is below static D1, whole cold start | at most 0 | 0 |  | tt vdd=0.3 | 0 | 0 | met on the schematic |
| PASS never rises while VSTART is below static D1, low-range pass-on | at most 0 |  |  |  |  |  | not measured |
| PASS never rises while VSTART is below static D1, high-range pass-on | at most 0 |  |  |  |  |  | not measured |
| After pass-on and a sag below D1, PASS clears and the ring restarts, low range | at least 1 |  |  |  |  |  | not measured |
| After pass-on and a sag below D1, PASS clears and the ring restarts, high range | at least 1 |  |  |  |  |  | not measured |
| D1 rising trip less its falling trip, low range | at most 0.05 | 2.6004e-07 | V | ss temp=0 | 0 | 2.6004e-07 | met |
| D1 rising trip less its falling trip, high range | at most 0.05 | 0.025 | V | ss temp=0 | 0 | 0.025 | met |
| Pump current into VSTART held at 1.10 V, clocked by the ring and clock drivers | at least 15 | 7.6758 | nA | ss vdd=0.3 | 7.6758 | 329.48 | missed on the schematic (stretch) |
| Input current at that point: pump, ring, doubler and clock drivers | at most 2 | 6.9109 | uA | ff vdd=0.3 | 0.095924 | 6.9109 | missed on the schematic (stretch) |
| VOUT's rise above VSTART as the switch turns off at PASS's fall, low range | at most 0.1 |  | V |  |  |  | not measured |
| VOUT's rise above VSTART as the switch turns off at PASS's fall, high range | at most 0.1 |  | V |  |  |  | not measured |
| PASS clears after VSTART falls through the static D1 under a 200 nA load, both ranges (highrange 1) | at most 20 |  | us |  |  |  | not measured |
| Current drawn from COUT with PASS high and the clocks stopped, all but the core's own | at most 10 | 0.47574 | nA | ff vdd=0.3 | -0.13942 | 0.47574 | met on the schematic |
| VSTART's droop while DISABLE holds the IP before pass-on | at most 5 | 0.00077491 | mV | tt vdd=0.3 | 0.00077491 | 0.00077491 | met on the schematic |
| Low-range pass-on at 0 C | at most 1000 | 382.68 | us | tt temp=0 vdd=0.3 | 23.54 | 382.68 | met on the schematic |
| Low-range pass-on at 70 C | at most 1000 | 88.032 | us | ss temp=70 vdd=0.3 | 10.289 | 88.032 | met on the schematic |
| High-range pass-on at 0 C | at most 1000 | 788.64 | us | tt temp=0 vdd=0.3 | 41.261 | 788.64 | met on the schematic |
| High-range pass-on at 70 C | at most 1000 |  | us |  |  |  | not measured |
| Highest node, low range, VIN 0.40 V, at 0 C | at most 1.95 | 1.2927 | V | ff temp=0 vdd=0.4 | 1.2408 | 1.2927 | met on the schematic |
| Highest node, low range, VIN 0.40 V, at 70 C | at most 1.95 | 1.1653 | V | tt temp=70 vdd=0.4 | 1.1163 | 1.1653 | met on the schematic |
| Highest node, high range, VIN 0.40 V, at 0 C | at most 1.95 | 1.8844 | V | ff temp=0 vdd=0.4 | 1.8556 | 1.8844 | met on the schematic |
| Highest node, high range, VIN 0.40 V, at 70 C | at most 1.95 | 1.8577 | V | tt temp=70 vdd=0.4 | 1.6866 | 1.8577 | met on the schematic |
| D2's trip on the live pass-on ramp less its static trip, high range, VIN 0.30 V | at most 0.03 | 0.1983 | V | tt vdd=0.3 | 0.1983 | 0.1983 | missed on the schematic |
| D2's trip on the live pass-on ramp less its static trip, high range, VIN 0.30 V, extremes | at most 0.1 |  | V |  |  |  | not measured |
| Worst 10 to 90% edge of CK and CKB into the pump, share of the period, once VBOOST has risen | at most 5 | 9.6401 | % | ff vdd=0.3 | 3.3393 | 9.6401 | missed on the schematic |
| VBOOST over the last clock periods of the start-up window; VIN is 0.30 V | at least 0.4 | 0.43141 | V | ff vdd=0.3 | 0.43141 | 0.47153 | met on the schematic |
| Ring frequency over its first period after the VIN step, before VBOOST has risen | at least 1000 | 3055.9 | Hz | ss vdd=0.3 | 3055.9 | 5.3919e+05 | met on the schematic |

The whole cold start at typical passes on at 0.47 ms, with VSTART at 1.22 V, above the static D1, and
the detectors meet their windows, gaps, mismatch and current at every corner and temperature
with the hvt-share stack. Still missed in this run: the pump charges at 0.18 V/ms at ss, 0 C
against 0.2, and the pass-on benches there do not see PASS within their 1.1 ms window; D2 fires
about 0.2 V late on the typical ramp (its own lag row); D1's falling decision is slow, so at tt
PASS does not clear within 300 us of pass-on and the release and restart rows miss; the switch's
turn-off kick at ff is 0.13 to 0.18 V; the clock's edges take 9.6% of the period at ff, 70 C. The
model's rows wait for the model. `signoff/pending` gives each open row with its best figure.

The drawn core, `signoff run signoff/lizard_core.toml` (DRC zero in Magic and in the kit's
KLayout deck, LVS matched with 232 devices and 7 ports, 10027 um2, capacitance-only extraction):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| D1 trip, high range, extracted core | at least 0.95, at most 1.35 | 1.2975 | V | ff temp=70 | 1.0675 | 1.2975 | met |

## Running

The project needs these tools on the machine:

- `signoff`, the sign-off command. It runs the benches at every corner and judges each figure
  against the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is
  signed off; `SIGNOFF OPEN` means that all that failed is listed in `signoff/pending`.
- ngspice with the SKY130 kit under `$PDK_ROOT` (sky130A).
- Magic, for the core's layout and its extraction.
- Verilator, for the real-number model, and Icarus Verilog, for the control's logic benches.
- Python 3 with numpy, pytest and matplotlib; KLayout's Python module (`$PYTHON_EXE`) for the
  layout picture.

The test command, which CI runs through `.ci/run`:

```
make test
```

It runs the Python tests, draws the core, builds the model, then runs `signoff run` on each
configuration in `signoff/`: `lizard_start.toml` for the whole IP and `lizard_core.toml` for the
drawn core. In `lizard_start.toml` the `model` bench simulates the blocks at each corner, writes
the model's parameters and runs the model; the `logic` bench runs the control's benches in
Icarus (`make logic`).

There is no synthesised logic in this IP: the PASS latch and the STOP gates are drawn in
transistors on VSTART, so there is no OpenROAD flow.

The main job, the whole cold start at typical with its figures:

```
make coldstart
```

`make model` builds the Verilator model, and `make logic` runs the logic benches alone. `make
datasheet DATASHEET_LABEL="..."` redraws the datasheet's plots and its results table from the
last sign-off run in `build/signoff/lizard_start`. `make gmid` rebuilds the gm/ID tables in
`tables/gmid/` from the kit (about 20 s). `make crossings` runs each block's shortest bench at the
crossings of the specification's ranges and writes `doc/crossings.md`. `make layout-png` redraws
`doc/core_layout.png`.

The planted faults, each a patch that the sign-off applies to a copy and that must fail the row
named:

| patch | slip | row that catches it |
|---|---|---|
| tests/faults/detector_ratio.patch | D1 and D2 exchange their off-bank counts, schematic and layout | d2_gap_low |
| tests/faults/pump_capacitor.patch | the pump's flying capacitors typed with L 2.8 um for 28 um | t_pass_typ (model) |
| tests/faults/control_priority.patch | the model's latch tests its set before its clear | logic_failures |
| tests/faults/pass_driver.patch | the PASS driver's gates read q instead of qb, schematic and layout | no_early_pass_coldstart |

## Files

| folder | contents |
|---|---|
| design/ | one SPICE subcircuit file per block, and the top level |
| benches/ | ngspice decks, one per bench of the configuration, the load fixture and the pre-charge shared by the pass-on and hand-over decks |
| layout/ | core.tcl (the core's drawing), plot.py (its picture) |
| tools/ | measure.py (figures from the decks' tables), model_bench.py (the model's command bench), datasheet.py (the datasheet's plots and table), gmid.py (device tables), crossings.py (the crossing runs) |
| model/ | the real-number model (lizard_start.sv, lizard_control.sv), its cold-start bench, the logic benches and power-up test, and the block decks that the model bench runs (decks/) |
| crossings/ | the configuration of the crossing corners, run outside CI |
| tests/ | pytest tests of the measurement code; tests/cases/ holds their inputs, made by tests/cases/make_cases.py |
| tables/gmid/ | gm/ID, current per um and threshold of the kit devices in use, generated by tools/gmid.py |
| signoff/ | the configurations of the whole IP and of the drawn core, the locked copies of the specification's limits, the pending list |
| tests/faults/ | planted faults, each a patch that the sign-off applies to a copy |
| doc/ | the datasheet and its plots, the design review table, the design failures met, the crossing runs and the layout picture |
