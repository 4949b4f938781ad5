#!/usr/bin/env python3
"""Datasheet plots and results table"""

import argparse
import csv
import json
import math
import pathlib
import re
import sys
import textwrap
import tomllib

import numpy as np

# the measure module, without leaving compiled files in tools/
sys.dont_write_bytecode = True
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

RUN = "build/signoff/lizard_start"
CONFIG = "signoff/lizard_start.toml"
PENDING = "signoff/pending"
OUT = "doc"
DPI = 100
RANGES = (("low", "detect_low"), ("high", "detect_high"))
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
STARTUP_POINT = "tt_vdd_0.3"
MODEL_COLUMNS = ["time_s", "vstart_v", "pass"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SMOOTHING = 20e-6
DETAIL = 15e-6
# the detect benches sweep VSTART in 5 mV steps, so the trips fall on a 5 mV grid
BIN = 5e-3
FOOTER_WIDTH = 150


class DatasheetError(Exception):
    pass


def note(text):
    print(text, file=sys.stderr)


def shown(path):
    """A run folder as the documents may name it: from the project root, never the machine's."""
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(pathlib.Path.cwd()))
    except ValueError:
        parts = path.parts
        return str(pathlib.Path(*parts[parts.index("build"):])) if "build" in parts else path.name


def number_text(value):
    """Four significant digits, without an exponent from 1e-3 to 1e6."""
    if value == 0:
        return "0"
    magnitude = math.floor(math.log10(abs(value)))
    if -3 <= magnitude < 6:
        return f"{value:.{max(0, 3 - magnitude)}f}"
    return f"{value:.3e}"


def with_unit(value, unit):
    return f"{number_text(value)} {unit}".strip()


# run folders

def point_fields(name):
    """Corner and settings of a run folder's name: 'ss_temp_70_vdd_0.3' gives ss, temp 70, vdd 0.3."""
    words = name.split("_")
    if len(words) % 2 != 1:
        raise DatasheetError(f"{name}: not a run folder name (corner, then name and value pairs)")
    return words[0], dict(zip(words[1::2], words[2::2]))


def point_text(name):
    """'tt, VIN 0.30 V, 0 C' from a run folder's name."""
    corner, fields = point_fields(name)
    words = [corner]
    if "vdd" in fields:
        words.append(f"VIN {float(fields['vdd']):.2f} V")
    if "temp" in fields:
        words.append(f"{float(fields['temp']):g} C")
    return ", ".join(words)


def points(bench_folder, samples=False):
    """Run folders of a bench, sorted by name; the mismatch samples alone, or all but them."""
    if not bench_folder.is_dir():
        raise DatasheetError(f"{bench_folder}: no such folder")
    found = sorted(path for path in bench_folder.iterdir()
                   if path.is_dir() and ("sample" in point_fields(path.name)[1]) == samples)
    if not found:
        kind = "mismatch sample" if samples else "run"
        raise DatasheetError(f"{bench_folder}: no {kind} folders")
    return found


def read_figures(folder):
    """Every 'name = number' line of run.log and post.log (the post's figures), as name: value."""
    if not (folder / "run.log").is_file():
        raise DatasheetError(f"{folder / 'run.log'}: no such file")
    figures = {}
    for log in (folder / "run.log", folder / "post.log"):
        if not log.is_file():
            continue
        for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{log}: line {number}: '{text}' is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{log}: line {number}: {name} is not finite")
            if name in figures and figures[name] != value:
                raise DatasheetError(f"{log}: line {number}: {name} printed twice, {figures[name]:g} and {value:g}")
            figures[name] = value
    return figures


def figure(folder, figures, name):
    if name not in figures:
        raise DatasheetError(f"{folder}: no line '{name} = number' in run.log or post.log")
    return figures[name]


def temperature(folder, corners):
    """A run folder's temperature: its name's temp, else its corner's, checked against run.sp's .temp."""
    corner, fields = point_fields(folder.name)
    if corner not in corners:
        raise DatasheetError(f"{folder}: corner '{corner}' is not in the configuration")
    value = float(fields["temp"]) if "temp" in fields else float(corners[corner]["temp"])
    deck = folder / "run.sp"
    if deck.is_file():
        for line in deck.read_text(errors="replace").splitlines():
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".temp":
                try:
                    given = float(words[1])
                except ValueError:
                    raise DatasheetError(f"{deck}: '.temp {words[1]}' is not a number") from None
                if given != value:
                    raise DatasheetError(f"{deck}: .temp {given:g}, but the folder's name and corner give {value:g} C")
    return value


def netlist_cells(folder):
    """Cells of a run's cells.spice as (extracted, schematic) names, from their title comments."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    extracted, schematic = [], []
    for line in path.read_text(errors="replace").splitlines()[1:]:
        match = re.match(r"^\* (\w+)(, extracted by .*)?$", line)
        if match:
            (extracted if match.group(2) else schematic).append(match.group(1))
    return extracted, schematic


def source_text(folder):
    """'extracted core' or 'schematic ring, clkgen, pump; extracted core', from a run's cells."""
    extracted, schematic = netlist_cells(folder)
    words = []
    if schematic:
        words.append("schematic " + ", ".join(schematic))
    if extracted:
        words.append("extracted " + ", ".join(extracted))
    return "; ".join(words) or "no cells"


# readers

def read_config(path):
    """Corners, the specification's rows and the project's own rows of a configuration that includes its limits."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        own = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    limits = {}
    if "include" in own:
        # the include names a file from the project's root, one folder above the configuration
        included = path.resolve().parent.parent / own["include"]
        if not included.is_file():
            raise DatasheetError(f"{path}: included file {own['include']} not found")
        try:
            limits = tomllib.loads(included.read_text())
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{included}: {error}") from None
    corners = {corner["name"]: corner for corner in limits.get("corner", []) + own.get("corner", [])}
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    rows = [dict(row, origin="specification") for row in limits.get("spec", [])]
    rows += [dict(row, origin="project") for row in own.get("spec", [])]
    for row in rows:
        if "name" not in row or "figure" not in row or ("min" not in row and "max" not in row):
            raise DatasheetError(f"{path}: a [[spec]] row without a name, a figure or a limit: {row.get('name', '?')}")
    return {"name": path.stem, "corners": corners, "rows": rows}


def read_values(path):
    """values.csv as row: [(where, value, unit, netlist)], in the file's order."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, the header has {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: line {number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: line {number}: {row} is not finite")
        values.setdefault(row, []).append((where, value, unit, netlist))
    return values


def read_pending(path, name):
    """Pending reasons of the configuration's rows, from lines 'NAME:spec:ROW  reason'."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    prefix = f"{name}:spec:"
    pending = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith(prefix):
            pending[words[0][len(prefix):]] = words[1].strip() if len(words) > 1 else ""
    return pending


def read_report(path):
    """Status of each spec item in report.json, or nothing when the run left none."""
    if not path.is_file():
        return {}
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        return {item["name"]: item["status"] for item in items}
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no spec items ({error})") from None


def read_detectors(run, corners):
    """D1 and D2 rising trips at each corner and temperature, and D1 over the mismatch samples.

    Returns trips[range][corner] = [(temperature, d1, d2)] sorted by temperature, and
    samples[range][corner] = (temperature, array of D1 trips).
    """
    trips, samples = {}, {}
    for range_name, bench in RANGES:
        folder = run / "spec" / bench
        trips[range_name], samples[range_name] = {}, {}
        for point in points(folder):
            figures = read_figures(point)
            corner = point_fields(point.name)[0]
            entry = (temperature(point, corners), figure(point, figures, "d1_trip_v"), figure(point, figures, "d2_trip_v"))
            trips[range_name].setdefault(corner, []).append(entry)
        for corner in trips[range_name]:
            trips[range_name][corner].sort()
        sampled = [path for path in folder.iterdir() if path.is_dir() and "sample" in point_fields(path.name)[1]]
        drawn = {}
        for point in sorted(sampled):
            corner = point_fields(point.name)[0]
            drawn.setdefault(corner, []).append((temperature(point, corners), figure(point, read_figures(point), "d1_trip_v")))
        for corner, entries in drawn.items():
            temps = {temp for temp, _ in entries}
            if len(temps) != 1:
                raise DatasheetError(f"{folder}: the samples at {corner} run at {len(temps)} temperatures")
            samples[range_name][corner] = (temps.pop(), np.array([trip for _, trip in entries]))
    return trips, samples


def read_table(path, columns):
    """An ngspice wrdata table, as tools/measure.py reads it."""
    try:
        return measure.read_table(path, columns)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


def read_levels(path, needed):
    try:
        return measure.read_levels(path, needed)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


def read_model_wave(path):
    """The model bench's wave: a whitespace table headed time_s vstart_v pass, time rising."""
    return read_table(path, MODEL_COLUMNS)


def read_coldstarts(run, allow_missing_model):
    """Transistor cold starts of every point, the model's where its bench ran, and the model's absence."""
    transistors = []
    for point in points(run / "spec" / "coldstart"):
        table = read_table(point / "coldstart.txt", ["time", "vstart", "pass"])
        levels = read_levels(point / "levels.txt", ["d1_static_v"])
        transistors.append((point.name, table, levels["d1_static_v"], source_text(point)))
    model_folder = run / "spec" / "model"
    if not model_folder.is_dir():
        message = f"{model_folder}: no such folder: the model bench has not run"
        if not allow_missing_model:
            raise DatasheetError(message + " (--allow-missing-model draws the transistor curves alone)")
        note(message + "; the cold start is drawn with the transistor curves alone")
        return transistors, [], True
    model = [(point.name, read_model_wave(point / "model_wave.txt")) for point in points(model_folder)]
    return transistors, model, False


def read_startups(run):
    """The start-up bench's runs from 0 V to PASS or its window's end, with their static D1, every corner."""
    startups = []
    for point in points(run / "spec" / "startup"):
        table = read_table(point / "startup.txt", ["time", "vstart", "pass"])
        levels = read_levels(point / "levels.txt", ["d1_static_v"])
        startups.append((point.name, table, levels["d1_static_v"], source_text(point)))
    return startups


def startup_window(table, levels):
    """The startup bench's window: the VIN step to PASS rising, or to the table's end."""
    start = levels["t_step"]
    measure.check_inside(table["time"], start, "t_step")
    rise = measure.pass_rise(table, start)
    return start, table["time"][-1] if rise is None else rise


def read_input_current(run):
    """Input current of the typical start-up, and its average over the startup bench's window."""
    point = run / "spec" / "startup" / STARTUP_POINT
    path = point / "startup.txt"
    table = read_table(path, ["time", "vstart", "pass", "iin"])
    levels = read_levels(point / "levels.txt", ["t_step"])
    try:
        start, end = startup_window(table, levels)
    except measure.MeasureError as error:
        raise DatasheetError(f"{path}: {error}") from None
    current = measure.average(table["time"], table["iin"], start, end)

    # the bench's own figure, where the run printed it
    printed = read_figures(point).get("iin_avg_ua") if (point / "run.log").is_file() else None
    if printed is not None and not math.isclose(printed, current * 1e6, rel_tol=1e-6):
        raise DatasheetError(f"{path}: average input current {current * 1e6:.8g} uA, but the run printed iin_avg_ua = {printed:g}")
    return {"time": table["time"], "iin": table["iin"], "start": start, "end": end, "average": current,
            "source": source_text(point), "point": point.name}


# results table

def first_clause(text):
    """Text up to its first semicolon outside brackets."""
    depth = 0
    for index, character in enumerate(text):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if character == ";" and depth == 0:
            return text[:index].strip()
    return text.strip()


def held(value, row):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def worst_index(values, row):
    """Index of the value furthest toward failing: the least margin to either limit, the first of equals."""
    low, high = row.get("min", -math.inf), row.get("max", math.inf)
    margins = [min(value - low, high - value) for value in values]
    return margins.index(min(margins))


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        words = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        words = f"at least {row['min']:g}{unit}"
    else:
        words = f"at most {row['max']:g}{unit}"
    if "samples" in row:
        words += f"; {row['samples']} samples, " + (row["statistic"] if "statistic" in row else "each")
    return words


def typical_text(points, unit):
    """The tt value at the row's first point, with the point's settings."""
    for where, value, _, _ in points:
        if where == "tt" or where.startswith(("tt ", "tt,")):
            rest = where[2:].strip(" ,")
            return with_unit(value, unit) + (f" ({rest})" if rest else "")
    return "no tt point"


def source_of(row, points, run):
    """Where a row's figures come from: the model, or the cells of its bench's runs."""
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    folder = run / "spec" / bench
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    runs = [path for path in runs if (path / "cells.spice").is_file()]
    if runs:
        text = source_text(runs[0])
    elif points:
        text = {"configured": "as configured", "schematic": "schematic"}.get(points[0][3], points[0][3])
    else:
        return "not run"
    netlists = sorted({point[3] for point in points})
    if runs and netlists == ["configured"] and netlist_cells(runs[0])[1]:
        note(f"{row['name']}: values.csv says configured, but {runs[0] / 'cells.spice'} holds schematic cells")
    return text


def status_of(row, points, pending, report):
    name = row["name"]
    measured = bool(points)
    met = measured and all(held(value, row) for _, value, _, _ in points)
    if name in report and measured and (report[name] == "pass") != met:
        note(f"{name}: report.json says {report[name]}, the values against the limits say {'met' if met else 'missed'}")
    state = "met" if met else "missed" if measured else "not measured"
    if row.get("stretch"):
        return f"stretch: {state}"
    if name in pending:
        clause = first_clause(pending[name])
        return f"met, yet listed pending: {clause}" if met else f"pending: {clause}"
    return "met at every point" if met else state


def table_line(row, values, pending, report, run):
    points = values.get(row["name"], [])
    unit = row.get("unit", "")
    if points:
        worst = points[worst_index([value for _, value, _, _ in points], row)]
        typical, worst_value, where = typical_text(points, unit), with_unit(worst[1], unit), worst[0]
    else:
        typical, worst_value, where = "not measured", "not measured", ""
    cells = [row["name"], row.get("about", ""), limit_text(row), typical, worst_value, where,
             source_of(row, points, run), status_of(row, points, pending, report)]
    return "| " + " | ".join(cell.replace("|", "/") for cell in cells) + " |"


def results_table(run, config, pending, label):
    values = read_values(run / "spec" / "values.csv")
    report = read_report(run / "report.json")
    known = {row["name"] for row in config["rows"]}
    for name in values:
        if name not in known:
            raise DatasheetError(f"{run / 'spec' / 'values.csv'}: row {name} is not in the configuration")
    lines = [
        f"Generated by tools/datasheet.py from the run folder {shown(run)} ({label}); do not edit.",
        "",
        "# Results",
        "",
        "Every row of the specification and every row the project adds, as the sign-off run left them.",
        "Typical is the tt value at the row's first point; worst is the value nearest its limit over every point.",
        "Source names the netlists of the row's bench, from the cells of its runs: the core is drawn and",
        "extracted, the ring, clock drivers (clkgen) and pump are schematics, and the model rows come from",
        "the model bench. The run's values.csv calls a bench whose cells are all as configured (here the core",
        "alone, extracted) 'configured', and one that holds any cell from its schematic 'schematic'.",
        "The run keeps no value of a row when any of its runs gave none, so such a row reads 'not measured'",
        "even where its other points ran; its pending reason says where.",
    ]
    for origin, heading in (("specification", "Specification"), ("project", "The project's own rows")):
        lines += ["", f"## {heading}", "",
                  "| Row | About | Limit | Typical | Worst | Where | Source | Status |",
                  "|---|---|---|---|---|---|---|---|"]
        lines += [table_line(row, values, pending, report, run) for row in config["rows"] if row["origin"] == origin]
    return "\n".join(lines) + "\n"


BEGIN = "<!-- results table: generated by tools/datasheet.py, do not edit -->"
END = "<!-- end of the results table -->"


def insert_table(text, table, source):
    """The datasheet's text with the block between its two table markers replaced by table."""
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise DatasheetError(f"{source}: needs one line '{BEGIN}' and one line '{END}'")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    body = table.split("\n", 1)[1].lstrip("\n")
    body = "\n".join("#" + line if line.startswith("#") else line for line in body.splitlines())
    return f"{head}{BEGIN}\n{table.splitlines()[0]}\n\n{body}\n{END}{tail}"


# plots

def new_figure(rows, columns, height):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt.subplots(rows, columns, figsize=(8, height), squeeze=False)


def save(fig, path, source, label):
    """The footer, then the PNG at 100 dpi."""
    import matplotlib.pyplot as plt
    footer = textwrap.wrap(f"Data: {source}. Run: {label}.", FOOTER_WIDTH)
    height = fig.get_figheight()
    fig.tight_layout(rect=(0, (0.08 + 0.12 * len(footer)) / height, 1, 1))
    fig.text(0.01, 0.05 / height, "\n".join(footer), fontsize=7, color="0.3")
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    print(f"wrote {path}")


def plot_detectors(trips, rows, path, source, label):
    fig, axes = new_figure(1, 2, 4.2)
    for axis, (range_name, bench) in zip(axes[0], RANGES):
        for corner, entries in trips[range_name].items():
            temps, d1, d2 = np.array(entries).T
            colour = COLOURS.get(corner)
            axis.plot(temps, d1, "o-", color=colour, label=f"{corner} D1")
            axis.plot(temps, d2, "s--", color=colour, label=f"{corner} D2")

        # D1's limits
        for row in rows:
            if row["figure"] == f"{bench}.d1_trip_v" and "samples" not in row:
                for key in ("min", "max"):
                    if key in row:
                        axis.axhline(row[key], color="0.5", linestyle=":", linewidth=1)
                axis.text(0.02, 0.97, "dotted: D1's limits", transform=axis.transAxes, fontsize=7, va="top", color="0.4")
        axis.set_title(f"{range_name} range")
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel("rising trip of VSTART (V)")
        axis.grid(alpha=0.3)
    axes[0][1].legend(fontsize=7, ncol=3, loc="lower right")
    fig.suptitle("D1 and D2 rising trips against temperature", fontsize=10)
    save(fig, path, source, label)


def plot_mismatch(samples, path, source, label):
    fig, axes = new_figure(1, 2, 4.2)
    for axis, (range_name, _) in zip(axes[0], RANGES):
        drawn = samples[range_name]
        if not drawn:
            axis.text(0.5, 0.5, "no mismatch samples", transform=axis.transAxes, ha="center")
            continue
        every = np.concatenate([trips for _, trips in drawn.values()])
        bins = np.arange(every.min() - BIN / 2, every.max() + BIN, BIN)
        for corner, (temp, trips) in drawn.items():
            # the sample sigma, as the sign-off's sigma rows take it
            sigma = np.std(trips, ddof=1) if len(trips) > 1 else 0.0
            axis.hist(trips, bins=bins, alpha=0.5, color=COLOURS.get(corner),
                      label=f"{corner}, {temp:g} C: mean {trips.mean():.4f} V, sigma {sigma * 1e3:.1f} mV, {len(trips)} samples")
        axis.set_title(f"{range_name} range")
        axis.set_xlabel("D1 rising trip (V)")
        axis.set_ylabel("samples")
        axis.legend(fontsize=7, loc="upper center")
        axis.set_ylim(top=axis.get_ylim()[1] * 1.35)
    fig.suptitle("D1 rising trip over the mismatch samples", fontsize=10)
    save(fig, path, source, label)


def plot_coldstart(transistors, startups, model, path, source, label):
    fig, axes = new_figure(2, 1, 5.6)
    top, bottom = axes[0][0], axes[1][0]
    bottom.sharex(top)
    for name, table, d1_static, _ in transistors:
        colour = COLOURS.get(point_fields(name)[0])
        shown_time = table["time"] > 0
        top.plot(table["time"][shown_time] * 1e3, table["vstart"][shown_time], color=colour,
                 label=f"{point_text(name)}, transistors")
        top.axhline(d1_static, color=colour, linestyle=":", linewidth=1, label=f"static D1, {point_fields(name)[0]}")
        bottom.plot(table["time"][shown_time] * 1e3, table["pass"][shown_time], color=colour,
                    label=f"{point_text(name)}, transistors")
    for name, table, _, _ in startups:
        colour = COLOURS.get(point_fields(name)[0])
        shown_time = table["time"] > 0
        top.plot(table["time"][shown_time] * 1e3, table["vstart"][shown_time], ":", color=colour, linewidth=1.2,
                 label=f"{point_text(name)}, start-up bench")
        bottom.plot(table["time"][shown_time] * 1e3, table["pass"][shown_time], ":", color=colour, linewidth=1.2)
    # the model's PASS is a logic level: drawn at the pin's level, VSTART, while high
    for name, wave in model:
        colour = COLOURS.get(point_fields(name)[0])
        style = "--" if "0.3" in point_text(name) else "-."
        shown_time = wave["time_s"] > 0
        top.plot(wave["time_s"][shown_time] * 1e3, wave["vstart_v"][shown_time], style, color=colour,
                 label=f"{point_text(name)}, model")
        bottom.plot(wave["time_s"][shown_time] * 1e3, (wave["pass"] * wave["vstart_v"])[shown_time], style,
                    color=colour, label=f"{point_text(name)}, model")
    top.set_xscale("log")
    top.set_xlim(5e-3, 10)
    top.set_ylabel("VSTART (V)")
    bottom.set_ylabel("PASS (V)")
    bottom.set_xlabel("time from the start of the run (ms); VIN steps on at 0.01 ms")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    top.legend(fontsize=6, loc="upper left", ncol=2)
    top.set_title("Cold start from 0 V, high range: VSTART and PASS", fontsize=10)
    save(fig, path, source, label)


def running_average(time, values, width):
    """Time-weighted average over a sliding window, on an even grid."""
    integral = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(time))))
    grid = np.linspace(time[0] + width / 2, time[-1] - width / 2, 400)
    return grid, (np.interp(grid + width / 2, time, integral) - np.interp(grid - width / 2, time, integral)) / width


def plot_input_current(current, path, source, label):
    fig, axes = new_figure(2, 1, 5.6)
    top, bottom = axes[0][0], axes[1][0]
    time, iin = current["time"], current["iin"]
    start, end = current["start"], current["end"]

    # averages
    grid, smooth = running_average(time, iin, SMOOTHING)
    top.plot(grid * 1e3, smooth * 1e6, color="tab:blue", label=f"iin averaged over {SMOOTHING * 1e6:g} us")
    top.axvspan(start * 1e3, end * 1e3, color="tab:orange", alpha=0.08)
    top.plot([start * 1e3, end * 1e3], [current["average"] * 1e6] * 2, color="tab:orange", linewidth=2,
             label=f"average {current['average'] * 1e6:.3f} uA from {start * 1e3:.3f} to {end * 1e3:.3f} ms, the startup bench's window")
    top.set_ylim(0, max(2.5, 1.6 * smooth.max() * 1e6))
    top.set_xlabel("time from the start of the run (ms)")
    top.set_ylabel("input current (uA)")
    top.set_title(f"Input current while pumping, {point_text(current['point'])}", fontsize=10)

    # the last microseconds as simulated
    last = (time >= end - DETAIL) & (time <= end)
    bottom.plot((time[last] - end) * 1e6, iin[last] * 1e6, color="tab:blue", linewidth=0.8)
    bottom.axhline(current["average"] * 1e6, color="tab:orange", linewidth=1.5)
    bottom.set_xlabel("time before the window's end (us)")
    bottom.set_ylabel("input current (uA)")
    bottom.set_title(f"the window's last {DETAIL * 1e6:g} us as simulated", fontsize=9)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    top.legend(fontsize=7, loc="lower right")
    save(fig, path, source, label)


# command

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet plots and results table from a sign-off run folder.")
    parser.add_argument("--run", default=RUN, help=f"sign-off run folder (default {RUN})")
    parser.add_argument("--label", default="unlabelled run", help="the run's label for the footers and the table")
    parser.add_argument("--out", default=OUT, help=f"folder of the plots (default {OUT})")
    parser.add_argument("--table", help="results table to write (default OUT/results_table.md)")
    parser.add_argument("--config", default=CONFIG, help=f"sign-off configuration (default {CONFIG})")
    parser.add_argument("--pending", default=PENDING, help=f"pending list (default {PENDING})")
    parser.add_argument("--allow-missing-model", action="store_true", help="draw the cold start without the model's curves if it has not run")
    parser.add_argument("--no-plots", action="store_true", help="write the table alone")
    parser.add_argument("--datasheet", help="datasheet whose results table block is replaced, in place of --table")
    options = parser.parse_args(arguments)
    run, out = pathlib.Path(options.run), pathlib.Path(options.out)
    table_path = pathlib.Path(options.table) if options.table else out / "results_table.md"

    # read everything before writing anything
    try:
        if not run.is_dir():
            raise DatasheetError(f"{run}: no such run folder")
        config = read_config(options.config)
        pending = read_pending(pathlib.Path(options.pending), config["name"])
        table = results_table(run, config, pending, options.label)
        if options.datasheet:
            datasheet_path = pathlib.Path(options.datasheet)
            if not datasheet_path.is_file():
                raise DatasheetError(f"{datasheet_path}: no such datasheet")
            datasheet = insert_table(datasheet_path.read_text(), table, datasheet_path)
        if not options.no_plots:
            trips, samples = read_detectors(run, config["corners"])
            detector_source = source_text(points(run / "spec" / "detect_high")[0])
            transistors, model, model_missing = read_coldstarts(run, options.allow_missing_model)
            startups = read_startups(run)
            current = read_input_current(run)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2

    # plots
    out.mkdir(parents=True, exist_ok=True)
    if not options.no_plots:
        plot_detectors(trips, config["rows"], out / "detector_temperature.png",
                       f"{detector_source}, benches detect_low and detect_high", options.label)
        plot_mismatch(samples, out / "d1_mismatch.png",
                      f"{detector_source}, mismatch samples of detect_low and detect_high", options.label)
        coldstart_source = f"transistors, bench coldstart ({transistors[0][3]})"
        coldstart_source += "; model curves absent: this run has no model bench" if model_missing else "; dashed: model bench"
        coldstart_source += "; dotted: bench startup, no load, to PASS or its window's end"
        plot_coldstart(transistors, startups, model, out / "cold_start.png", coldstart_source, options.label)
        plot_input_current(current, out / "input_current.png", f"bench startup ({current['source']})", options.label)

    # table
    if options.datasheet:
        datasheet_path.write_text(datasheet)
        print(f"wrote {datasheet_path}")
        return 0
    table_path.parent.mkdir(parents=True, exist_ok=True)
    table_path.write_text(table)
    print(f"wrote {table_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
