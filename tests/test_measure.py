"""Measure tests"""

import atexit
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

import numpy as np
import pytest
from pytest import approx

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MEASURE = ROOT / "tools" / "measure.py"

# keep tools/ free of compiled files
sys.dont_write_bytecode = True
sys.path.insert(0, str(MEASURE.parent))
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402
import measure  # noqa: E402

# binary raw cases are made here rather than committed
RAW = pathlib.Path(tempfile.mkdtemp(prefix="measure_raw_"))
atexit.register(shutil.rmtree, RAW, ignore_errors=True)
make_cases.make_raw_cases(RAW)


def case_dir(case):
    """Folder of a case: the committed tree, or the raw cases made for this run."""
    return (RAW if case.startswith("vmax/") else CASES) / case


def figures(capsys, kind, case):
    """Figures printed by the command for one case, each line checked as 'name = number'."""
    code = measure.main([kind, "--dir", str(case_dir(case))])
    out, err = capsys.readouterr()
    assert code == 0, err
    values = {}
    for line in out.splitlines():
        name, equals, number = line.split()
        assert equals == "=" and name not in values
        values[name] = float(number)
    return values


# crossings

def test_crossings_keep_their_direction():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([-1.0, 3.0, -1.0, -2.0])
    assert measure.crossings(x, y, 1) == approx([0.25])
    assert measure.crossings(x, y, -1) == approx([1.75])


# clock state levels

def test_state_levels_are_the_plateaus():
    time = np.array([0, 1.8, 2.2, 3.8, 4.2, 5.8, 6.2, 8.0]) * 1e-6
    signal = np.array([0, 0, 0.3, 0.3, 0, 0, 0.3, 0.3])
    assert measure.state_levels(time, signal) == approx((0.0, 0.3))


def test_state_levels_ignore_a_short_kick_past_a_rail():
    time = np.array([0, 1.8, 2.2, 3.8, 4.2, 4.25, 4.3, 4.35, 5.8, 6.2, 8.0]) * 1e-6
    signal = np.array([0, 0, 0.3, 0.3, 0, -0.05, -0.05, 0, 0, 0.3, 0.3])
    low, high = measure.state_levels(time, signal)
    assert (low, high) == approx((0.0, 0.3))
    # each of the two rises and the fall takes 0.4 us, so 10 to 90% is 0.32 us; a 10% level taken
    # from the -0.05 V dip would be reached only inside the kick, after the fall has ended
    edges = measure.edge_times(time, signal, low, high)
    assert edges == approx([0.32e-6, 0.32e-6, 0.32e-6])


def test_state_levels_unequal_plateaus_in_both_orders():
    time = np.array([0, 1.0, 1.2, 5.0, 5.2, 6.0]) * 1e-6
    high_long = np.array([0.01, 0.01, 0.29, 0.29, 0.01, 0.01])
    low_long = 0.3 - high_long
    assert measure.state_levels(time, high_long) == approx((0.01, 0.29))
    assert measure.state_levels(time, low_long) == approx((0.01, 0.29))


def test_state_levels_of_a_flat_signal_fail():
    time = np.linspace(0, 1e-6, 5)
    with pytest.raises(measure.MeasureError, match="one side"):
        measure.state_levels(time, np.full(5, 0.3))


# known answers

def test_detect(capsys):
    # the rising sweep holds 3.1 nA at 0.2 V, 2.2 nA at 0.5 V, 5 nA inside the 25 mV margin and 40 nA above the trip
    assert figures(capsys, "detect", "detect/normal") == approx({
        "d1_trip_v": 0.6123,
        "d2_trip_v": 0.6847,
        "d2_gap_v": 0.0724,
        "i_below_na": 3.1,
        "d1_fall_v": 0.5791,
        "d1_hyst_v": 0.0332,
    }, rel=1e-6)


def test_detect_release_above_the_trip(capsys):
    # the falling trip 37.7 mV above the rising one counts as far off as one below it
    values = figures(capsys, "detect", "detect/early_release")
    assert values["d1_fall_v"] == approx(0.65, rel=1e-6)
    assert values["d1_hyst_v"] == approx(0.0377, rel=1e-6)


def test_detect_with_swapped_bumps_and_negative_gap(capsys):
    assert figures(capsys, "detect", "detect/swapped") == approx({
        "d1_trip_v": 0.6123,
        "d2_trip_v": 0.5901,
        "d2_gap_v": -0.0222,
        "i_below_na": 3.1,
    }, rel=1e-6)


@pytest.mark.parametrize("case, d1_static_v, early_pass", [("startup/normal", 0.45, 0), ("startup/swapped", 0.52, 1)])
def test_startup(capsys, case, d1_static_v, early_pass):
    # CK swings 0.28 V and CKB 0.26 V over the last periods in one case, the other way round in the other,
    # and the smaller one swings 0.30 V earlier in the window; the slow 0.8 us edge is on CKB in one
    # case and on CK in the other, in a 4 us period
    assert figures(capsys, "startup", case) == approx({
        "osc_hz": 250e3,
        "ck_swing_v": 0.26,
        "charge_v_per_ms": 5.0,
        "iin_avg_ua": (3 * 45 + 2 * 0.5 + 1 * 43.2) / 88.7,
        "early_pass": early_pass,
        "ck_edge_pct": 20.0,
        "vboost_v": 0.55,
        "osc_vin_hz": 200e3,
    }, rel=1e-6)


def test_startup_without_pass_runs_to_the_end(capsys):
    assert figures(capsys, "startup", "startup/no_pass") == approx({
        "osc_hz": 250e3,
        "ck_swing_v": 0.26,
        "charge_v_per_ms": 0.25 / 0.105,
        "iin_avg_ua": (3 * 45 + 2 * 0.5 + 1 * 43.5 + 5.5 * 0.5 + 10 * 15.5) / 105,
        "early_pass": 0,
        "ck_edge_pct": 20.0,
        "vboost_v": 0.55,
        "osc_vin_hz": 200e3,
    }, rel=1e-6)


PASSON_BASE = {"t_pass_us": 11.37, "d2_dynamic_v": 0.6637}


@pytest.mark.parametrize("case, expected", [
    ("passon/normal", {"early_pass": 0, "restarted": 1, "d1_release_v": 0.6013, "vout_kick_v": 0.0382, "d2_lag_v": 0.0137}),
    ("passon/stuck", {"early_pass": 1, "restarted": 0, "d1_release_v": 0.6013, "vout_kick_v": 0.008}),
    ("passon/stays_high", {"early_pass": 0, "restarted": 0, "d2_lag_v": 0.0137}),
])
def test_passon(capsys, case, expected):
    # a restart, an early PASS with no ring after the fall, and a PASS that never falls
    assert figures(capsys, "passon", case) == approx({**PASSON_BASE, **expected}, rel=1e-6)


@pytest.mark.parametrize("case, node, moment", [("vmax/normal", "v(xip.vstart)", "3e-06"), ("vmax/swapped", "v(xip.xcore.sense)", "5e-06")])
def test_vmax(capsys, case, node, moment):
    assert figures(capsys, "vmax", case) == approx({"vmax_v": 1.234}, rel=1e-6)
    measure.main(["vmax", "--dir", str(case_dir(case))])
    assert f"{node} at {moment} s" in capsys.readouterr().err


@pytest.mark.parametrize("case, early_pass", [("coldstart/normal", 0), ("coldstart/early", 1)])
def test_coldstart(capsys, case, early_pass):
    assert figures(capsys, "coldstart", case) == approx({"t_pass_ms": 2.2457, "early_pass": early_pass}, rel=1e-6)


def test_disabled(capsys):
    assert figures(capsys, "disabled", "disabled/normal") == approx({"iin_na": 14.0, "vstart_droop_mv": 6.5}, rel=1e-6)


@pytest.mark.parametrize("case, delay", [("release/normal", 6.43), ("release/low_d1", 1.43)])
def test_release(capsys, case, delay):
    # a lower D1 is crossed later, so PASS clears sooner after it
    assert figures(capsys, "release", case) == approx({"pass_clear_us": delay}, rel=1e-6)


def test_leakage(capsys):
    assert figures(capsys, "leakage", "leakage/normal") == approx({"leak_na": 4.5}, rel=1e-6)


@pytest.mark.parametrize("case, held", [("handover/normal", 1), ("handover/dropped", 0)])
def test_handover(capsys, case, held):
    assert figures(capsys, "handover", case) == {"pass_held": held}


@pytest.mark.parametrize("case, expected", [
    ("collapse/normal", {"restarted": 1, "release_over_vin_v": approx(0.1)}),
    ("collapse/no_ring", {"restarted": 0, "release_over_vin_v": approx(0.1)}),
    ("collapse/rises_again", {"restarted": 0, "release_over_vin_v": approx(0.1)}),
    ("collapse/held", {"restarted": 0}),
])
def test_collapse(capsys, case, expected):
    assert figures(capsys, "collapse", case) == expected


# command runs

FAILURES = [
    ("detect", "detect/inverted", "d1 never crosses VSENSE/2 upward"),
    ("detect", "detect/current_sign", "isense is never positive"),
    ("detect", "detect/no_trip", "d2 never crosses VSENSE/2 upward"),
    ("detect", "detect/fall_rising", "not strictly decreasing"),
    ("detect", "detect/empty", "empty file"),
    ("detect", "detect/short_row", "line 21 has 3 fields"),
    ("detect", "detect/nan", "line 31 holds NaN"),
    ("detect", "detect/unsorted", "not strictly increasing at line 52"),
    ("startup", "startup/no_oscillation", "fewer than 3"),
    ("startup", "startup/current_sign", "iin averages to zero or less"),
    ("startup", "startup/no_level", "no level t_step"),
    ("startup", "startup/flat_clock", "ckb has no samples on one side of its mid-range"),
    ("passon", "passon/no_load", "before VOUT reaches 90% of VSTART"),
    ("passon", "passon/already_high", "PASS is already high"),
    ("passon", "passon/garbled_level", "line 2 is not 'name value'"),
    ("vmax", "vmax/no_nodes", "holds no node of the IP"),
    ("vmax", "vmax/garbled", "garbled variable line"),
    ("vmax", "vmax/truncated", "bytes of data, expected"),
    ("coldstart", "coldstart/never_rises", "PASS never rises"),
    ("coldstart", "coldstart/no_load", "the load was not connected"),
    ("disabled", "disabled/few_points", "fewer than 2 points"),
    ("handover", "handover/no_level", "no level t_connect"),
    ("release", "release/never_clears", "PASS never clears"),
    ("release", "release/above_d1", "never falls through the static D1"),
    ("leakage", "leakage/not_passed", "PASS is not high at 0.00025 s"),
    ("leakage", "leakage/few_points", "fewer than 2 points"),
    ("collapse", "collapse/no_level", "no level d1_static_v"),
    ("collapse", "collapse/not_held", "the hand-over did not hold"),
]
COLUMNS = {"detect": "isense", "startup": "ckb", "passon": "osc", "coldstart": "vout", "disabled": "iin", "handover": "pass",
           "release": "pass", "leakage": "icore", "collapse": "osc"}
for kind in [kind for kind in measure.KINDS if kind != "vmax"]:
    FAILURES.append((kind, f"{kind}/garbled", "line 10 holds a field that is not a number"))
    message = f"no column '{COLUMNS[kind]}'" if kind in COLUMNS else "first column is 'time_'"
    FAILURES.append((kind, f"{kind}/no_column", message))

MISSING = [
    ("detect", "detect_rise.txt"),
    ("startup", "startup.txt"),
    ("startup", "levels.txt"),
    ("passon", "passon.txt"),
    ("passon", "levels.txt"),
    ("vmax", "nodes.raw"),
    ("coldstart", "coldstart.txt"),
    ("coldstart", "levels.txt"),
    ("disabled", "disabled.txt"),
    ("disabled", "levels.txt"),
    ("handover", "handover.txt"),
    ("handover", "levels.txt"),
    ("release", "release.txt"),
    ("release", "levels.txt"),
    ("leakage", "leakage.txt"),
    ("leakage", "levels.txt"),
    ("collapse", "collapse.txt"),
    ("collapse", "levels.txt"),
]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Results of every command run below, started together because each one pays for a numpy import."""
    commands = {}
    for kind, case, _ in FAILURES:
        commands[case] = ([MEASURE, kind, "--dir", case_dir(case)], {})
    for kind, missing in MISSING:
        folder = tmp_path_factory.mktemp(kind)
        shutil.copytree(case_dir(f"{kind}/normal"), folder, dirs_exist_ok=True)
        (folder / missing).unlink()
        commands[f"{kind} without {missing}"] = ([MEASURE, kind, "--dir", folder], {})
    commands["no folder"] = ([MEASURE, "disabled"], {})
    commands["second kind fails"] = ([MEASURE, "disabled", "detect", "--dir", CASES / "disabled/normal"], {})
    commands["folder from the environment"] = ([MEASURE, "disabled"], {"SIGNOFF_DIR": str(CASES / "disabled/normal")})
    generated = tmp_path_factory.mktemp("cases")
    commands["generator"] = ([CASES / "make_cases.py", generated], {})

    # start all, then collect
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    environment["OPENBLAS_NUM_THREADS"] = "1"
    processes = {}
    for name, (arguments, extra) in commands.items():
        processes[name] = subprocess.Popen(
            [sys.executable, *map(str, arguments)], cwd=ROOT, env={**environment, **extra},
            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    results = {}
    for name, process in processes.items():
        out, err = process.communicate(timeout=120)
        results[name] = (process.returncode, out, err)
    results["generated"] = generated
    return results


@pytest.mark.parametrize("kind, case, message", FAILURES, ids=[case for _, case, _ in FAILURES])
def test_bad_case_fails(runs, kind, case, message):
    code, out, err = runs[case]
    assert (code, out) == (2, "")
    assert f"measure {kind}: " in err and message in err


@pytest.mark.parametrize("kind, missing", MISSING, ids=[f"{kind}-{missing}" for kind, missing in MISSING])
def test_missing_file_fails(runs, kind, missing):
    code, out, err = runs[f"{kind} without {missing}"]
    assert (code, out) == (2, "")
    assert f"{missing}: no such file" in err


def test_no_folder_fails(runs):
    code, out, err = runs["no folder"]
    assert (code, out) == (2, "")
    assert "SIGNOFF_DIR is not set" in err


def test_failing_second_kind_prints_nothing(runs):
    code, out, err = runs["second kind fails"]
    assert (code, out) == (2, "")
    assert "detect_rise.txt: no such file" in err


def test_folder_from_the_environment(runs):
    code, out, err = runs["folder from the environment"]
    assert (code, out) == (0, "iin_na = 14\nvstart_droop_mv = 6.5\n")


def test_cases_match_their_generator(runs):
    code, out, err = runs["generator"]
    assert code == 0, err
    generated = runs["generated"]
    committed = sorted(path.relative_to(CASES) for path in CASES.rglob("*") if path.is_file() and path.suffix not in (".py", ".pyc"))
    assert committed == sorted(path.relative_to(generated) for path in generated.rglob("*") if path.is_file())
    for path in committed:
        assert (CASES / path).read_bytes() == (generated / path).read_bytes(), path
