import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "benches/crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)


def test_read_figures_takes_named_numbers(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: bench\npm_deg = 71.5\nugf_mhz = 4.2e0\nrow = \nnote: x = y\n"
                   "pm_az_low_deg = -3\n")
    assert crossings.read_figures(log) == {"pm_deg": 71.5, "ugf_mhz": 4.2, "pm_az_low_deg": -3.0}


def test_read_figures_skips_a_garbled_number(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("pm_deg = 7.1.5\n")
    assert crossings.read_figures(log) == {}


@pytest.mark.parametrize("value, expected", [(54.9, False), (55.0, True), (90.0, True)])
def test_meets_a_lower_limit(value, expected):
    assert crossings.meets({"min": 55}, value) is expected


@pytest.mark.parametrize("value, expected", [(0.83, False), (0.85, True), (0.87, False)])
def test_meets_both_limits(value, expected):
    assert crossings.meets({"min": 0.84, "max": 0.86}, value) is expected


def test_limit_text():
    assert crossings.limit_text({"min": 55, "unit": "deg"}) == "at least 55 deg"
    assert crossings.limit_text({"max": 8, "unit": "us"}) == "at most 8 us"
    assert crossings.limit_text({"min": 0.84, "max": 0.86, "unit": "V"}) == "0.84 to 0.86 V"


def test_rows_for_keeps_the_benches_rows():
    project = {"spec": [{"name": "tia_pm", "figure": "tia_loop.pm_deg", "min": 55},
                        {"name": "dnl_raw", "figure": "top.carry_dnl_raw_lsb", "stretch": True},
                        {"name": "settle", "figure": "step.settle_ns", "max": 800}]}
    rows = crossings.rows_for(project, ["tia_loop", "top"])
    assert [row["name"] for row in rows] == ["tia_pm"]


def test_verdict_with_every_run_met():
    assert crossings.verdict([], []) == ["Every row was met at every crossing."]


def test_verdict_never_claims_a_crossing_that_did_not_run():
    lines = crossings.verdict([], ["step at fast_cold_low"])
    assert "Every row was met at every crossing." not in lines
    assert lines == ["Runs that did not finish: step at fast_cold_low.",
                     "Every row was met in the runs that finished."]


def test_verdict_lists_misses_and_stopped_runs():
    lines = crossings.verdict(["settle at ss_cold"], ["top at tt"])
    assert lines == ["Rows missed: settle at ss_cold.", "Runs that did not finish: top at tt."]
