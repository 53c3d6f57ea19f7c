import pytest

from lerpcurrent import trim
from lerpcurrent.measure import MeasurementError

UNIT = 40e-9
SHORT = 1.45
STEPS = (0.2, 0.4, 0.8, 1.6)


def table(errors=None, leakage=2e-12, phase_b7_error=0.0):
    """SUM currents of an ideal array whose top cells are SHORT LSB light at trim code 0.

    errors maps a cell to its error in LSB, or (cell, bit) to a trim step's error in LSB.
    """
    errors = errors or {}
    cells = [2.0 ** cell + errors.get(cell, 0.0) for cell in range(8)]
    code0 = {cell: cells[cell] - SHORT for cell in trim.TRIMMED_CELLS}
    steps = {cell: [step + errors.get((cell, bit), 0.0) for bit, step in enumerate(STEPS)]
             for cell in trim.TRIMMED_CELLS}
    for cell in trim.TRIMMED_CELLS:
        cells[cell] = code0[cell] + steps[cell][3]
    own = {"off": 0.0, "calibration": 1.0, "rounding": 0.1}
    own.update({f"cell{cell}": cells[cell] for cell in range(8)})
    own["phase_b7"] = sum(cells[:7]) + 1.1 + phase_b7_error
    for cell in trim.TRIMMED_CELLS:
        own[f"cell{cell}_code0"] = code0[cell]
        for bit in range(trim.TRIM_BITS):
            own[f"cell{cell}_trim{bit}"] = code0[cell] + steps[cell][bit]
    return {name: leakage + UNIT * value for name, value in own.items()}


def currents(cold, hot):
    result = {(name, trim.COLD): value for name, value in cold.items()}
    result.update({(name, trim.HOT): value for name, value in hot.items()})
    return result


def write(path, records):
    path.write_text("".join(f"{name} {temperature:g} value = {value:.12e}\n"
                            for (name, temperature), value in records.items()))


def carry(top, below):
    return (top - below) * 255 / (top + below) - 1


def test_parse_record_known_answer():
    assert trim.parse_record("cell7_trim2 70 value = 5.123456789012e-06\n") == (
        "cell7_trim2", 70.0, 5.123456789012e-06)


@pytest.mark.parametrize("line", [
    "cell7 70 value = ",
    "cell7 70 value 5.1e-06",
    "cell7 70 value = 5.1e-06 extra",
    "cell7 70 value = five",
    "cell7 70 value = nan",
    "cell8 70 value = 5.1e-06",
    "cell7 27 value = 5.1e-06",
    "cell7 hot value = 5.1e-06",
])
def test_parse_record_rejects_garbled_lines(line):
    with pytest.raises(MeasurementError):
        trim.parse_record(line)


def test_read_table_rejects_an_empty_file(tmp_path):
    path = tmp_path / "drift.txt"
    path.write_text("\n")
    with pytest.raises(MeasurementError):
        trim.read_table(path)


def test_read_table_rejects_a_missing_record(tmp_path):
    records = currents(table(), table())
    del records["cell6_trim1", trim.HOT]
    path = tmp_path / "drift.txt"
    write(path, records)
    with pytest.raises(MeasurementError):
        trim.read_table(path)


def test_read_table_rejects_a_repeated_record(tmp_path):
    path = tmp_path / "drift.txt"
    write(path, currents(table(), table()))
    with open(path, "a") as file:
        file.write("cell3 0 value = 3.2e-07\n")
    with pytest.raises(MeasurementError):
        trim.read_table(path)


@pytest.mark.parametrize("error, code", [
    (0.0, 7), (0.8, 3), (-0.8, 11), (-1.5, 14), (2.0, 0), (-2.0, 15)])
def test_search_known_answer(error, code):
    # Cell 7 at trim t carries 126.55 + error + 0.2 t against 128.0 in phase B (cells 0 to 6
    # with 31.95 and 63.95 for the trimmed ones, 1 for the calibration unit, 0.1 for rounding),
    # so the search lands on the highest t below 7.25 - 5 error.
    records = table({7: error})
    sources = trim.Sources(currents(records, records), trim.COLD)
    assert trim.search(sources) == (7, 7, code)


def test_search_uses_the_measured_trim_steps():
    # A 1.6 LSB step that is 0.3 LSB short leaves cell 5 at code 8 with 31.85 against 32.1.
    records = table({(5, 3): -0.3})
    sources = trim.Sources(currents(records, records), trim.COLD)
    assert trim.search(sources)[0] == 9


def test_search_takes_phase_b_with_the_trims_found_below():
    # Cell 5 carries 0.6 LSB too much and lands on code 4, at 31.95 again, so cell 6 sees the
    # same phase B as with no error. Read with cell 5 untrimmed, cell 6 would land on code 10.
    records = table({5: 0.6})
    sources = trim.Sources(currents(records, records), trim.COLD)
    assert trim.search(sources)[:2] == (4, 7)


def test_drift_figures_known_answer():
    # Cell 7 carries 0.8 LSB too much, so the search lands on code 3 at 0 C. At 70 C it carries
    # 0.3 LSB more with the same trims.
    figures = trim.drift_figures(currents(table({7: 0.8}), table({7: 1.1})))
    assert (figures["code5"], figures["code6"], figures["code7"]) == (7, 7, 3)
    below = 31 + 31.95 + 63.95
    cold = carry(126.55 + 0.8 + 0.6, below)
    hot = carry(126.55 + 1.1 + 0.6, below)
    assert figures["dnl_cold_127_128_lsb"] == pytest.approx(cold, abs=1e-9)
    assert figures["dnl_hot_127_128_lsb"] == pytest.approx(hot, abs=1e-9)
    assert figures["carry_drift_lsb"] == pytest.approx(abs(hot), abs=1e-9)
    assert figures["carry_change_lsb"] == pytest.approx(hot - cold, abs=1e-9)
    raw = carry(128.95, 31 + 32.15 + 64.15)
    assert figures["dnl_raw_cold_127_128_lsb"] == pytest.approx(raw, abs=1e-9)
    assert figures["carry_dnl_raw_cold_lsb"] == pytest.approx(abs(raw), abs=1e-9)
    raw_hot = carry(129.25, 31 + 32.15 + 64.15)
    assert figures["carry_dnl_raw_hot_lsb"] == pytest.approx(abs(raw_hot), abs=1e-9)


def test_drift_figures_take_out_the_leakage():
    quiet = trim.drift_figures(currents(table({6: -0.5}, 0.0), table({6: -0.4}, 0.0)))
    leaky = trim.drift_figures(currents(table({6: -0.5}, 5e-9), table({6: -0.4}, 9e-9)))
    assert quiet["code6"] == leaky["code6"] == 9
    for name, value in quiet.items():
        assert leaky[name] == pytest.approx(value, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.25, -0.4), (-0.4, 0.25)])
def test_drift_takes_the_worst_carry_in_either_order(first, second):
    # at 70 C cell 6 moves the 63 to 64 carry by first, cell 7 the 127 to 128 carry by second
    hot = table({6: first, 7: first + second})
    figures = trim.drift_figures(currents(table(), hot))
    # the trimmed 127 to 128 carry sits at +0.05 LSB at 0 C
    assert figures["carry_change_lsb"] == pytest.approx(0.4, abs=0.01)
    assert figures["dnl_hot_63_64_lsb"] == pytest.approx(first, abs=0.01)
    assert figures["dnl_hot_127_128_lsb"] == pytest.approx(0.05 + second, abs=0.01)
    assert figures["carry_drift_lsb"] == pytest.approx(max(abs(first), abs(0.05 + second)),
                                                       abs=0.01)


def test_superposition_error_known_answer():
    # the direct phase B configuration at 70 C sinks 0.05 LSB more than its sources alone
    figures = trim.drift_figures(currents(table(), table(phase_b7_error=0.05)))
    full_scale = 255 - 3 * SHORT + 3 * 1.6
    assert figures["superposition_error_lsb"] == pytest.approx(0.05 * 255 / full_scale,
                                                               abs=1e-6)


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    write(tmp_path / "drift.txt", currents(table({7: 0.8}), table({7: 1.1})))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim.main(["trim"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["code7"]) == 3


def test_main_fails_without_its_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim.main(["trim"]) == 1
