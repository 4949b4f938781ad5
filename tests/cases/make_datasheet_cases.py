#!/usr/bin/env python3
"""Datasheet test cases

A small sign-off run folder, its configuration and its pending list, under datasheet/, for
tests/test_datasheet.py. make_cases.py calls make_datasheet; the answers are in the test file.
"""

import pathlib
import sys

import numpy as np

US = 1e-6
UA = 1e-6


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def write_table(path, columns):
    """A table in the format of ngspice's wrdata with wr_vecnames and wr_singlescale."""
    names = list(columns)
    lines = [" " + "".join(f"{name:<15} " for name in names)]
    for row in zip(*columns.values()):
        lines.append("".join(f"{value: .8e} " for value in row))
    write(path, "\n".join(lines) + "\n")


CORE_CELLS = "* The cells of bench {bench}\n* core, extracted by Magic\n.subckt core VSTART PASS VSS\n.ends\n"
MIXED_CELLS = CORE_CELLS + "* ring\n.subckt ring VIN OSC VSS\n.ends\n"
NGSPICE_LOG = "\nCircuit: * run at {corner}\n\nNo. of Data Rows : 41\nNote: Simulation executed from .control section\n"


def run_point(folder, corner, temp, figures, cells, in_run_log=False):
    """A run folder: the deck's temperature, ngspice's log and the post's figures."""
    write(folder / "run.sp", f"* run at {corner}, 0.3 V, {temp} C\n.temp {temp}\n.include cells.spice\n")
    lines = "".join(f"{name:<20}=  {value:.6e}\n" if in_run_log else f"{name} = {value:g}\n" for name, value in figures.items())
    write(folder / "run.log", NGSPICE_LOG.format(corner=corner) + (lines if in_run_log else ""))
    if not in_run_log:
        write(folder / "post.log", "window from the step\n" + lines)
    write(folder / "cells.spice", cells)


# detectors: trips by corner and temperature, D1 over mismatch samples

DETECT = {
    "detect_low": {
        "tt": (27, 0.60, 0.65),
        "tt_temp_0": (0, 0.58, 0.62),
        "tt_temp_70": (70, 0.66, 0.72),
        "ss_temp_0": (0, 0.55, 0.60),
    },
    "detect_high": {
        "tt": (27, 1.10, 1.20),
        "ff_temp_70": (70, 1.30, 1.41),
    },
}
SAMPLES = {"tt": (27, [1.10, 1.12, 1.15]), "ss": (0, [1.05, 1.08])}


def make_detect(run):
    for bench, points in DETECT.items():
        for name, (temp, d1, d2) in points.items():
            figures = {"d1_trip_v": d1, "d2_trip_v": d2, "d2_gap_v": d2 - d1, "i_below_na": 0.04}
            # one folder prints its figures from the deck, as ngspice's meas does
            run_point(run / "spec" / bench / name, name.split("_")[0], temp, figures,
                      CORE_CELLS.format(bench=bench), in_run_log=(bench, name) == ("detect_low", "tt"))
    for corner, (temp, trips) in SAMPLES.items():
        for index, d1 in enumerate(trips, start=1):
            run_point(run / "spec" / "detect_high" / f"{corner}_sample_{index}", corner, temp,
                      {"d1_trip_v": d1, "d2_trip_v": d1 + 0.1}, CORE_CELLS.format(bench="detect_high"))


# cold start: VSTART ramps to 1.2 V and PASS rises at 40 us; the model's wave beside it

def make_coldstart(run):
    folder = run / "spec" / "coldstart" / "tt_vdd_0.3"
    time = np.arange(11) * 5 * US
    vstart = np.minimum(time / (40 * US), 1.0) * 1.2
    passed = np.where(time >= 40 * US, vstart, 0.0)
    write_table(folder / "coldstart.txt", {"time": time, "vstart": vstart, "vout": passed * 0.9, "pass": passed,
                                           "osc": np.where(time < 40 * US, 0.3, 0.0)})
    write(folder / "levels.txt", "d1_static_v 1.10000000e+00\nt_step 5.00000000e-06\n")
    write(folder / "run.log", NGSPICE_LOG.format(corner="tt") + "d1_static           =  1.100000e+00\n")
    write(folder / "post.log", "t_pass_ms = 0.035\nearly_pass = 0\n")
    write(folder / "cells.spice", MIXED_CELLS.format(bench="coldstart"))

    # an event-driven model writes two rows at PASS's step
    write(run / "spec" / "model" / "tt_vdd_0.3" / "model_wave.txt",
          "time_s vstart_v pass\n0 0 0\n1e-05 0.3 0\n4.2e-05 1.25 0\n4.3e-05 1.25 1\n5e-05 1.2 1\n")


# start-up: iin 1 uA from the step at 10 us to 29 us, 3 uA from 30 to 60 us where PASS rises, then
# 100 uA; the trapezoid average over the bench's window, 10 to 60 us, is (19 + 2 + 90) / 50 = 2.22 uA

def make_startup(run):
    folder = run / "spec" / "startup" / "tt_vdd_0.3"
    time = np.arange(101) * US
    t_us = np.arange(101)
    vstart = 0.2 + 0.008 * t_us
    passed = np.where(t_us < 60, 0.0, np.where(t_us == 60, vstart / 2, vstart))
    iin = np.select([t_us < 10, t_us < 30, t_us <= 60], [0.0, 1.0, 3.0], 100.0) * UA
    osc = np.where(t_us % 4 < 2, 0.0, 0.3)
    write_table(folder / "startup.txt", {"time": time, "vin": np.full(101, 0.3), "osc": osc, "ck": osc, "ckb": 0.3 - osc,
                                         "vstart": vstart, "vboost": np.full(101, 0.45), "pass": passed, "iin": iin})
    write(folder / "levels.txt", "d1_static_v 6.00000000e-01\nt_step 1.00000000e-05\n")
    write(folder / "run.log", NGSPICE_LOG.format(corner="tt") + "d1_static           =  6.000000e-01\n")
    write(folder / "post.log", "window 1e-05 s to 6e-05 s, PASS rises\niin_avg_ua = 2.22\ncharge_v_per_ms = 8\n")
    write(folder / "cells.spice", MIXED_CELLS.format(bench="startup"))


# values, report, configuration and pending list

VALUES = """row,where,value,unit,netlist
trip,tt temp=0,0.58,V,configured
trip,tt temp=70,0.84,V,configured
trip,ss temp=0,0.55,V,configured
rate,tt vdd=0.3,2.5,V/ms,schematic
rate,ss vdd=0.3,0.15,V/ms,schematic
rate,ff vdd=0.3,9.0,V/ms,schematic
current,tt vdd=0.3,1.2,uA,schematic
current,ss vdd=0.3,0.4,uA,schematic
current,ff vdd=0.3,4.9,uA,schematic
sigma,"tt, sigma of 3 samples",0.02,V,configured
sigma,"ss, sigma of 2 samples",0.021,V,configured
idle,tt,0.04,nA,configured
lag,ff vdd=0.3,0.02,V,schematic
lag,tt vdd=0.3,0.01,V,schematic
kick,ff vdd=0.4,0.18,V,schematic
"""

REPORT = """{
 "verdict": "OPEN",
 "checks": {"spec": {"items": [
  {"name": "trip", "status": "pass"},
  {"name": "rate", "status": "fail"},
  {"name": "current", "status": "pass"},
  {"name": "sigma", "status": "pass"},
  {"name": "model_time", "status": "fail"},
  {"name": "lag", "status": "pass"},
  {"name": "kick", "status": "fail"},
  {"name": "held", "status": "error"}
 ]}}
}
"""

LIMITS = """# case: the specification's corners and rows

[[corner]]
name = "tt"
process = "tt"
vdd = 0.30
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 0.30
temp = 0

[[corner]]
name = "ff"
process = "ff"
vdd = 0.40
temp = 70

[[spec]]
name = "trip"
figure = "detect_low.d1_trip_v"
min = 0.50
max = 0.85
unit = "V"
at = { temp = [0, 70] }
about = "D1 trip, low range"

[[spec]]
name = "rate"
figure = "startup.charge_v_per_ms"
min = 0.2
unit = "V/ms"
about = "Charge rate"

[[spec]]
name = "current"
figure = "startup.iin_avg_ua"
max = 5
unit = "uA"
about = "Input current"

[[spec]]
name = "sigma"
figure = "detect_high.d1_trip_v"
max = 0.025
unit = "V"
samples = 30
statistic = "sigma"
about = "D1 sigma, high range"

[[spec]]
name = "model_time"
figure = "model.t_pass_ms"
max = 2
unit = "ms"
about = "Time to pass-on (model)"

[[spec]]
name = "idle"
figure = "detect_low.i_below_na"
max = 5
unit = "nA"
corners = ["tt"]
stretch = true
about = "Detector current, stretch"
"""

OWN = """include = "signoff/case.limits.toml"

[[spec]]
name = "lag"
figure = "passon_high.d2_lag_v"
max = 0.03
unit = "V"
about = "D2 lag"

[[spec]]
name = "kick"
figure = "passon_high.vout_kick_v"
max = 0.1
unit = "V"
about = "Kick | at the fall"

[[spec]]
name = "held"
figure = "handover.pass_held"
min = 1
unit = ""
about = "PASS held"
"""

PENDING = """case:spec:rate          missed at ss, 0 C: 0.15 V/ms (schematic; two tries); 2.5 V/ms at tt
case:spec:model_time    the model is not landed
other:spec:rate         a row of another configuration
model                   the model is not landed
"""


def make_datasheet(folder):
    run = folder / "run"
    make_detect(run)
    make_coldstart(run)
    make_startup(run)
    write(run / "spec" / "values.csv", VALUES)
    write(run / "report.json", REPORT)
    write(folder / "signoff" / "case.limits.toml", LIMITS)
    write(folder / "signoff" / "case.toml", OWN)
    write(folder / "signoff" / "pending", PENDING)
    print(f"wrote {folder}")


if __name__ == "__main__":
    make_datasheet(pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).resolve().parent / "datasheet")
