"""Model bench tests"""

import pathlib
import sys

import pytest
from pytest import approx

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402


def test_thevenin_known_answer():
    # 100 nA at 0.3 V and 10 nA at 1.2 V: 0.9 V over 90 nA is 10 MOhm, and 1.2 V + 10 nA x 10 MOhm
    voc, rout = model_bench.thevenin(0.3, 100e-9, 1.2, 10e-9)
    assert rout == approx(10e6)
    assert voc == approx(1.3)


def test_thevenin_points_out_of_order_fail():
    with pytest.raises(model_bench.BenchError, match="out of order"):
        model_bench.thevenin(1.2, 10e-9, 0.3, 100e-9)


def test_thevenin_rising_current_fails():
    with pytest.raises(model_bench.BenchError, match="does not fall"):
        model_bench.thevenin(0.3, 10e-9, 1.2, 100e-9)


@pytest.mark.parametrize("model, transistors", [(120e-9, 100e-9), (80e-9, 100e-9)])
def test_charge_error_is_the_same_above_and_below(model, transistors):
    assert model_bench.charge_error_pct(model, transistors) == approx(20.0)


def test_charge_error_is_relative_to_the_transistors():
    # 50 against 100 is 50%, 100 against 50 is 100%: a swapped pair would read the other figure
    assert model_bench.charge_error_pct(50e-9, 100e-9) == approx(50.0)
    assert model_bench.charge_error_pct(100e-9, 50e-9) == approx(100.0)


def test_charge_error_without_transistor_current_fails():
    with pytest.raises(model_bench.BenchError, match="not positive"):
        model_bench.charge_error_pct(50e-9, 0.0)


def test_printed_reads_each_name():
    text = "noise\nf_osc_hz = 2.5e5\nt_pass_ms = 0.61\nother = 3\n"
    assert model_bench.printed(text, ["t_pass_ms", "f_osc_hz"], "run") == {"t_pass_ms": 0.61, "f_osc_hz": 2.5e5}


def test_printed_missing_name_fails():
    with pytest.raises(model_bench.BenchError, match="run: no line for t_pass_ms"):
        model_bench.printed("f_osc_hz = 2.5e5\n", ["f_osc_hz", "t_pass_ms"], "run")


def test_printed_garbled_number_fails():
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.printed("t_pass_ms = fast\n", ["t_pass_ms"], "run")


def test_cout_lines_from_the_top_level(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text("XCout1 vstart VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30\nCvstart vstart VSS 20f\n"
                   "XCout2 vstart VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n")
    assert len(model_bench.cout_lines(top)) == 2


def test_cout_lines_missing_fail(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text("Cvstart vstart VSS 20f\n")
    with pytest.raises(model_bench.BenchError, match="no COUT instance"):
        model_bench.cout_lines(top)


def test_bench_outside_the_sign_off_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 2
    assert "not set" in capsys.readouterr().err


CELLS = ROOT / "tests" / "cases" / "model" / "pump_cells.sp"


def test_pump_stages_counts_the_pump_only():
    # three stages in the pump; the ring's and the stage's own lines are not counted
    assert model_bench.pump_stages(CELLS.read_text(), "cells") == 3


def test_pump_without_stages_fails():
    text = ".subckt pump VIN CK CKB HOLD VSTART VSS\nxisolate a b c d pfet\n.ends pump\n"
    with pytest.raises(model_bench.BenchError, match="no pump_stage instance"):
        model_bench.pump_stages(text, "cells")


def test_stage_capacitors_are_the_stage_mims_across_the_ramp():
    lines = model_bench.stage_capacitors(CELLS.read_text(), "cells")
    assert lines == ["xcap_a1 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=28 l=28",
                     "xcap_b1 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20"]


def test_subckt_twice_or_unended_fails():
    with pytest.raises(model_bench.BenchError, match="2 definitions"):
        model_bench.subckt_lines(".subckt pump a\n.ends\n.subckt pump a\n.ends\n", "pump", "cells")
    with pytest.raises(model_bench.BenchError, match="has no .ends"):
        model_bench.subckt_lines(".subckt pump a\nx1 a b c\n", "pump", "cells")


def test_capacitance_deck_prints_c_f():
    deck = model_bench.capacitance_deck(["xc ramp 0 cap w=1 l=1"])
    assert "Vramp ramp 0 pwl(0 0 1u 1)" in deck
    assert "xc ramp 0 cap w=1 l=1" in deck
    assert 'echo "c_f = $&c_f"' in deck
