import pytest

from lerpcurrent import mismatch
from lerpcurrent.measure import CARRIES, MeasurementError


def sample(codes, hot_127=0.0, hot_63=0.0):
    figures = {f"code{cell}": code for cell, code in zip((5, 6, 7), codes)}
    for stage in ("raw_cold", "cold", "hot"):
        for carry in CARRIES:
            figures[f"dnl_{stage}_{carry}_{carry + 1}_lsb"] = 0.0
    figures["dnl_hot_127_128_lsb"] = hot_127
    figures["dnl_hot_63_64_lsb"] = hot_63
    return figures


def test_statistics_known_answer():
    assert mismatch.statistics([1.0, 2.0, 3.0, 6.0]) == pytest.approx((3.0, 2.1602469))


def test_statistics_need_two_values():
    with pytest.raises(MeasurementError):
        mismatch.statistics([1.0])


@pytest.mark.parametrize("first, second", [(0.3, -0.1), (-0.1, 0.3)])
def test_summary_takes_the_worst_carry_in_either_order(first, second):
    figures = [sample((8, 8, 8), first, second), sample((8, 8, 8))]
    dnl_rows, _ = mismatch.corner_summary(figures)
    label, mean, sigma, worst = dnl_rows[2]
    assert label.endswith("70 C")
    assert (mean, worst) == pytest.approx((0.15, 0.3))


def test_summary_flags_codes_whose_spread_leaves_the_range():
    figures = [sample((8, 8, code)) for code in (2, 4, 6, 8)]
    _, code_rows = mismatch.corner_summary(figures)
    assert code_rows[0] == (5, 8.0, 0.0, 8, 8, True)
    cell, mean, sigma, low, high, inside = code_rows[2]
    assert (mean, low, high, inside) == (5.0, 2, 8, False)


def test_sample_tables_reject_a_missing_sample(tmp_path):
    for number in (1, 2, 4):
        (tmp_path / "spec" / "drift" / f"tt_sample_{number}").mkdir(parents=True)
    with pytest.raises(MeasurementError):
        mismatch.sample_tables(tmp_path, "tt", 4)


def test_sample_tables_in_sample_order(tmp_path):
    for number in (10, 2, 1, 9, 3, 4, 5, 6, 7, 8):
        (tmp_path / "spec" / "drift" / f"tt_sample_{number}").mkdir(parents=True)
    paths = mismatch.sample_tables(tmp_path, "tt", 10)
    assert [path.parent.name for path in paths][:3] == ["tt_sample_1", "tt_sample_2",
                                                        "tt_sample_3"]
    assert paths[-1].parent.name == "tt_sample_10"
