#!/usr/bin/env python3
"""Bench figures from ngspice tables"""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

LOAD_FRACTION = 0.9
LOAD_TIME = 50e-6
PASS_MIN_VSTART = 0.1
TRIP_MARGIN = 0.025
SENSE_FLOOR = 0.2
PERIODS = 10
KICK_BEFORE = 2e-6
KICK_AFTER = 10e-6


class MeasureError(Exception):
    pass


def note(text):
    print(text, file=sys.stderr)


# tables

def read_table(path, columns, direction=1):
    """Columns of a wrdata table written with wr_vecnames and wr_singlescale.

    columns[0] must head the file, as the scale, and must be strictly increasing
    (direction 1) or strictly decreasing (direction -1). Every column is returned.
    """
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header
    names = lines[0][1]
    if names[0] != columns[0]:
        raise MeasureError(f"{path}: first column is '{names[0]}', expected '{columns[0]}'")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(repr(name) for name in missing)} in header: {' '.join(names)}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: column {', '.join(repeated)} appears twice")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a field that is not a number: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in rows[-1]):
            raise MeasureError(f"{path}: line {number} holds NaN or infinity: {' '.join(fields)}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than 2 rows of data")
    data = np.array(rows)

    # scale
    step = np.diff(data[:, 0]) * direction
    if np.any(step <= 0):
        first = int(np.flatnonzero(step <= 0)[0])
        trend = "increasing" if direction > 0 else "decreasing"
        raise MeasureError(f"{path}: {names[0]} is not strictly {trend} at line {lines[first + 2][0]}")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_levels(path, needed):
    """Lines 'name value' of a levels file, checked for the needed names."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    levels = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}: line {number} is not 'name value': {line.strip()}")
        try:
            value = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}: line {number}: '{fields[1]}' is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: line {number}: {fields[0]} is not finite")
        if fields[0] in levels:
            raise MeasureError(f"{path}: {fields[0]} is given twice")
        levels[fields[0]] = value
    if not levels:
        raise MeasureError(f"{path}: empty file")
    missing = [name for name in needed if name not in levels]
    if missing:
        raise MeasureError(f"{path}: no level {', '.join(missing)}")
    return levels


# signals

def crossings(x, y, direction):
    """Where y crosses zero upward (direction 1) or downward (-1), interpolated in x."""
    if direction > 0:
        index = np.flatnonzero((y[:-1] < 0) & (y[1:] >= 0))
    else:
        index = np.flatnonzero((y[:-1] > 0) & (y[1:] <= 0))
    fraction = y[index] / (y[index] - y[index + 1])
    return x[index] + fraction * (x[index + 1] - x[index])


def check_inside(time, moment, name):
    if not time[0] <= moment < time[-1]:
        raise MeasureError(f"{name} = {moment:g} s is outside the table's {time[0]:g} to {time[-1]:g} s")


def points_after(time, moment, name):
    """Mask of the points from moment to the end, at least two of them."""
    check_inside(time, moment, name)
    after = time >= moment
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"fewer than 2 points from {name} = {moment:g} s to the end")
    return after


def average(time, values, start, end):
    """Trapezoid time-average of values from start to end, both interpolated."""
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (end - start)


def pass_rise(table, start):
    """First time after start that PASS rises above VSTART/2 with VSTART above 0.1 V, or None."""
    time, vstart = table["time"], table["vstart"]
    above = table["pass"] - vstart / 2
    if np.interp(start, time, above) > 0 and np.interp(start, time, vstart) > PASS_MIN_VSTART:
        raise MeasureError(f"PASS is already high at {start:g} s")
    for moment in crossings(time, above, 1):
        if moment >= start and np.interp(moment, time, vstart) > PASS_MIN_VSTART:
            return moment
    return None


def pass_fall(table, start):
    """First time after start that PASS falls below VSTART/2, or None."""
    falls = crossings(table["time"], table["pass"] - table["vstart"] / 2, -1)
    falls = falls[falls > start]
    return falls[0] if len(falls) else None


def check_load(table, rise):
    """VOUT must reach 90% of VSTART within 50 us of PASS rising."""
    time = table["time"]
    after = (time >= rise) & (time <= rise + LOAD_TIME)
    if np.any(table["vout"][after] >= LOAD_FRACTION * table["vstart"][after]):
        return
    if time[-1] < rise + LOAD_TIME:
        raise MeasureError(f"the table ends {(time[-1] - rise) * 1e6:g} us after PASS rises, before VOUT reaches 90% of VSTART")
    raise MeasureError("VOUT does not reach 90% of VSTART within 50 us of PASS rising: the load was not connected")


def last_periods(time, signal):
    """Rising midpoint crossings of the last up to 10 full periods.

    The midpoint comes from the second half of the window, clear of the start-up transient.
    """
    half = time >= (time[0] + time[-1]) / 2
    middle = (signal[half].min() + signal[half].max()) / 2
    rises = crossings(time, signal - middle, 1)[-PERIODS - 1:]
    if len(rises) < 3:
        raise MeasureError(f"the oscillator crosses its midpoint upward {len(rises)} times, fewer than 3")
    return rises


# kinds

def detect(directory):
    rise = read_table(directory / "detect_rise.txt", ["v-sweep", "d1", "d2", "isense"], direction=1)
    vsense = rise["v-sweep"]

    # trips on the rising sweep
    # Below SENSE_FLOOR every detector node follows VSENSE through leakage, so an output there is
    # no decision and its crossings are ignored.
    valid = vsense >= SENSE_FLOOR
    trips = {}
    for output in ("d1", "d2"):
        found = crossings(vsense[valid], (rise[output] - vsense / 2)[valid], 1)
        if not len(found):
            raise MeasureError(f"{output} never crosses VSENSE/2 upward on the rising sweep")
        trips[output] = found[0]
    figures = [
        ("d1_trip_v", trips["d1"]),
        ("d2_trip_v", trips["d2"]),
        ("d2_gap_v", trips["d2"] - trips["d1"]),
    ]

    # largest current below the trip
    limit = trips["d1"] - TRIP_MARGIN
    if limit < vsense[0]:
        raise MeasureError(f"the sweep starts at {vsense[0]:g} V, above D1's trip less 25 mV ({limit:g} V)")
    below = np.append(rise["isense"][vsense <= limit], np.interp(limit, vsense, rise["isense"]))
    if below.max() <= 0:
        raise MeasureError("isense is never positive below the trip: it must be the current drawn from VSENSE")
    figures.append(("i_below_na", below.max() * 1e9))

    # release on the falling sweep
    fall_path = directory / "detect_fall.txt"
    if not fall_path.exists():
        note(f"{fall_path}: absent, so no release or hysteresis")
        return figures
    fall = read_table(fall_path, ["v-sweep", "d1"], direction=-1)
    valid = fall["v-sweep"] >= SENSE_FLOOR
    found = crossings(fall["v-sweep"][valid], (fall["d1"] - fall["v-sweep"] / 2)[valid], -1)
    if not len(found):
        raise MeasureError("d1 never crosses VSENSE/2 downward on the falling sweep")
    figures.append(("d1_fall_v", found[0]))
    # a falling trip above the rising one is as far off as one below it
    figures.append(("d1_hyst_v", abs(trips["d1"] - found[0])))
    return figures


def weighted_median(values, weight):
    """Median of values, each weighted."""
    order = np.argsort(values)
    cumulative = np.cumsum(weight[order])
    return values[order][np.searchsorted(cumulative, cumulative[-1] / 2)]


def state_levels(time, signal, name="the signal"):
    """Low and high state levels of a two-level signal: the medians of the samples below and above
    its mid-range, each sample weighted by the time it holds (half of its two intervals), so that
    a short kick past a rail does not move them."""
    step = np.diff(time)
    weight = np.concatenate(([step[0]], step[:-1] + step[1:], [step[-1]])) / 2
    middle = (signal.min() + signal.max()) / 2
    below, above = signal < middle, signal >= middle
    if not below.any() or not above.any():
        raise MeasureError(f"{name} has no samples on one side of its mid-range")
    return weighted_median(signal[below], weight[below]), weighted_median(signal[above], weight[above])


def edge_times(time, signal, low, high):
    """10 to 90% times of every complete rising and falling edge of signal between low and high."""
    ten, ninety = low + 0.1 * (high - low), low + 0.9 * (high - low)
    edges = []
    for direction, first, second in ((1, ten, ninety), (-1, ninety, ten)):
        starts = crossings(time, signal - first, direction)
        for end in crossings(time, signal - second, direction):
            before = starts[starts < end]
            if len(before):
                edges.append(end - before[-1])
    return np.array(edges)


def first_period(time, osc, vin, start):
    """Time between the oscillator's first two rising crossings of VIN/2 after start, or None."""
    after = time >= start
    rises = crossings(time[after], osc[after] - vin[after] / 2, 1)
    return (rises[0], rises[1]) if len(rises) >= 2 else None


def startup(directory):
    table = read_table(directory / "startup.txt", ["time", "vin", "osc", "ck", "ckb", "vstart", "vboost", "pass", "iin"])
    levels = read_levels(directory / "levels.txt", ["d1_static_v", "t_step"])
    time, vstart = table["time"], table["vstart"]
    start = levels["t_step"]
    check_inside(time, start, "t_step")

    # window from the step to PASS
    rise = pass_rise(table, start)
    end = time[-1] if rise is None else rise
    note(f"window {start:g} s to {end:g} s, " + ("PASS rises" if rise is not None else "PASS stays low"))

    # oscillator and clocks over the last periods
    inside = (time >= start) & (time <= end)
    rises = last_periods(time[inside], table["osc"][inside])
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    last = (time >= rises[0]) & (time <= rises[-1])
    swings = [np.ptp(table[clock][last]) for clock in ("ck", "ckb")]

    # worst 10 to 90% clock edge over the last periods, between the settled levels: the pump
    # kicks a held phase 15 to 50 mV past its rail on some cycles, and a fall that settles at the
    # rail would never reach a 10% level taken from such a dip
    worst = 0.0
    for clock in ("ck", "ckb"):
        signal = table[clock][last]
        edges = edge_times(time[last], signal, *state_levels(time[last], signal, clock))
        if len(edges) < 2:
            raise MeasureError(f"{clock} has {len(edges)} complete edges over the last periods, fewer than 2")
        worst = max(worst, edges.max())

    # ring on VIN alone: its first period after the step, before VBOOST has risen
    first = first_period(time, table["osc"], table["vin"], start)
    if first is None:
        raise MeasureError("the oscillator crosses VIN/2 upward fewer than 2 times after the step")
    lift = np.interp(first[1], time, table["vboost"] - table["vin"])
    note(f"first period {first[0]:g} s to {first[1]:g} s, VBOOST {lift * 1e3:.0f} mV above VIN at its end")

    # charge and input current
    charge = np.interp(end, time, vstart) - np.interp(start, time, vstart)
    current = average(time, table["iin"], start, end)
    if current <= 0:
        raise MeasureError("iin averages to zero or less: it must be the current into the IP")
    early = rise is not None and np.interp(rise, time, vstart) < levels["d1_static_v"]
    return [
        ("osc_hz", 1 / period),
        ("ck_swing_v", min(swings)),
        ("charge_v_per_ms", charge / ((end - start) * 1e3)),
        ("iin_avg_ua", current * 1e6),
        ("early_pass", int(early)),
        ("ck_edge_pct", 100 * worst / period),
        ("vboost_v", table["vboost"][last].mean()),
        ("osc_vin_hz", 1 / (first[1] - first[0])),
    ]


def passon(directory):
    table = read_table(directory / "passon.txt", ["time", "vstart", "vout", "pass", "osc"])
    levels = read_levels(directory / "levels.txt", ["d1_static_v", "t_start"])
    time, vstart, osc = table["time"], table["vstart"], table["osc"]
    start = levels["t_start"]
    check_inside(time, start, "t_start")

    # PASS rising with the load on
    rise = pass_rise(table, start)
    if rise is None:
        raise MeasureError("PASS never rises")
    check_load(table, rise)
    d2_dynamic = np.interp(rise, time, vstart)
    figures = [
        ("t_pass_us", (rise - start) * 1e6),
        ("d2_dynamic_v", d2_dynamic),
        ("early_pass", int(d2_dynamic < levels["d1_static_v"])),
    ]
    if "d2_static_v" in levels:
        figures.append(("d2_lag_v", d2_dynamic - levels["d2_static_v"]))

    # release and restart
    fall = pass_fall(table, rise)
    if fall is None:
        note("PASS stays high to the end")
        figures.append(("restarted", 0))
        return figures
    middle = (osc.min() + osc.max()) / 2
    after = time >= fall
    swings = len(crossings(time[after], osc[after] - middle, 1)) + len(crossings(time[after], osc[after] - middle, -1))
    note(f"PASS falls at {fall:g} s, oscillator midpoint crossings after it: {swings}")
    figures.append(("restarted", int(swings >= 2)))
    figures.append(("d1_release_v", np.interp(fall, time, vstart)))
    figures.append(("vout_kick_v", kick(table, fall)))
    return figures


def window_max(time, values, start, end):
    """Largest value from start to end, the interpolated ends included."""
    inside = values[(time > start) & (time < end)]
    ends = np.interp([start, end], time, values)
    return max(np.max(inside, initial=-np.inf), ends.max())


def kick(table, fall):
    """VOUT's highest point around PASS's fall, above VSTART at the fall."""
    time = table["time"]
    if time[-1] < fall + KICK_AFTER:
        raise MeasureError(f"the table ends {(time[-1] - fall) * 1e6:g} us after PASS falls, before the kick window closes")
    highest = window_max(time, table["vout"], max(time[0], fall - KICK_BEFORE), fall + KICK_AFTER)
    return highest - np.interp(fall, time, table["vstart"])


def read_raw(path):
    """Names, kinds and data of an ngspice binary raw file of one real plot."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no 'Binary:' section; not a binary raw file")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    variables = []
    listing = False
    for line in header:
        if listing:
            # index, name, kind, then optional fields such as dims=1
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(variables):
                raise MeasureError(f"{path}: garbled variable line: {line.strip()}")
            variables.append((parts[1], parts[2]))
        elif line.startswith("Variables:"):
            listing = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None
    if fields.get("Flags") != "real":
        raise MeasureError(f"{path}: flags '{fields.get('Flags')}', expected 'real'")
    if len(variables) != count or count < 1:
        raise MeasureError(f"{path}: {len(variables)} variables listed, the header says {count}")
    body = blob[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if points < 2:
        raise MeasureError(f"{path}: fewer than 2 points")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds NaN or infinity")
    return variables, data


# pins of the IP as the benches name them, and the prefix of its inner nodes
IP_PINS = ("v(vin)", "v(vout)", "v(pass)", "v(disable)")
IP_PREFIX = "v(xip."


def vmax(directory):
    """Highest voltage on any node of the IP (instance xip and its pins) in nodes.raw."""
    variables, data = read_raw(directory / "nodes.raw")
    if variables[0][0] != "time":
        raise MeasureError(f"nodes.raw: first variable is '{variables[0][0]}', expected 'time'")
    nodes = [index for index, (name, kind) in enumerate(variables)
             if kind == "voltage" and (name.startswith(IP_PREFIX) or name in IP_PINS)]
    if not nodes:
        raise MeasureError("nodes.raw holds no node of the IP")
    values = data[:, nodes]
    sample, column = np.unravel_index(np.argmax(values), values.shape)
    note(f"highest node {variables[nodes[column]][0]} at {data[sample, 0]:g} s, of {len(nodes)} nodes")
    return [("vmax_v", values[sample, column])]


def coldstart(directory):
    table = read_table(directory / "coldstart.txt", ["time", "vstart", "vout", "pass"])
    levels = read_levels(directory / "levels.txt", ["d1_static_v", "t_step"])
    start = levels["t_step"]
    check_inside(table["time"], start, "t_step")
    rise = pass_rise(table, start)
    if rise is None:
        raise MeasureError("PASS never rises")
    check_load(table, rise)
    return [
        ("t_pass_ms", (rise - start) * 1e3),
        ("early_pass", int(np.interp(rise, table["time"], table["vstart"]) < levels["d1_static_v"])),
    ]


def disabled(directory):
    table = read_table(directory / "disabled.txt", ["time", "iin"])
    levels = read_levels(directory / "levels.txt", ["t_from"])
    time = table["time"]
    start = levels["t_from"]
    after = points_after(time, start, "t_from")
    current = average(time, table["iin"], start, time[-1])
    if current < 0:
        note("iin averages below zero: current flows back out of VIN")
    figures = [("iin_na", current * 1e9)]

    # VSTART's droop while DISABLE holds the pump, from its highest point to the end
    if "vstart" in table:
        highest = window_max(time, table["vstart"], start, time[-1])
        figures.append(("vstart_droop_mv", (highest - table["vstart"][after][-1]) * 1e3))
    return figures


def release(directory):
    """Delay from VSTART falling through the static D1 to PASS clearing, after a pass-on."""
    table = read_table(directory / "release.txt", ["time", "vstart", "pass"])
    levels = read_levels(directory / "levels.txt", ["d1_static_v"])
    time, vstart = table["time"], table["vstart"]
    rise = pass_rise(table, time[0])
    if rise is None:
        raise MeasureError("PASS never rises")
    fall = pass_fall(table, rise)
    if fall is None:
        raise MeasureError("PASS never clears after it rises")
    through = crossings(time, vstart - levels["d1_static_v"], -1)
    through = through[through > rise]
    if not len(through):
        raise MeasureError(f"VSTART never falls through the static D1 ({levels['d1_static_v']:g} V) after PASS rises")
    note(f"PASS rises at {rise:g} s, VSTART falls through D1 at {through[0]:g} s, PASS clears at {fall:g} s")
    return [("pass_clear_us", (fall - through[0]) * 1e6)]


def leakage(directory):
    """Current drawn from COUT by all but the core, averaged with PASS high and the clocks stopped."""
    table = read_table(directory / "leakage.txt", ["time", "vstart", "pass", "iip", "icore"])
    levels = read_levels(directory / "levels.txt", ["t_from"])
    time = table["time"]
    start = levels["t_from"]
    after = points_after(time, start, "t_from")
    low = after & (table["pass"] <= table["vstart"] / 2)
    if np.any(low):
        raise MeasureError(f"PASS is not high at {time[low][0]:g} s, after t_from: the IP has not passed on")
    current = average(time, table["iip"] - table["icore"], start, time[-1])
    return [("leak_na", current * 1e9)]


def handover(directory):
    """PASS held high from the moment the boost rail and DISABLE take over to the end."""
    table = read_table(directory / "handover.txt", ["time", "vstart", "pass"])
    levels = read_levels(directory / "levels.txt", ["t_connect"])
    time = table["time"]
    after = points_after(time, levels["t_connect"], "t_connect")
    held = bool(np.all(table["pass"][after] > table["vstart"][after] / 2))
    if not held:
        drop = time[after][np.argmax(table["pass"][after] <= table["vstart"][after] / 2)]
        note(f"PASS drops at {drop:g} s")
    return [("pass_held", int(held))]


def collapse(directory):
    """Restart after the boost rail, holding PASS through DISABLE, falls away to 0 V.

    PASS must fall after the rail starts to fall, with VSTART still above 0.1 V, and must not rise
    again while VSTART is below the static D1; the oscillator must then cross VIN/2 upward at least
    3 times.
    """
    table = read_table(directory / "collapse.txt", ["time", "vstart", "pass", "disable", "vin", "osc"])
    levels = read_levels(directory / "levels.txt", ["t_fall", "t_gone", "d1_static_v"])
    time, vstart = table["time"], table["vstart"]
    start = levels["t_fall"]
    check_inside(time, start, "t_fall")
    check_inside(time, levels["t_gone"], "t_gone")
    if np.interp(start, time, table["pass"]) <= np.interp(start, time, vstart) / 2:
        raise MeasureError(f"PASS is not high at t_fall = {start:g} s: the hand-over did not hold")
    fall = pass_fall(table, start)
    if fall is None or np.interp(fall, time, vstart) <= PASS_MIN_VSTART:
        note("PASS does not fall while VSTART is above 0.1 V")
        return [("restarted", 0)]
    after = time >= fall
    rises = crossings(time[after], table["osc"][after] - table["vin"][after] / 2, 1)
    over = np.interp(fall, time, table["disable"]) - np.interp(fall, time, table["vin"])
    note(f"PASS falls at {fall:g} s, VSTART {np.interp(fall, time, vstart):.3f} V, DISABLE {over:+.3f} V from VIN; "
         f"the oscillator rises {len(rises)} times after")

    # A latch still set lets PASS dip as VOUT falls and follow VSTART back up as the pump lifts it.
    again = crossings(time, table["pass"] - vstart / 2, 1)
    again = [moment for moment in again[again > fall]
             if PASS_MIN_VSTART < np.interp(moment, time, vstart) < levels["d1_static_v"]]
    if again:
        note(f"rises of PASS below the static D1 ({levels['d1_static_v']:g} V) after the fall: {len(again)}, "
             f"the first at {again[0]:g} s with VSTART {np.interp(again[0], time, vstart):.3f} V")
    return [
        ("restarted", int(len(rises) >= 3 and not again)),
        ("release_over_vin_v", over),
    ]


KINDS = {
    "detect": detect,
    "startup": startup,
    "passon": passon,
    "vmax": vmax,
    "coldstart": coldstart,
    "disabled": disabled,
    "handover": handover,
    "release": release,
    "leakage": leakage,
    "collapse": collapse,
}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print bench figures as 'name = number' from ngspice tables.")
    parser.add_argument("kinds", nargs="+", choices=sorted(KINDS), metavar="KIND", help=", ".join(KINDS))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="folder of the tables (default: $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    if not options.dir:
        parser.error("no --dir given and SIGNOFF_DIR is not set")
    directory = pathlib.Path(options.dir)
    if not directory.is_dir():
        parser.error(f"{directory}: no such folder")

    # measure everything before printing anything
    figures = []
    for kind in options.kinds:
        try:
            figures += KINDS[kind](directory)
        except MeasureError as error:
            print(f"measure {kind}: {error}", file=sys.stderr)
            return 2
    for name, value in figures:
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
