#!/usr/bin/env python3
"""gm/ID tables of the kit devices that lizard-start uses"""

import argparse
import csv
import os
import pathlib
import subprocess
import sys
import tempfile

# device, channel width and length (um), why it is in the table
DEVICES = [
    ("nfet_01v8_lvt", 1.0, 0.35, "ring, clock drivers, pump"),
    ("pfet_01v8_lvt", 1.0, 0.35, "ring, clock drivers, pump"),
    ("nfet_01v8", 1.0, 0.5, "detector buffers, latch"),
    ("pfet_01v8", 1.0, 0.15, "logic, ring starving device"),
    ("pfet_01v8", 0.55, 0.18, "detector unit, stacked and off"),
    ("pfet_01v8", 1.0, 0.2, "pass-on switch"),
    ("pfet_01v8", 1.0, 1.0, "long-channel reference"),
    ("pfet_01v8", 1.0, 4.0, "long-channel reference"),
    ("pfet_01v8_hvt", 1.0, 1.0, "detector flavour candidate"),
]

# corner name, kit process section, temperature (C)
CORNERS = [("tt", "tt", 27), ("ss", "ss", 0), ("ff", "ff", 70)]

VDS_LEVELS = (0.3, 1.0)
VGS_STEP = 0.025
VGS_MAX = 1.2


def deck(device, width, length, process, temp, out_file):
    """Return an ngspice deck that sweeps VGS at each VDS level and writes one table."""
    polarity = -1.0 if device.startswith("p") else 1.0
    model = f"sky130_fd_pr__{device}"
    lib = os.path.join("$PDK_ROOT", "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    lib = os.path.expandvars(lib)
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    inner = f"m.xm1.msky130_fd_pr__{device}"
    lines = [
        f"gm/ID sweep {device} W={width} L={length}",
        f".lib {lib} {process}",
        f".temp {temp}",
        "vd d 0 0",
        "vg g 0 0",
        f"xm1 d g 0 0 {model} w={width} l={length} ad={area:.3f} as={area:.3f}"
        f" pd={perimeter:.3f} ps={perimeter:.3f}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save all @{inner}[gm] @{inner}[vth] @{inner}[id]",
    ]
    for vds in VDS_LEVELS:
        lines += [
            f"alter vd dc = {polarity * vds}",
            f"dc vg 0 {polarity * VGS_MAX} {polarity * VGS_STEP}",
            f"let idabs = abs(@{inner}[id])",
            f"let gmabs = abs(@{inner}[gm])",
            f"let vthabs = abs(@{inner}[vth])",
            f"wrdata {out_file}.{vds} idabs gmabs vthabs",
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


def sweep(device, width, length, corner, process, temp, workdir):
    """Run one device at one corner and return rows of the table."""
    base = os.path.join(workdir, f"{device}_{width}_{length}_{corner}")
    with open(base + ".sp", "w") as handle:
        handle.write(deck(device, width, length, process, temp, base + ".dat"))
    result = subprocess.run(["ngspice", "-b", base + ".sp"], capture_output=True, text=True)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError(f"ngspice failed on {device} W={width} L={length} at {corner}")
    rows = []
    for vds in VDS_LEVELS:
        _, data = read_wrdata(f"{base}.dat.{vds}")
        for vgs, current, gm, vth in data:
            current = max(current, 1e-30)
            rows.append({
                "corner": corner,
                "vds_v": vds,
                "vgs_v": round(abs(vgs), 4),
                "id_per_um_a": f"{current / width:.4e}",
                "gm_over_id_per_v": f"{gm / current:.3f}",
                "vth_v": f"{vth:.4f}",
            })
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="tables/gmid", help="folder for the tables")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    summary = []
    with tempfile.TemporaryDirectory() as workdir:
        for device, width, length, use in DEVICES:
            table = []
            for corner, process, temp in CORNERS:
                print(f"gmid: {device} W={width} L={length} at {corner}", flush=True)
                rows = sweep(device, width, length, corner, process, temp, workdir)
                table += rows
                at_zero = [r for r in rows if r["vgs_v"] == 0 and r["vds_v"] == VDS_LEVELS[-1]]
                at_low = [r for r in rows if r["vgs_v"] == 0 and r["vds_v"] == VDS_LEVELS[0]]
                summary.append({
                    "device": device,
                    "w_um": width,
                    "l_um": length,
                    "corner": corner,
                    "vth_v": at_zero[0]["vth_v"],
                    "ioff_per_um_vds_0v3_a": at_low[0]["id_per_um_a"],
                    "ioff_per_um_vds_1v0_a": at_zero[0]["id_per_um_a"],
                    "use": use,
                })
            stem = f"{device}_l{length:g}" if width == 1.0 else f"{device}_w{width:g}_l{length:g}"
            write(out / f"{stem}.csv", table, f"{device} W={width} um, L={length} um")
    write(out / "summary.csv", summary, "threshold and off-current per um at VGS = 0")
    print(f"gmid: wrote {len(DEVICES) + 1} tables in {out}")


def write(path, rows, what):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by tools/gmid.py (make gmid): {what}; do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


if __name__ == "__main__":
    main()
