from pathlib import Path

import numpy as np
import pytest

from lerpcurrent import plots
from lerpcurrent.measure import MeasurementError, read_table

CASES = Path(__file__).parent / "cases" / "plots"
PERIOD = 1e-6
EDGE = 2e-9
TAU = 40e-9
VOLTS_PER_CODE = 1.372e-3


def write_ramp(path, row, header=True):
    lines = ["code row_v"] if header else []
    lines += [f"{code} {value:.9f}" for code, value in enumerate(row)]
    path.write_text("\n".join(lines) + "\n")


def ideal_ramp():
    return 0.5 + VOLTS_PER_CODE * np.arange(256)


def clock(time):
    phase = np.mod(time, PERIOD)
    rise, fall = PERIOD / 2, PERIOD
    level = np.clip((phase - rise) / EDGE, 0, 1)
    return np.where(phase < EDGE, 1 - phase / EDGE, level)


def write_step_table(path, codes):
    """Codes change on the pins just after each rising edge and reach ROW from the falling edge
    that follows, with one time constant."""
    step = 2e-9
    end = len(codes) * PERIOD + 0.99 * PERIOD
    time = np.arange(0, end, step)
    vdd = 1.2
    pins = np.zeros((8, time.size))
    row = np.full(time.size, 0.5)
    level = 0.5
    for cycle, code in enumerate(codes):
        change = cycle * PERIOD + PERIOD / 2 + 5e-9
        after = time >= change
        for bit in range(8):
            pins[bit, after] = vdd if code >> bit & 1 else 0.0
        applied = (cycle + 1) * PERIOD
        target = 0.5 + VOLTS_PER_CODE * code
        later = time >= applied
        row[later] = target + (level - target) * np.exp(-(time[later] - applied) / TAU)
        level = target
    columns = [time, row, vdd * clock(time), *pins]
    names = ["time", "row", "clk"] + [f"d{bit}" for bit in range(8)]
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in values) for values in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_loop_gain_known_answer():
    frequency, gain, phase = plots.loop_gain(CASES / "loop_known.txt")
    assert frequency == pytest.approx([10, 100, 1e3, 1e4])
    assert gain == pytest.approx([40, 20, 0.0004, -19.957], abs=1e-3)
    assert phase[:3] == pytest.approx([0, -90, -179.427], abs=1e-3)


def test_loop_phase_is_unwrapped_past_minus_180():
    _, _, phase = plots.loop_gain(CASES / "loop_known.txt")
    assert phase[-1] == pytest.approx(-185.711, abs=1e-3)


@pytest.mark.parametrize("case, message", [
    ("loop_falling.txt", "does not rise"),
    ("loop_word.txt", "not finite"),
    ("loop_short_row.txt", "not 3 numbers"),
    ("empty.txt", "no data"),
])
def test_garbled_loop_tables_fail(case, message):
    with pytest.raises(MeasurementError, match=message):
        plots.loop_gain(CASES / case)


def test_missing_table_names_its_path(tmp_path):
    with pytest.raises(MeasurementError, match=r"tia_loop_fs_az_low\.txt is missing"):
        plots.loop_gain(tmp_path / "tia_loop_fs_az_low.txt")


@pytest.mark.parametrize("header", [True, False])
@pytest.mark.parametrize("sign", [1, -1])
def test_ramp_linearity_known_answer(tmp_path, header, sign):
    row = ideal_ramp()
    row[128] += sign * 0.5 * VOLTS_PER_CODE
    write_ramp(tmp_path / "ramp.txt", row, header)
    codes, levels, inl, dnl = plots.ramp_linearity(tmp_path / "ramp.txt")
    assert codes[-1] == 255
    assert levels == pytest.approx(row)
    assert inl[128] == pytest.approx(sign * 0.5)
    assert np.delete(inl, 128) == pytest.approx(np.zeros(255), abs=1e-6)
    assert dnl[127] == pytest.approx(sign * 0.5)
    assert dnl[128] == pytest.approx(-sign * 0.5)
    assert dnl.size == 255


def test_ramp_linearity_takes_its_lsb_from_the_end_points(tmp_path):
    row = 0.5 + 2 * VOLTS_PER_CODE * np.arange(256)
    row[1:255] += 0.25 * VOLTS_PER_CODE
    write_ramp(tmp_path / "ramp.txt", row)
    _, _, inl, dnl = plots.ramp_linearity(tmp_path / "ramp.txt")
    assert inl[1:255] == pytest.approx(np.full(254, 0.125))
    assert dnl[0] == pytest.approx(0.125)


@pytest.mark.parametrize("case, message", [
    ("ramp_short.txt", "codes 0 to 255"),
    ("ramp_swapped.txt", "expected"),
    ("ramp_garbled.txt", "not a number"),
    ("empty.txt", "no data"),
])
def test_garbled_ramps_fail(case, message):
    with pytest.raises(MeasurementError, match=message):
        plots.ramp_linearity(CASES / case)


def test_ramp_that_falls_fails(tmp_path):
    write_ramp(tmp_path / "ramp.txt", ideal_ramp()[::-1])
    with pytest.raises(MeasurementError, match="not above zero scale"):
        plots.ramp_linearity(tmp_path / "ramp.txt")


def test_sine_spectrum_known_answer(tmp_path):
    samples = np.arange(64)
    row = (0.675 + 0.17 * np.sin(2 * np.pi * 5 * samples / 64)
           + 0.0017 * np.sin(2 * np.pi * 10 * samples / 64))
    lines = ["sample code row_v"] + [f"{n} {round((v - 0.5) / VOLTS_PER_CODE)} {v:.12f}"
                                     for n, v in zip(samples, row)]
    (tmp_path / "sine.txt").write_text("\n".join(lines) + "\n")
    frequency, level = plots.sine_spectrum(tmp_path / "sine.txt")
    assert frequency[4] == pytest.approx(5 / 64 * plots.SAMPLE_RATE)
    assert level[4] == pytest.approx(0)
    assert level[9] == pytest.approx(-40, abs=1e-6)
    assert np.max(np.delete(level, [4, 9])) < -150


def test_sine_with_a_gap_fails():
    with pytest.raises(MeasurementError, match="does not number its samples"):
        plots.sine_spectrum(CASES / "sine_gap.txt")


def test_short_sine_fails():
    with pytest.raises(MeasurementError, match="too few"):
        plots.sine_spectrum(CASES / "sine_short.txt")


def test_step_traces_known_answer(tmp_path):
    write_step_table(tmp_path / "step.txt", [0, 0, 0, 255, 127, 128, 0, 255])
    traces, step = plots.step_traces(read_table(tmp_path / "step.txt"))
    assert step == pytest.approx(VOLTS_PER_CODE, rel=1e-6)
    assert set(traces) == {(127, 128), (0, 255)}
    time, row, final = traces[127, 128]
    assert final == pytest.approx(0.5 + 128 * VOLTS_PER_CODE, abs=1e-9)
    assert time[0] == pytest.approx(-100, abs=2.1)
    assert time[-1] == pytest.approx(1000, abs=2.1)
    # the clock crosses half supply halfway through its falling edge, after ROW starts to move
    assert np.interp(TAU * 1e9, time, row) == pytest.approx(
        final - VOLTS_PER_CODE * np.exp(-(TAU + EDGE / 2) / TAU), abs=1e-6)
    time, row, final = traces[0, 255]
    assert final == pytest.approx(0.5 + 255 * VOLTS_PER_CODE, abs=1e-8)
    assert np.interp(-50, time, row) == pytest.approx(0.5, abs=1e-9)


def test_step_table_without_the_carry_fails(tmp_path):
    write_step_table(tmp_path / "step.txt", [0, 0, 255, 127, 0, 255])
    with pytest.raises(MeasurementError, match="no 127 to 128 step"):
        plots.step_traces(read_table(tmp_path / "step.txt"))


def test_sample_folders_in_order(tmp_path):
    for sample in (2, 1, 3):
        folder = tmp_path / f"tt_sample_{sample}"
        folder.mkdir()
        (folder / "ramp.txt").write_text("")
    (tmp_path / "ss_sample_1").mkdir()
    paths = plots.sample_folders(tmp_path, "tt", "ramp.txt")
    assert [path.parent.name for path in paths] == ["tt_sample_1", "tt_sample_2", "tt_sample_3"]


def test_sample_folders_missing_and_gapped(tmp_path):
    with pytest.raises(MeasurementError, match=r"tt_sample_1/ramp\.txt is missing"):
        plots.sample_folders(tmp_path, "tt", "ramp.txt")
    for sample in (1, 3):
        (tmp_path / f"tt_sample_{sample}").mkdir()
        (tmp_path / f"tt_sample_{sample}" / "ramp.txt").write_text("")
    with pytest.raises(MeasurementError, match=r"samples \[1, 3\]"):
        plots.sample_folders(tmp_path, "tt", "ramp.txt")


def test_sample_folder_without_its_table_fails(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(MeasurementError, match=r"ramp\.txt is missing"):
        plots.sample_folders(tmp_path, "tt", "ramp.txt")


def test_main_fails_naming_the_missing_file(tmp_path, capsys):
    (tmp_path / "lerpcurrent" / "spec").mkdir(parents=True)
    status = plots.main(["plots", str(tmp_path), "ramp", "--out", str(tmp_path)])
    assert status == 1
    error = capsys.readouterr().err
    assert "model/tt_sample_1/ramp.txt is missing" in error
    assert not list(tmp_path.glob("*.png"))


def test_main_fails_on_a_folder_without_runs(tmp_path, capsys):
    status = plots.main(["plots", str(tmp_path), "steps", "--out", str(tmp_path)])
    assert status == 1
    assert "holds neither" in capsys.readouterr().err
