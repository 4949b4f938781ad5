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
| RANGE | in | strap | tied to VIN: high range; tied to VSS: low range; do not leave it open: an open pin can read as the high range |
| DISABLE | in | 0, or the boost rail (0.55 to 1.8 V) | high stops the ring and clocks and holds PASS; never leave it open |
| VSS | | 0 | ground and substrate |

The load on VOUT must stay under 1.2 pF (the D2 - D1 gap times 20 pF over D2), because at pass-on it
shares COUT's charge. The figure leaves out the charge that pass-on takes from COUT for the IP's own
PASS node, which alone can pull VSTART below D1 at ff and ss. PASS then stays high because D1's
falling decision is slow. The boost converter must keep its own output capacitor isolated from VOUT
until it drives DISABLE high; the pass-on benches carry such an isolating device, off, with a
discharged 1 nF rail behind it.

## Results

`doc/datasheet.md` holds the table of every row, with its limit, typical and worst figures, where
the worst lies, its source and its status, generated by `tools/datasheet.py` from the sign-off run
of commit 0ec927d (`make test` on 8 cores, 2026-12-21, 26 min 3 s; `signoff run` on
`signoff/lizard_core.toml` and `signoff/lizard_start.toml`), with its plots.

In that run the whole cold start at typical passes on at 0.52 ms in transistors (extracted core,
schematic ring, clkgen and pump; on a 0.2 us largest step, at which the PASS latch can be set at a
ring edge before D2 decides, so the figure is early), and PASS does not rise below D1's static trip.
The model gives 0.47 ms at tt, 6.7 ms at ss, 0 C and 0.14 ms at ff, 70 C from VIN 0.30 V, and its
pump current at half the trigger lies within 0.5 to 6.2% of the transistors' at every corner and
both supplies. The detectors meet their windows, gaps, mismatch and current at every corner and
temperature, and the drawn core passes DRC, LVS and its extracted D1 window
(`signoff/lizard_core.toml`: SIGNOFF PASS, 232 devices, 7 ports, 10027 um2). The control's logic
benches and power-up test report no failure, and the four planted faults are caught.

Still missed: the pump charges at 0.18 V/ms at ss, 0 C against 0.2, and the pass-on benches there do
not see PASS within their 1.1 ms window; D2 fires 0.22 V late on the typical ramp in the high range,
and far later in the low range, so PASS can rise well above the low range's window; D1's falling
decision is slow, so PASS does not clear within 300 us at tt and the release, restart and collapse
rows miss or stop; the switch's turn-off kick at ff is 0.18 to 0.68 V; the clock's edges take 7.8%
of the period at ff, 70 C, where the input current is 6.5 uA. `signoff/pending` gives each open row
with its best figure.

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
