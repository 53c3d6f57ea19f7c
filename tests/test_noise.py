import math
import struct
from pathlib import Path

import numpy as np
import pytest

from lerpcurrent import noise

CASES = Path(__file__).parent / "cases" / "noise"

FREQUENCY = np.logspace(3, 9, 61)
PERIOD = noise.DECISION_PERIOD
LATCH_GAIN = -300.0
STAGE1_GAIN = -30.0


def write_raw(path, names, table, flags="real"):
    lines = [
        "Title: noise case",
        "Date: none",
        "Plotname: Noise Spectral Density Curves",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(table)}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "frequency grid=3" if index == 0 else "voltage-density"
        lines.append(f"\t{index}\t{name}\t{kind}")
    header = ("\n".join(lines) + "\nBinary:\n").encode()
    body = b"".join(struct.pack("<d", value) for row in table for value in row)
    path.write_bytes(header + body)


def spectra(densities, extra=None):
    names = ["frequency", "inoise_spectrum"]
    columns = [FREQUENCY, np.zeros_like(FREQUENCY)]
    total = np.zeros_like(FREQUENCY)
    for device, sources in densities.items():
        device_total = math.sqrt(sum(value ** 2 for value in sources.values()))
        names.append(f"onoise_{device}")
        columns.append(np.full_like(FREQUENCY, device_total))
        for source, value in sources.items():
            names.append(f"onoise_{device}_{source}")
            columns.append(np.full_like(FREQUENCY, value))
        total += device_total ** 2
    if extra is not None:
        total += extra ** 2
    names.append("onoise_spectrum")
    columns.append(np.sqrt(total))
    return names, np.column_stack(columns)


STORED = {
    "n.xtia.xota.xm_inp.nsg13_lv_pmos": {"idid": 100e-9, "flicker": 0.0},
    "n.xtia.xr_feedback.nr1": {"body thermal noise": 20e-9, "end 1 resistance thermal noise": 5e-9},
    "n.xrow_r.nr1": {"body thermal noise": 3e-9},
    "n.xarray.xunit1.nsg13_lv_nmos": {"idid": 30e-9},
    "n.xcomp.xin1.nsg13_lv_nmos": {"idid": 40e-9},
    "n.xcomp.xfeedback_n.nsg13_lv_nmos": {"idid": 10e-9},
    "rlower": {"thermal": 1e-9},
}


def decided():
    return {device: {source: value * abs(LATCH_GAIN) for source, value in sources.items()}
            for device, sources in STORED.items()}


def power(devices, prefix):
    return sum(value ** 2 for device, sources in devices.items() for value in sources.values()
               if noise.DEVICE_KINDS.sub("", device).startswith(prefix))


def flat_columns(value, vectors):
    row = []
    for _ in range(vectors):
        row.append(FREQUENCY)
        row.append(np.full_like(FREQUENCY, value.real))
        row.append(np.full_like(FREQUENCY, value.imag))
    return np.column_stack(row)


def write_case(folder, stored=STORED, latch=None, levels="levels.txt"):
    write_raw(folder / "stored_a.raw", *spectra(stored))
    write_raw(folder / "latch_b.raw", *spectra(latch if latch is not None else decided()))
    np.savetxt(folder / "ac_a.txt", flat_columns(1 + 0j, 1))
    ac_b = np.column_stack([FREQUENCY, np.full_like(FREQUENCY, LATCH_GAIN), np.zeros_like(FREQUENCY),
                            FREQUENCY, np.full_like(FREQUENCY, STAGE1_GAIN), np.zeros_like(FREQUENCY)])
    np.savetxt(folder / "ac_b.txt", ac_b)
    np.savetxt(folder / "held_a.txt", np.column_stack([FREQUENCY, np.full_like(FREQUENCY, 60e-9)]))
    np.savetxt(folder / "clamp_a.txt", np.column_stack([FREQUENCY, np.full_like(FREQUENCY, 600e-9)]))
    (folder / "levels.txt").write_text((CASES / levels).read_text())


def flat_band():
    low = FREQUENCY[0]
    high = noise.fine_grid(FREQUENCY)[-1]
    return low, high


def correlated(density, band=None):
    low, high = band if band is not None else flat_band()
    swing = (math.sin(2 * math.pi * high * PERIOD) - math.sin(2 * math.pi * low * PERIOD))
    return 2 * density * ((high - low) - swing / (2 * math.pi * PERIOD))


# levels

def test_levels_known_answer():
    levels = noise.read_levels(CASES / "levels.txt")
    assert levels["level_zero"] == 0.500664
    assert levels["level_full"] == 0.851781
    assert levels["divider"] == 0.92096
    assert levels["kelvin"] == 300.15


@pytest.mark.parametrize("case", ["levels_garbled.txt", "levels_missing.txt", "levels_nan_text.txt"])
def test_levels_garbled_or_missing_raise(case):
    with pytest.raises(noise.NoiseError):
        noise.read_levels(CASES / case)


# columns

def test_columns_known_answer():
    frequency, (latch, stage1) = noise.read_columns(CASES / "ac_two.txt", 2, True)
    assert list(frequency) == [1e3, 1e4, 1e5]
    assert latch[1] == complex(-341.51, 11.0)
    assert stage1[2] == complex(-30.07, 4.0)


@pytest.mark.parametrize("case", ["ac_short_row.txt", "ac_falling.txt", "ac_word.txt"])
def test_columns_garbled_raise(case):
    with pytest.raises(noise.NoiseError):
        noise.read_columns(CASES / case, 2, True)


def test_columns_wrong_vector_count_raises():
    with pytest.raises(noise.NoiseError):
        noise.read_columns(CASES / "ac_two.txt", 1, True)


# raw spectra

def test_raw_groups_sum_sources_not_totals(tmp_path):
    write_raw(tmp_path / "case.raw", *spectra(STORED))
    frequency, groups = noise.group_spectra(*noise.read_raw(tmp_path / "case.raw"), depth=2)
    assert np.array_equal(frequency, FREQUENCY)
    assert set(groups) == {"xtia.xota", "xtia.xr_feedback", "xrow_r", "xarray.xunit1",
                           "xcomp.xin1", "xcomp.xfeedback_n", "rlower"}
    assert np.allclose(groups["xtia.xr_feedback"], 20e-9 ** 2 + 5e-9 ** 2, rtol=1e-12)
    assert np.allclose(groups["xtia.xota"], 100e-9 ** 2, rtol=1e-12)
    assert np.allclose(groups["rlower"], 1e-9 ** 2, rtol=1e-12)


def test_raw_depth_one_groups_by_instance(tmp_path):
    write_raw(tmp_path / "case.raw", *spectra(STORED))
    _, groups = noise.group_spectra(*noise.read_raw(tmp_path / "case.raw"), depth=1)
    assert np.allclose(groups["xcomp"], 40e-9 ** 2 + 10e-9 ** 2, rtol=1e-12)
    assert np.allclose(groups["xtia"], 100e-9 ** 2 + 20e-9 ** 2 + 5e-9 ** 2, rtol=1e-12)


def test_raw_missing_contribution_raises(tmp_path):
    write_raw(tmp_path / "case.raw", *spectra(STORED, extra=np.full_like(FREQUENCY, 30e-9)))
    with pytest.raises(noise.NoiseError, match="add up"):
        noise.group_spectra(*noise.read_raw(tmp_path / "case.raw"))


def test_raw_without_total_raises(tmp_path):
    names, table = spectra(STORED)
    write_raw(tmp_path / "case.raw", names[:-1], table[:, :-1])
    with pytest.raises(noise.NoiseError, match="onoise_spectrum"):
        noise.group_spectra(*noise.read_raw(tmp_path / "case.raw"))


def test_raw_truncated_raises(tmp_path):
    write_raw(tmp_path / "case.raw", *spectra(STORED))
    data = (tmp_path / "case.raw").read_bytes()
    (tmp_path / "case.raw").write_bytes(data[:-8])
    with pytest.raises(noise.NoiseError, match="bytes"):
        noise.read_raw(tmp_path / "case.raw")


def test_raw_complex_flags_raise(tmp_path):
    write_raw(tmp_path / "case.raw", *spectra(STORED), flags="complex")
    with pytest.raises(noise.NoiseError, match="flags"):
        noise.read_raw(tmp_path / "case.raw")


def test_raw_ascii_raises(tmp_path):
    (tmp_path / "case.raw").write_text("Title: x\nNo. Variables: 2\nNo. Points: 1\nValues:\n0 1 2\n")
    with pytest.raises(noise.NoiseError, match="binary"):
        noise.read_raw(tmp_path / "case.raw")


def test_raw_nan_raises(tmp_path):
    names, table = spectra(STORED)
    table[3, 4] = float("nan")
    write_raw(tmp_path / "case.raw", names, table)
    with pytest.raises(noise.NoiseError, match="nan"):
        noise.read_raw(tmp_path / "case.raw")


# arithmetic

def test_common_source_sees_correlated_double_sampling():
    grid = noise.fine_grid(FREQUENCY)
    flat = np.full_like(grid, 1e-14)
    unity = np.ones_like(grid, dtype=complex)
    variance = noise.decision_variance(grid, flat, flat, unity, unity, PERIOD)
    assert variance == pytest.approx(correlated(1e-14), rel=1e-4)
    low, high = flat_band()
    assert variance == pytest.approx(2e-14 * (high - low), rel=2e-3)


def test_common_source_cancels_at_low_frequency():
    grid = np.arange(1e3, 20e3, 10.0)
    flat = np.full_like(grid, 1e-14)
    unity = np.ones_like(grid, dtype=complex)
    variance = noise.decision_variance(grid, flat, flat, unity, unity, PERIOD)
    small_angle = 1e-14 * (2 * math.pi * PERIOD) ** 2 * (grid[-1] ** 3 - grid[0] ** 3) / 3
    assert variance == pytest.approx(correlated(1e-14, (grid[0], grid[-1])), rel=1e-4)
    assert variance == pytest.approx(small_angle, rel=3e-3)
    assert variance < 1e-2 * 2e-14 * (grid[-1] - grid[0])


def test_settled_fraction_of_one_pole():
    grid = noise.fine_grid(FREQUENCY)
    pole = 1e6
    transfer = 1 / (1 + 1j * grid / pole)
    fraction = noise.settled_fraction(grid, transfer, 0.5e-6)
    assert fraction == pytest.approx(1 - math.exp(-2 * math.pi * pole * 0.5e-6), abs=2e-3)


def test_estimate_known_answer(tmp_path):
    write_case(tmp_path)
    figures = noise.load(tmp_path)
    low, high = flat_band()
    band = high - low
    common = power(STORED, "xtia") + power(STORED, "xrow_r") + power(STORED, "rlower")
    array = power(STORED, "xarray")
    comparator = power(STORED, "xcomp")
    held = 60e-9 ** 2 * band / STAGE1_GAIN ** 2
    clamp = 600e-9 ** 2 * band / LATCH_GAIN ** 2
    variance = correlated(common) + 2 * array * band + 2 * comparator * band + held + clamp
    lsb = (0.851781 - 0.500664) / 255

    assert figures["lsb_mv"] == pytest.approx(1e3 * lsb, rel=1e-9)
    assert figures["common_uv"] == pytest.approx(1e6 * math.sqrt(correlated(common)), rel=1e-3)
    assert figures["array_a_uv"] == pytest.approx(1e6 * math.sqrt(array * band), rel=1e-3)
    assert figures["array_b_uv"] == pytest.approx(1e6 * math.sqrt(array * band), rel=1e-3)
    assert figures["comparator_b_uv"] == pytest.approx(1e6 * math.sqrt(comparator * band), rel=1e-3)
    assert figures["held_uv"] == pytest.approx(1e6 * math.sqrt(held), rel=1e-3)
    assert figures["clamp_uv"] == pytest.approx(1e6 * math.sqrt(clamp), rel=1e-3)
    assert figures["rf_noise_uv"] == pytest.approx(
        1e6 * math.sqrt(correlated(20e-9 ** 2 + 5e-9 ** 2)), rel=1e-3)
    assert figures["row_resistor_noise_uv"] == pytest.approx(1e6 * math.sqrt(correlated(3e-9 ** 2)), rel=1e-3)
    assert figures["switch_uv"] == pytest.approx(1e6 * math.sqrt(10e-9 ** 2 * band), rel=1e-3)
    assert figures["ktc_uv"] == pytest.approx(1e6 * math.sqrt(2 * 1.380649e-23 * 300.15 / 4e-12) / 0.92096)
    assert figures["settled_fraction"] == pytest.approx(1, abs=1e-3)
    assert figures["decision_sigma_uv"] == pytest.approx(1e6 * math.sqrt(variance), rel=2e-3)
    assert figures["decision_3sigma_lsb"] == pytest.approx(3 * math.sqrt(variance) / lsb, rel=2e-3)


def test_estimate_weights_the_decided_leg_by_the_latch_gain(tmp_path):
    write_case(tmp_path)
    reference = noise.load(tmp_path)
    louder = {device: {source: 2 * value for source, value in sources.items()}
              for device, sources in decided().items()}
    write_case(tmp_path, latch=louder)
    figures = noise.load(tmp_path)
    assert figures["array_b_uv"] == pytest.approx(2 * reference["array_b_uv"], rel=1e-6)
    assert figures["array_a_uv"] == pytest.approx(reference["array_a_uv"], rel=1e-6)


def test_estimate_without_array_raises(tmp_path):
    stored = {device: sources for device, sources in STORED.items() if "xarray" not in device}
    write_case(tmp_path, stored=stored)
    with pytest.raises(noise.NoiseError, match="the array in phase A"):
        noise.load(tmp_path)


def test_estimate_silent_row_resistor_raises(tmp_path):
    stored = dict(STORED)
    stored["n.xrow_r.nr1"] = {"body thermal noise": 0.0}
    latch = decided()
    latch["n.xrow_r.nr1"] = {"body thermal noise": 0.0}
    write_case(tmp_path, stored=stored, latch=latch)
    with pytest.raises(noise.NoiseError, match="xrow_r"):
        noise.load(tmp_path)


def test_estimate_missing_file_raises(tmp_path):
    write_case(tmp_path)
    (tmp_path / "held_a.txt").unlink()
    with pytest.raises(OSError):
        noise.load(tmp_path)


def test_main_fails_without_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
