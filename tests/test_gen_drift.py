import importlib.util
from pathlib import Path

from lerpcurrent import trim

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("gen_drift", ROOT / "benches" / "gen_drift.py")
gen_drift = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gen_drift)


def test_every_pair_keeps_one_switch_fully_on():
    points, _ = gen_drift.schedule(gen_drift.configurations())
    for level in points:
        for pair in gen_drift.PAIRS:
            assert max(level[pair], level[gen_drift.partner(pair)]) == 1


def test_measured_points_hold_their_configuration():
    points, measured = gen_drift.schedule(gen_drift.configurations())
    level = points[dict(measured)["cell5_trim2"]]
    on = {pair for pair in gen_drift.PAIRS if level[pair] == 1}
    assert on == {"q5", "t52", "t63", "t73"}
    level = points[dict(measured)["phase_b7"]]
    on = {pair for pair in gen_drift.PAIRS if level[pair] == 1}
    assert on == {f"q{cell}" for cell in range(7)} | {"qcal", "qrnd", "t53", "t63", "t73"}


def test_deck_records_what_the_post_processor_reads():
    _, measured = gen_drift.schedule(gen_drift.configurations())
    assert sorted(name for name, _ in measured) == sorted(trim.CONFIGURATIONS)


def test_sweep_ends_in_the_state_it_starts_from():
    points, _ = gen_drift.schedule(gen_drift.configurations())
    assert points[0] == points[-1]


def test_committed_deck_is_the_generator_output():
    assert (ROOT / "benches" / "drift.sp").read_text() == gen_drift.deck()
