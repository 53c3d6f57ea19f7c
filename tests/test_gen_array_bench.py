import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("gen_array_bench",
                                              ROOT / "benches" / "gen_array_bench.py")
gen_array_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gen_array_bench)

from gen_drift import PAIRS, partner, schedule, state  # noqa: E402


def test_one_cell_switches_make_before_break():
    points, measured = schedule([("off", state(set())), ("cell0", state({"q0"}))])
    lines = gen_array_bench.gates(points)
    assert measured == [("off", 0), ("cell0", 6)]
    assert "bq0 q0 0 v = {vdd} * pwl(v(sel), 0, 0, 3, 1, 6, 1)" in lines
    assert "bqb0 qb0 0 v = {vdd} * pwl(v(sel), 0, 1, 3, 1, 6, 0)" in lines
    assert "bq1 q1 0 v = {vdd} * pwl(v(sel), 0, 0, 6, 0)" in lines
    assert "bt53 t53 0 v = {vdd} * pwl(v(sel), 0, 1, 6, 1)" in lines


def test_each_measured_point_is_held():
    points, measured = schedule([("off", state(set())), ("cell0", state({"q0"}))])
    held, moved = gen_array_bench.hold(points, measured)
    assert moved == [("off", 2), ("cell0", 10)]
    assert held[:3] == [points[0]] * 3
    assert held[8:] == [points[6]] * 3


def test_measured_points_hold_their_configuration():
    points, measured = gen_array_bench.hold(*schedule(gen_array_bench.configurations()))
    level = points[dict(measured)["cell6_trim1"]]
    assert {pair for pair in PAIRS if level[pair] == 1} == {"q6", "t61", "t53", "t73"}
    level = points[dict(measured)["rounding"]]
    assert {pair for pair in PAIRS if level[pair] == 1} == {"qrnd", "t53", "t63", "t73"}
    for level in points:
        for pair in PAIRS:
            assert max(level[pair], level[partner(pair)]) == 1


def test_figures_read_the_measured_points():
    _, measured = schedule(gen_array_bench.configurations())
    index = dict(measured)
    lines = gen_array_bench.figures(measured)
    assert f"let leakage = current[{index['off']}]" in lines
    assert f"let base7 = current[{index['cell7_code0']}] - leakage" in lines
    assert (f"let step7_2 = (current[{index['cell7_trim2']}] - leakage - base7) / unit"
            in lines)


def test_a_sweep_without_a_needed_configuration_fails():
    sequence = [entry for entry in gen_array_bench.configurations() if entry[0] != "rounding"]
    with pytest.raises(ValueError, match="rounding"):
        gen_array_bench.deck(sequence)


def test_a_configuration_measured_twice_fails():
    sequence = gen_array_bench.configurations()
    sequence.insert(2, sequence[1])
    with pytest.raises(ValueError, match="twice"):
        gen_array_bench.deck(sequence)


def test_committed_deck_is_the_generator_output():
    assert (ROOT / "benches" / "array.sp").read_text() == gen_array_bench.deck()
