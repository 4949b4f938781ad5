"""Datasheet tests"""

import pathlib
import shutil
import sys

import numpy as np
import pytest
from pytest import approx

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet"
RUN = CASE / "run"
CONFIG = CASE / "signoff" / "case.toml"
PENDING = CASE / "signoff" / "pending"

# keep tools/ free of compiled files
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402


@pytest.fixture
def config():
    return datasheet.read_config(CONFIG)


@pytest.fixture
def run(tmp_path):
    """A copy of the case's run folder, to break."""
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


def table_args(run_folder, out):
    return ["--run", str(run_folder), "--config", str(CONFIG), "--pending", str(PENDING), "--out", str(out),
            "--label", "case label"]


# run folders

@pytest.mark.parametrize("name, corner, fields", [
    ("tt", "tt", {}),
    ("ss_temp_70", "ss", {"temp": "70"}),
    ("ff_temp_0_vdd_0.4", "ff", {"temp": "0", "vdd": "0.4"}),
    ("tt_sample_12", "tt", {"sample": "12"}),
])
def test_point_fields(name, corner, fields):
    assert datasheet.point_fields(name) == (corner, fields)


def test_point_text():
    assert datasheet.point_text("ss_temp_70_vdd_0.3") == "ss, VIN 0.30 V, 70 C"


def test_point_fields_of_a_stray_name_fail():
    with pytest.raises(DatasheetError, match="not a run folder name"):
        datasheet.point_fields("tt_temp")


def test_figures_from_the_post_and_from_the_deck():
    assert datasheet.read_figures(RUN / "spec" / "detect_low" / "tt_temp_0") == approx(
        {"d1_trip_v": 0.58, "d2_trip_v": 0.62, "d2_gap_v": 0.04, "i_below_na": 0.04})
    # ngspice's meas lines in run.log, padded before the equals sign
    assert datasheet.read_figures(RUN / "spec" / "detect_low" / "tt") == approx(
        {"d1_trip_v": 0.60, "d2_trip_v": 0.65, "d2_gap_v": 0.05, "i_below_na": 0.04})


def test_garbled_figure_fails(run):
    log = run / "spec" / "detect_low" / "tt_temp_0" / "post.log"
    log.write_text(log.read_text().replace("d1_trip_v = 0.58", "d1_trip_v = 0.5x8"))
    with pytest.raises(DatasheetError, match=r"post.log: line 2: '0.5x8' is not a number"):
        datasheet.read_figures(log.parent)


def test_figure_printed_twice_with_two_values_fails(run):
    log = run / "spec" / "detect_low" / "tt_temp_0" / "post.log"
    log.write_text(log.read_text() + "d1_trip_v = 0.59\n")
    with pytest.raises(DatasheetError, match="d1_trip_v printed twice"):
        datasheet.read_figures(log.parent)


def test_missing_run_log_fails(run):
    (run / "spec" / "detect_low" / "tt_temp_0" / "run.log").unlink()
    with pytest.raises(DatasheetError, match=r"tt_temp_0/run.log: no such file"):
        datasheet.read_figures(run / "spec" / "detect_low" / "tt_temp_0")


def test_missing_figure_names_the_folder(run, config):
    log = run / "spec" / "detect_low" / "ss_temp_0" / "post.log"
    log.write_text(log.read_text().replace("d2_trip_v", "d2_trip"))
    with pytest.raises(DatasheetError, match=r"ss_temp_0: no line 'd2_trip_v = number'"):
        datasheet.read_detectors(run, config["corners"])


@pytest.mark.parametrize("name, temp", [("tt", 27), ("tt_temp_0", 0), ("tt_temp_70", 70), ("ss_temp_0", 0)])
def test_temperature(config, name, temp):
    # a folder without a temperature in its name runs at its corner's own
    assert datasheet.temperature(RUN / "spec" / "detect_low" / name, config["corners"]) == temp


def test_temperature_against_the_deck_fails(run, config):
    deck = run / "spec" / "detect_low" / "tt" / "run.sp"
    deck.write_text(deck.read_text().replace(".temp 27", ".temp 70"))
    with pytest.raises(DatasheetError, match=r"tt/run.sp: .temp 70, but the folder's name and corner give 27 C"):
        datasheet.temperature(deck.parent, config["corners"])


def test_source_of_a_run():
    assert datasheet.source_text(RUN / "spec" / "detect_low" / "tt") == "extracted core"
    assert datasheet.source_text(RUN / "spec" / "startup" / "tt_vdd_0.3") == "schematic ring; extracted core"


# detectors

def test_detectors(config):
    trips, samples = datasheet.read_detectors(RUN, config["corners"])
    # sorted by temperature, the samples left out
    assert np.array(trips["low"]["tt"]) == approx(np.array([(0, 0.58, 0.62), (27, 0.60, 0.65), (70, 0.66, 0.72)]))
    assert np.array(trips["low"]["ss"]) == approx(np.array([(0, 0.55, 0.60)]))
    assert sorted(trips["high"]) == ["ff", "tt"]
    assert np.array(trips["high"]["tt"]) == approx(np.array([(27, 1.10, 1.20)]))
    assert np.array(trips["high"]["ff"]) == approx(np.array([(70, 1.30, 1.41)]))
    assert samples["low"] == {}
    assert sorted(samples["high"]) == ["ss", "tt"]
    assert samples["high"]["tt"][0] == 27 and samples["high"]["ss"][0] == 0
    assert samples["high"]["tt"][1] == approx([1.10, 1.12, 1.15])
    assert samples["high"]["ss"][1] == approx([1.05, 1.08])


def test_sample_sigma_is_the_sample_sigma(config):
    # 1.10, 1.12 and 1.15 V: deviations -23.3, -3.3 and 26.7 mV, squares summing to 1266.7 mV^2 over 2
    trips = datasheet.read_detectors(RUN, config["corners"])[1]["high"]["tt"][1]
    assert np.std(trips, ddof=1) == approx(0.025166, rel=1e-4)


def test_missing_detector_folder_fails(run, config):
    shutil.rmtree(run / "spec" / "detect_high")
    with pytest.raises(DatasheetError, match=r"spec/detect_high: no such folder"):
        datasheet.read_detectors(run, config["corners"])


# cold start and the model

def test_coldstart_with_the_model(capsys):
    transistors, model, missing = datasheet.read_coldstarts(RUN, allow_missing_model=False)
    assert not missing
    (name, table, d1_static, source), = transistors
    assert (name, d1_static, source) == ("tt_vdd_0.3", 1.1, "schematic ring; extracted core")
    assert table["vstart"][[0, 4, 8, 10]] == approx([0.0, 0.6, 1.2, 1.2])
    assert table["pass"][[7, 8]] == approx([0.0, 1.2])
    (name, wave), = model
    assert name == "tt_vdd_0.3"
    # two rows at the step, as an event-driven model writes them
    assert wave["time_s"] == approx([0, 1e-5, 4.2e-5, 4.3e-5, 5e-5])
    assert wave["vstart_v"] == approx([0, 0.3, 1.25, 1.25, 1.2])
    assert wave["pass"] == approx([0, 0, 0, 1, 1])
    assert capsys.readouterr().err == ""


def test_missing_model_fails_without_the_flag(run):
    shutil.rmtree(run / "spec" / "model")
    with pytest.raises(DatasheetError, match=r"spec/model: no such folder: the model bench has not run \(--allow-missing-model"):
        datasheet.read_coldstarts(run, allow_missing_model=False)


def test_missing_model_is_said_with_the_flag(run, capsys):
    shutil.rmtree(run / "spec" / "model")
    transistors, model, missing = datasheet.read_coldstarts(run, allow_missing_model=True)
    assert (len(transistors), model, missing) == (1, [], True)
    assert "the model bench has not run; the cold start is drawn with the transistor curves alone" in capsys.readouterr().err


MODEL_FAULTS = [
    ("time_s vstart_v\n0 0\n1e-5 1\n", "no column 'pass' in header"),
    ("vstart_v time_s pass\n0 0 0\n1 1e-5 0\n", "first column is 'vstart_v', expected 'time_s'"),
    ("time_s vstart_v pass\n0 0 0\n1e-5 0.3x 0\n", "line 3 holds a field that is not a number"),
    ("time_s vstart_v pass\n0 0 0\n2e-5 0.3 0\n1e-5 0.4 0\n", "time_s is not strictly increasing at line 4"),
    ("time_s vstart_v pass\n0 0 0\n1e-5 0.3\n", "line 3 has 2 fields, the header has 3"),
    ("time_s vstart_v pass\n0 0 0\n1e-5 nan 0\n", "line 3 holds NaN"),
    ("time_s vstart_v pass\n0 0 0\n", "fewer than 2 rows"),
    ("", "empty file"),
]


@pytest.mark.parametrize("text, message", MODEL_FAULTS, ids=[message for _, message in MODEL_FAULTS])
def test_bad_model_wave_fails(tmp_path, text, message):
    path = tmp_path / "model_wave.txt"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=f"model_wave.txt: {message}"):
        datasheet.read_model_wave(path)


def test_model_folder_without_its_wave_fails(run):
    (run / "spec" / "model" / "tt_vdd_0.3" / "model_wave.txt").unlink()
    with pytest.raises(DatasheetError, match=r"tt_vdd_0.3/model_wave.txt: no such file"):
        datasheet.read_coldstarts(run, allow_missing_model=True)


def test_garbled_coldstart_fails(run):
    path = run / "spec" / "coldstart" / "tt_vdd_0.3" / "coldstart.txt"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match=r"coldstart.txt: line 4 holds a field that is not a number"):
        datasheet.read_coldstarts(run, allow_missing_model=False)


def test_coldstart_without_its_column_fails(run):
    path = run / "spec" / "coldstart" / "tt_vdd_0.3" / "coldstart.txt"
    path.write_text(path.read_text().replace(" pass ", " pas  ", 1))
    with pytest.raises(DatasheetError, match=r"coldstart.txt: no column 'pass'"):
        datasheet.read_coldstarts(run, allow_missing_model=False)


# input current

def test_input_current_over_the_benchs_window():
    # 1 uA from the step at 10 us, 3 uA from 30 us, PASS at 60 us, 100 uA after it: 2.22 uA
    current = datasheet.read_input_current(RUN)
    assert (current["start"], current["end"]) == approx((10e-6, 60e-6), rel=1e-9)
    assert current["average"] == approx(2.22e-6, rel=1e-9)
    assert current["source"] == "schematic ring; extracted core"


def test_input_current_against_the_printed_figure_fails(run):
    post = run / "spec" / "startup" / "tt_vdd_0.3" / "post.log"
    post.write_text(post.read_text().replace("iin_avg_ua = 2.22", "iin_avg_ua = 4.44"))
    with pytest.raises(DatasheetError, match=r"average input current 2.22 uA, but the run printed iin_avg_ua = 4.44"):
        datasheet.read_input_current(run)


@pytest.mark.parametrize("missing", ["startup.txt", "levels.txt"])
def test_input_current_without_its_file_fails(run, missing):
    (run / "spec" / "startup" / "tt_vdd_0.3" / missing).unlink()
    with pytest.raises(DatasheetError, match=f"tt_vdd_0.3/{missing}: no such file"):
        datasheet.read_input_current(run)


def test_input_current_without_its_column_fails(run):
    path = run / "spec" / "startup" / "tt_vdd_0.3" / "startup.txt"
    path.write_text(path.read_text().replace(" iin ", " iin_ ", 1))
    with pytest.raises(DatasheetError, match=r"startup.txt: no column 'iin'"):
        datasheet.read_input_current(run)


def test_running_average_of_a_square_wave():
    # 0 and 2 uA in alternate microseconds average to 1 uA over any whole number of periods
    time = np.linspace(0, 40e-6, 4001)
    values = np.where(np.floor(time / 1e-6) % 2 == 0, 0.0, 2e-6)
    grid, smooth = datasheet.running_average(time, values, 10e-6)
    assert smooth == approx(np.full(len(grid), 1e-6), abs=2e-9)
    assert (grid[0], grid[-1]) == approx((5e-6, 35e-6))


# results table

def test_config_reads_both_files(config):
    assert sorted(config["corners"]) == ["ff", "ss", "tt"]
    assert [(row["name"], row["origin"]) for row in config["rows"]] == [
        ("trip", "specification"), ("rate", "specification"), ("current", "specification"),
        ("sigma", "specification"), ("model_time", "specification"), ("idle", "specification"),
        ("lag", "project"), ("kick", "project"), ("held", "project")]


def test_values(tmp_path):
    values = datasheet.read_values(RUN / "spec" / "values.csv")
    assert values["sigma"] == [("tt, sigma of 3 samples", 0.02, "V", "configured"),
                               ("ss, sigma of 2 samples", 0.021, "V", "configured")]
    assert "held" not in values


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\ntrip,tt,1,V\n", "header is not row,where,value,unit,netlist"),
    ("row,where,value,unit,netlist\ntrip,tt,1,V,configured\ntrip,ss,1.2.3,V,configured\n", "line 3: '1.2.3' is not a number"),
    ("row,where,value,unit,netlist\ntrip,tt,1,V\n", "line 2 has 4 fields"),
    ("row,where,value,unit,netlist\ntrip,tt,inf,V,configured\n", "line 2: trip is not finite"),
])
def test_bad_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=f"values.csv: {message}"):
        datasheet.read_values(path)


def test_pending_of_this_configuration_alone():
    assert datasheet.read_pending(PENDING, "case") == {
        "rate": "missed at ss, 0 C: 0.15 V/ms (schematic; two tries); 2.5 V/ms at tt",
        "model_time": "the model is not landed",
    }


@pytest.mark.parametrize("text, clause", [
    ("missed at ss, 0 C: 0.15 V/ms (schematic; two tries); 2.5 V/ms at tt", "missed at ss, 0 C: 0.15 V/ms (schematic; two tries)"),
    ("the model is not landed", "the model is not landed"),
    ("missed; at tt", "missed"),
])
def test_first_clause(text, clause):
    assert datasheet.first_clause(text) == clause


@pytest.mark.parametrize("values, row, index", [
    ([0.3, 0.2, 0.5], {"min": 0.25}, 1),
    ([0.2, 0.3, 0.5], {"min": 0.25}, 0),
    ([0.5, 0.3, 0.2], {"min": 0.25}, 2),
    ([1.0, 4.0, 2.0], {"max": 5}, 1),
    ([4.0, 1.0, 2.0], {"max": 5}, 0),
    ([1.0, 2.0, 4.0], {"max": 5}, 2),
    # negative values are furthest from a max, not toward it
    ([-3.0, 0.5], {"max": 1}, 1),
    # both limits: the least margin to either, 0.84 (0.01 below the max) before 0.55 (0.05 above the min)
    ([0.58, 0.84, 0.55], {"min": 0.5, "max": 0.85}, 1),
    ([0.58, 0.55, 0.84], {"min": 0.5, "max": 0.85}, 2),
    ([0.52, 0.80], {"min": 0.5, "max": 0.85}, 0),
    ([0.80, 0.52], {"min": 0.5, "max": 0.85}, 1),
    # equal margins: the first
    ([0.6, 0.6], {"min": 0.5}, 0),
])
def test_worst(values, row, index):
    assert datasheet.worst_index(values, row) == index


@pytest.mark.parametrize("row, text", [
    ({"min": 0.5, "max": 0.85, "unit": "V"}, "0.5 to 0.85 V"),
    ({"min": 1000, "unit": "Hz"}, "at least 1000 Hz"),
    ({"max": 0, "unit": ""}, "at most 0"),
    ({"max": 0.025, "unit": "V", "samples": 30, "statistic": "sigma"}, "at most 0.025 V; 30 samples, sigma"),
    ({"min": 0.03, "max": 0.15, "unit": "V", "samples": 30}, "0.03 to 0.15 V; 30 samples, each"),
])
def test_limit_text(row, text):
    assert datasheet.limit_text(row) == text


@pytest.mark.parametrize("value, text", [(266654.51, "266655"), (0.58248927, "0.5825"), (-0.1394, "-0.1394"),
                                         (1.4263342, "1.426"), (7.7491e-4, "7.749e-04"), (0, "0")])
def test_number_text(value, text):
    assert datasheet.number_text(value) == text


EXPECTED_LINES = {
    "trip": "| trip | D1 trip, low range | 0.5 to 0.85 V | 0.5800 V (temp=0) | 0.8400 V | tt temp=70 | extracted core | met at every point |",
    "rate": "| rate | Charge rate | at least 0.2 V/ms | 2.500 V/ms (vdd=0.3) | 0.1500 V/ms | ss vdd=0.3 | schematic ring; extracted core "
            "| pending: missed at ss, 0 C: 0.15 V/ms (schematic; two tries) |",
    "current": "| current | Input current | at most 5 uA | 1.200 uA (vdd=0.3) | 4.900 uA | ff vdd=0.3 | schematic ring; extracted core "
               "| met at every point |",
    "sigma": "| sigma | D1 sigma, high range | at most 0.025 V; 30 samples, sigma | 0.02000 V (sigma of 3 samples) | 0.02100 V "
             "| ss, sigma of 2 samples | extracted core | met at every point |",
    "model_time": "| model_time | Time to pass-on (model) | at most 2 ms | not measured | not measured |  | model "
                  "| pending: the model is not landed |",
    "idle": "| idle | Detector current, stretch | at most 5 nA | 0.04000 nA | 0.04000 nA | tt | extracted core | stretch: met |",
    # the bench has no run folder here, so the source is values.csv's netlist column
    "lag": "| lag | D2 lag | at most 0.03 V | 0.01000 V (vdd=0.3) | 0.02000 V | ff vdd=0.3 | schematic | met at every point |",
    "kick": "| kick | Kick / at the fall | at most 0.1 V | no tt point | 0.1800 V | ff vdd=0.4 | schematic | missed |",
    "held": "| held | PASS held | at least 1 | not measured | not measured |  | not run | not measured |",
}


def test_table(tmp_path, capsys):
    table = tmp_path / "table.md"
    assert datasheet.main(table_args(RUN, tmp_path) + ["--table", str(table), "--no-plots"]) == 0
    out, err = capsys.readouterr()
    assert (out, err) == (f"wrote {table}\n", "")
    lines = table.read_text().splitlines()
    assert lines[0].startswith("Generated by tools/datasheet.py from the run folder ")
    assert lines[0].endswith("run (case label); do not edit.")
    rows = {line.split(" | ")[0][2:]: line for line in lines if line.startswith("| ") and not line.startswith("| Row")}
    assert rows == EXPECTED_LINES
    # the specification's rows, then the project's
    assert lines.index(EXPECTED_LINES["idle"]) < lines.index("## The project's own rows") < lines.index(EXPECTED_LINES["lag"])


def test_table_notes_a_report_that_disagrees(run, tmp_path, capsys):
    report = run / "report.json"
    report.write_text(report.read_text().replace('"name": "current", "status": "pass"', '"name": "current", "status": "fail"'))
    assert datasheet.main(table_args(run, tmp_path) + ["--no-plots"]) == 0
    assert "current: report.json says fail, the values against the limits say met" in capsys.readouterr().err


def test_table_with_an_unknown_row_fails(run, tmp_path, capsys):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text() + "stray,tt,1,V,schematic\n")
    assert datasheet.main(table_args(run, tmp_path) + ["--no-plots"]) == 2
    out, err = capsys.readouterr()
    assert out == "" and "values.csv: row stray is not in the configuration" in err
    assert not (tmp_path / "results_table.md").exists()


def test_missing_values_fail(run, tmp_path, capsys):
    (run / "spec" / "values.csv").unlink()
    assert datasheet.main(table_args(run, tmp_path) + ["--no-plots"]) == 2
    assert "spec/values.csv: no such file" in capsys.readouterr().err


def test_missing_run_folder_fails(tmp_path, capsys):
    assert datasheet.main(table_args(tmp_path / "nothing", tmp_path)) == 2
    assert "nothing: no such run folder" in capsys.readouterr().err


# the whole command

def test_missing_model_writes_nothing_without_the_flag(run, tmp_path, capsys):
    shutil.rmtree(run / "spec" / "model")
    out_folder = tmp_path / "doc"
    assert datasheet.main(table_args(run, out_folder)) == 2
    out, err = capsys.readouterr()
    assert out == "" and "the model bench has not run (--allow-missing-model" in err
    assert not out_folder.exists()


PLOTS = ["detector_temperature.png", "d1_mismatch.png", "cold_start.png", "input_current.png"]


@pytest.mark.parametrize("model", [True, False], ids=["model", "no_model"])
def test_plots(run, tmp_path, capsys, model):
    if not model:
        shutil.rmtree(run / "spec" / "model")
    out_folder = tmp_path / "doc"
    flags = [] if model else ["--allow-missing-model"]
    assert datasheet.main(table_args(run, out_folder) + flags) == 0
    out, err = capsys.readouterr()
    written = PLOTS + ["results_table.md"]
    assert out.splitlines() == [f"wrote {out_folder / name}" for name in written]
    assert ("the model bench has not run" in err) != model
    for name in PLOTS:
        data = (out_folder / name).read_bytes()
        assert data.startswith(b"\x89PNG") and len(data) < 120_000, name


# the datasheet's table block

def test_insert_table_replaces_the_block_only():
    text = f"# Datasheet\n\nbefore\n{datasheet.BEGIN}\nold table\n{datasheet.END}\nafter\n"
    table = "Generated by tools/datasheet.py from X; do not edit.\n\n# Results\n\n## Specification\n\n| a |\n"
    new = datasheet.insert_table(text, table, "sheet.md")
    assert new == (f"# Datasheet\n\nbefore\n{datasheet.BEGIN}\nGenerated by tools/datasheet.py from X; do not edit.\n\n"
                   f"## Results\n\n### Specification\n\n| a |\n{datasheet.END}\nafter\n")


@pytest.mark.parametrize("text", ["no markers\n", f"{datasheet.BEGIN}\nonly the first\n",
                                  f"{datasheet.BEGIN}\n{datasheet.BEGIN}\n{datasheet.END}\n"])
def test_insert_table_without_one_pair_of_markers_fails(text):
    with pytest.raises(datasheet.DatasheetError, match="sheet.md: needs one line"):
        datasheet.insert_table(text, "head\n\n# Results\n", "sheet.md")


def test_startups_read_every_corner_with_its_static_d1():
    startups = datasheet.read_startups(RUN)
    assert [name for name, _, _, _ in startups] == ["tt_vdd_0.3"]
    name, table, d1_static, _ = startups[0]
    assert d1_static > 0.5
    assert len(table["time"]) == len(table["vstart"]) > 2


def test_startups_missing_fail(tmp_path):
    (tmp_path / "spec" / "startup").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="startup: no run folders"):
        datasheet.read_startups(tmp_path)
