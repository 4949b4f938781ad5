#!/usr/bin/env python3
"""gm/ID tables of the kit devices that lizard-start uses"""

import argparse
import csv
import math
import os
import pathlib
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

# device, channel width and length (um), why it is in the table
DEVICES = [
    ("nfet_01v8_lvt", 1.0, 0.35, "ring, clock drivers, pump"),
    ("pfet_01v8_lvt", 1.0, 0.35, "ring, clock drivers, pump"),
    ("nfet_01v8", 1.0, 0.5, "detector comparator and buffers, latch"),
    ("nfet_01v8", 0.42, 1.0, "detector comparator"),
    ("pfet_01v8", 1.0, 0.15, "logic, ring starving device"),
    ("pfet_01v8", 0.55, 0.18, "first-cut detector unit"),
    ("pfet_01v8", 1.0, 0.2, "pass-on switch"),
    ("pfet_01v8", 1.0, 1.0, "long-channel reference"),
    ("pfet_01v8", 1.0, 4.0, "long-channel reference"),
    ("pfet_01v8_hvt", 1.0, 1.0, "detector flavour candidate"),
    ("pfet_01v8", 0.42, 0.15, "detector unit candidate"),
    ("pfet_01v8", 0.42, 0.18, "detector unit candidate"),
    ("pfet_01v8", 0.42, 0.25, "detector unit candidate"),
    ("pfet_01v8", 0.55, 0.15, "detector unit candidate"),
    ("pfet_01v8", 0.55, 0.25, "detector unit candidate"),
    ("pfet_01v8", 1.0, 0.18, "detector unit candidate"),
    ("pfet_01v8", 1.0, 0.25, "detector unit candidate"),
    ("pfet_01v8", 2.0, 0.18, "detector unit candidate"),
    ("pfet_01v8_hvt", 0.42, 0.15, "detector unit candidate"),
    ("pfet_01v8_hvt", 1.0, 0.15, "detector unit candidate"),
]

# corner name, kit process section, temperature (C)
CORNERS = [("tt", "tt", 27), ("ss", "ss", 0), ("ss", "ss", 70), ("ff", "ff", 0), ("ff", "ff", 70)]

VDS_LEVELS = (0.3, 1.0)
VGS_STEP = 0.025
VGS_MAX = 1.2
BOLTZMANN_OVER_Q = 8.617333e-5


def instance(index, device, width, length, drain, gate):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"xm{index} {drain} {gate} 0 0 sky130_fd_pr__{device} w={width} l={length}"
            f" ad={area:.3f} as={area:.3f} pd={perimeter:.3f} ps={perimeter:.3f}")


def deck(process, temp, out_file):
    """Return an ngspice deck that sweeps VGS of every device at each VDS level.

    All devices of one polarity share a drain and a gate source, so one run (and one load of the
    kit's library) covers every device at one corner and temperature.
    """
    lib = os.path.expandvars(os.path.join("$PDK_ROOT", "sky130A", "libs.tech", "combined", "sky130.lib.spice"))
    lines = [
        f"gm/ID sweep at {process} {temp} C",
        f".lib {lib} {process}",
        f".temp {temp}",
        "vdp dp 0 0",
        "vgp gp 0 0",
        "vdn dn 0 0",
        "vgn gn 0 0",
    ]
    saves = []
    for index, (device, width, length, _) in enumerate(DEVICES):
        negative = device.startswith("p")
        lines.append(instance(index, device, width, length, "dp" if negative else "dn", "gp" if negative else "gn"))
        inner = f"m.xm{index}.msky130_fd_pr__{device}"
        saves += [f"@{inner}[gm]", f"@{inner}[vth]", f"@{inner}[id]"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saves)]
    for vds in VDS_LEVELS:
        lines += [f"alter vdp dc = {-vds}", f"alter vdn dc = {vds}"]
        for polarity, source in ((-1.0, "vgp"), (1.0, "vgn")):
            lines.append(f"dc {source} 0 {polarity * VGS_MAX} {polarity * VGS_STEP}")
            for index, (device, *_) in enumerate(DEVICES):
                if device.startswith("p") != (polarity < 0):
                    continue
                inner = f"m.xm{index}.msky130_fd_pr__{device}"
                lines += [
                    f"let idabs = abs(@{inner}[id])",
                    f"let gmabs = abs(@{inner}[gm])",
                    f"let vthabs = abs(@{inner}[vth])",
                    f"wrdata {out_file}.{index}.{vds} idabs gmabs vthabs",
                ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [[float(x) for x in line.split()] for line in handle if line.strip()]
    if not rows or len(header) != len(rows[0]):
        raise RuntimeError(f"{path}: no data or a garbled header")
    return header, rows


def sweep(corner, process, temp, workdir):
    """Run every device at one corner and temperature; return each device's rows."""
    base = os.path.join(workdir, f"{corner}_{temp}")
    with open(base + ".sp", "w") as handle:
        handle.write(deck(process, temp, base + ".dat"))
    print(f"gmid: sweeping every device at {corner}, {temp} C", flush=True)
    result = subprocess.run(["ngspice", "-b", base + ".sp"], capture_output=True, text=True)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError(f"ngspice failed at {corner}, {temp} C")
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    tables = []
    for index, (device, width, length, _) in enumerate(DEVICES):
        rows = []
        for vds in VDS_LEVELS:
            _, data = read_wrdata(f"{base}.dat.{index}.{vds}")
            for vgs, current, gm, vth in data:
                current = max(current, 1e-30)
                ratio = gm / current
                rows.append({
                    "corner": corner,
                    "temp_c": temp,
                    "vds_v": vds,
                    "vgs_v": round(abs(vgs), 4),
                    "id_per_um_a": f"{current / width:.4e}",
                    "gm_over_id_per_v": f"{ratio:.3f}",
                    "slope_factor": f"{1 / (ratio * thermal):.3f}" if ratio > 0 else "inf",
                    "vth_v": f"{vth:.4f}",
                })
        tables.append(rows)
    return tables


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="tables/gmid", help="folder for the tables")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # two ngspice runs at a time
    with tempfile.TemporaryDirectory() as workdir, ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(lambda corner: sweep(*corner, workdir), CORNERS))

    # one table a device, one summary
    summary = []
    for index, (device, width, length, use) in enumerate(DEVICES):
        table = []
        for (corner, _, temp), tables in zip(CORNERS, runs):
            rows = tables[index]
            table += rows
            at_zero = [r for r in rows if r["vgs_v"] == 0 and r["vds_v"] == VDS_LEVELS[-1]]
            at_low = [r for r in rows if r["vgs_v"] == 0 and r["vds_v"] == VDS_LEVELS[0]]
            summary.append({
                "device": device,
                "w_um": width,
                "l_um": length,
                "corner": corner,
                "temp_c": temp,
                "vth_v": at_zero[0]["vth_v"],
                "slope_factor_vgs_0": at_low[0]["slope_factor"],
                "ioff_per_um_vds_0v3_a": at_low[0]["id_per_um_a"],
                "ioff_per_um_vds_1v0_a": at_zero[0]["id_per_um_a"],
                "use": use,
            })
        stem = f"{device}_l{length:g}" if width == 1.0 else f"{device}_w{width:g}_l{length:g}"
        write(out / f"{stem}.csv", table, f"{device} W={width} um, L={length} um")
    write(out / "summary.csv", summary, "threshold, slope factor and off-current per um at VGS = 0")
    print(f"gmid: wrote {len(DEVICES) + 1} tables in {out}")


def write(path, rows, what):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by tools/gmid.py (make gmid): {what}; do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


if __name__ == "__main__":
    main()
