"""lizard-start model bench

Run by the sign-off as a command bench at each corner. It simulates the blocks the model needs
through the sign-off's header and netlist (the core's static trips, the pump on the real clock
at three held output levels, the capacitance of COUT and of one pump stage), writes the model's
parameter file, runs the Verilator model from it and prints t_pass_ms and charge_err_pct, with
the block figures they rest on. Any block run that fails, or a figure it does not print, fails
the bench.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
MODEL = ROOT / "build" / "model" / "Vlizard_start_tb"
LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def printed(text, names, source):
    """The 'name = number' lines of text for each of names; a name not printed is an error."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{source}: {match.group(1)} is '{match.group(2)}', not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no line for {', '.join(missing)}")
    return found


def thevenin(v_low, i_low, v_high, i_high):
    """Open-circuit voltage and output resistance of the line through two held points."""
    if v_high <= v_low:
        raise BenchError(f"hold points out of order: {v_low:g} V and {v_high:g} V")
    if i_low <= i_high:
        raise BenchError(f"the pump's current does not fall with its output: {i_low:g} A at {v_low:g} V, {i_high:g} A at {v_high:g} V")
    rout = (v_high - v_low) / (i_low - i_high)
    return v_high + i_high * rout, rout


def charge_error_pct(model, transistors):
    """The model's current against the transistors', in percent of the transistors'."""
    if transistors <= 0:
        raise BenchError(f"the transistors' pump current at half the trigger is {transistors:g} A, not positive")
    return 100 * abs(model - transistors) / transistors


def cout_lines(top):
    """COUT's capacitor instances from the top level, each across vstart and VSS."""
    lines = [line for line in top.read_text().splitlines() if re.match(r"^XCout\d+\s+vstart\s+VSS\s", line)]
    if not lines:
        raise BenchError(f"{top}: no COUT instance (XCoutN vstart VSS ...)")
    return lines


def subckt_lines(text, name, source):
    """The lines of one .subckt in a netlist, without its .subckt and .ends lines."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"^\.subckt\s+{re.escape(name)}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise BenchError(f"{source}: {len(starts)} definitions of .subckt {name}, expected one")
    for index in range(starts[0] + 1, len(lines)):
        if re.match(r"^\.ends\b", lines[index], re.IGNORECASE):
            return lines[starts[0] + 1:index]
    raise BenchError(f"{source}: .subckt {name} has no .ends")


def pump_stages(text, source):
    """Number of pump_stage instances in the pump."""
    count = sum(1 for line in subckt_lines(text, "pump", source)
                if re.match(r"^x\S+\s.*\spump_stage\s*$", line, re.IGNORECASE))
    if count == 0:
        raise BenchError(f"{source}: the pump has no pump_stage instance")
    return count


def stage_capacitors(text, source):
    """The pump stage's MIM capacitors, each rewritten across the nodes 'ramp' and 0."""
    lines = []
    for line in subckt_lines(text, "pump_stage", source):
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower().startswith("x") and "cap_mim" in fields[3]:
            lines.append(" ".join([fields[0], "ramp", "0"] + fields[3:]))
    if not lines:
        raise BenchError(f"{source}: the pump stage has no MIM capacitor")
    return lines


def capacitance_deck(lines):
    """A deck that ramps the node 'ramp' at 1 V/us across the given capacitors and prints c_f."""
    caps = "\n".join(lines)
    return f"""Vramp ramp 0 pwl(0 0 1u 1)
{caps}
.control
set num_threads=1
tran 1n 1u
meas tran i_ramp avg i(vramp) from=0.2u to=0.8u
let c_f = -i_ramp/1e6
echo "c_f = $&c_f"
.endc
.end
"""


def ngspice(name, body, directory, header, netlist):
    """Run one deck with the sign-off's header and netlist; its log, or an error if it failed."""
    deck = directory / f"{name}.sp"
    deck.write_text(f"* lizard-start model bench: {name}\n.include {header}\n.include {netlist}\n" + body)
    log = directory / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}; see {log}")
    return result.stdout


def deck_text(name, params=""):
    """A block deck of model/decks, whole, after the given .param lines."""
    text = (DECKS / f"{name}.sp").read_text()
    return params + text


def run(directory, header, netlist, vdd):
    trips = printed(ngspice("trips", deck_text("trips"), directory, header, netlist),
                    ["d1_rise_high_v", "d2_high_v", "d1_fall_high_v", "d1_rise_low_v", "d2_low_v",
                     "d1_fall_low_v", "i_detect_a"], "trips")

    # pump: the line through D2/4 and D2, checked at D2/2
    d2 = trips["d2_high_v"]
    v_low, v_middle, v_high = d2 / 4, d2 / 2, d2
    params = f".param v_low={v_low:.6g} v_middle={v_middle:.6g} v_high={v_high:.6g}\n"
    pump = printed(ngspice("pump_points", deck_text("pump_points", params), directory, header, netlist),
                   ["f_osc_hz", "f_vin_hz", "t_boost_s", "i_low_a", "i_middle_a", "i_high_a"], "pump_points")
    voc, rout = thevenin(v_low, pump["i_low_a"], v_high, pump["i_high_a"])

    # COUT, and the pump's flying capacitance per stage, from a 1 V/us ramp
    cout_caps = [re.sub(r"\bvstart\s+VSS\b", "ramp 0", line) for line in cout_lines(ROOT / "design" / "lizard_start.sp")]
    cout = printed(ngspice("cout", capacitance_deck(cout_caps), directory, header, netlist), ["c_f"], "cout")
    cells = pathlib.Path(netlist).read_text()
    stage = printed(ngspice("stage_caps", capacitance_deck(stage_capacitors(cells, netlist)), directory, header, netlist),
                    ["c_f"], "stage_caps")

    parameters = {
        "f_osc_hz": pump["f_osc_hz"],
        "f_vin_hz": pump["f_vin_hz"],
        "t_boost_s": pump["t_boost_s"],
        "pump_voc_v": voc,
        "pump_rout_ohm": rout,
        "pump_stages": pump_stages(cells, netlist),
        "pump_stage_c_f": stage["c_f"],
        "vin_v": vdd,
        "c_out_f": cout["c_f"],
        **{name: trips[name] for name in ("i_detect_a", "d1_rise_high_v", "d1_fall_high_v", "d2_high_v",
                                           "d1_rise_low_v", "d1_fall_low_v", "d2_low_v")},
    }
    (directory / "model_params.txt").write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))

    # the model
    if not MODEL.is_file():
        raise BenchError(f"{MODEL} is not built: run 'make model' first")
    result = subprocess.run([str(MODEL)], cwd=directory, capture_output=True, text=True)
    (directory / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model exited with {result.returncode}; see {directory / 'model.log'}")
    model = printed(result.stdout, ["t_pass_ms", "pump_half_na"], "model")

    return [
        ("f_osc_hz", pump["f_osc_hz"]),
        ("pump_voc_v", voc),
        ("pump_rout_mohm", rout / 1e6),
        ("i_half_na", pump["i_middle_a"] * 1e9),
        ("model_half_na", model["pump_half_na"]),
        ("t_pass_ms", model["t_pass_ms"]),
        ("charge_err_pct", charge_error_pct(model["pump_half_na"] * 1e-9, pump["i_middle_a"])),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
        missing = [name for name in names if name not in os.environ]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set: the sign-off runs this bench")
        figures = run(pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                      os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
