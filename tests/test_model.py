import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lerpcurrent import model
from lerpcurrent.measure import MeasurementError
from lerpcurrent.trim import CONFIGURATIONS

ROOT = Path(__file__).resolve().parents[1]
LSB = 1.4e-3
UNITS = [1, 2, 4, 8, 16, 30.5, 62.5, 126.5]
STEPS = (0.2, 0.4, 0.8, 1.6)


UNIT = 40e-9
LEAKAGE = 2e-12
FULL_SCALE_UNITS = 255.3


def ideal_levels(errors=None):
    """SUM currents of an ideal array, errors maps a configuration to an error in units."""
    errors = errors or {}
    own = {"off": 0.0, "calibration": 1.0, "rounding": 0.1, "phase_b7": 128.1}
    for cell in range(8):
        own[f"cell{cell}"] = UNITS[cell] + (1.6 if cell >= 5 else 0.0)
    for cell in (5, 6, 7):
        own[f"cell{cell}_code0"] = UNITS[cell]
        for bit, step in enumerate(STEPS):
            own[f"cell{cell}_trim{bit}"] = UNITS[cell] + step
    return {name: LEAKAGE + UNIT * (value + errors.get(name, 0.0)) for name, value in own.items()}


def write_weights(path, levels):
    path.write_text("".join(f"{name} value = {value:.12e}\n" for name, value in levels.items()))


def ideal_parameters(**changes):
    parameters = model.weight_parameters(ideal_levels(), FULL_SCALE_UNITS * LSB, 0.5)
    parameters.update(lag=20e-9, tau=30e-9, comparator_offset=0.0, comparator_noise=0.0, seed=1)
    parameters.update(changes)
    return parameters


def test_read_weights_known_answer(tmp_path):
    levels = ideal_levels()
    write_weights(tmp_path / "weights.txt", levels)
    assert model.read_weights(tmp_path / "weights.txt") == pytest.approx(levels, rel=1e-9)


@pytest.mark.parametrize("line", ["cell3 value 0.51", "cell3 value = 0.51 V", "cell3 = 0.51",
                                  "cell3 value = nan", "cell3 value = half", "cell9 value = 0.51"])
def test_read_weights_garbled_line_fails(tmp_path, line):
    write_weights(tmp_path / "weights.txt", ideal_levels())
    with open(tmp_path / "weights.txt", "a") as table:
        table.write(line + "\n")
    with pytest.raises(MeasurementError):
        model.read_weights(tmp_path / "weights.txt")


def test_read_weights_missing_or_twice_fails(tmp_path):
    levels = ideal_levels()
    del levels["cell6_trim2"]
    write_weights(tmp_path / "weights.txt", levels)
    with pytest.raises(MeasurementError, match="cell6_trim2"):
        model.read_weights(tmp_path / "weights.txt")
    write_weights(tmp_path / "weights.txt", ideal_levels())
    with open(tmp_path / "weights.txt", "a") as table:
        table.write("cell0 value = 0.5\n")
    with pytest.raises(MeasurementError, match="twice"):
        model.read_weights(tmp_path / "weights.txt")


def test_weight_parameters_known_answer():
    levels = ideal_levels({"cell7_code0": 0.3, "cell7": 0.3, "cell6_trim1": 0.05})
    parameters = model.weight_parameters(levels, (FULL_SCALE_UNITS + 0.3) * LSB, 0.501)
    assert parameters["vref"] == pytest.approx(0.501)
    assert parameters["cell_weight_3"] == pytest.approx(8 * LSB)
    assert parameters["cell_weight_7"] == pytest.approx(126.8 * LSB)
    assert parameters["trim_step_6_1"] == pytest.approx(0.45 * LSB)
    assert parameters["trim_step_7_1"] == pytest.approx(0.1 * LSB)
    assert parameters["calibration_weight"] == pytest.approx(LSB)
    assert parameters["rounding_weight"] == pytest.approx(0.1 * LSB)
    doubled = model.weight_parameters(levels, 2 * (FULL_SCALE_UNITS + 0.3) * LSB, 0.501)
    assert doubled["cell_weight_3"] == pytest.approx(16 * LSB)
    assert set(CONFIGURATIONS) >= {"cell7_code0", "cell6_trim1"}


def test_level_adds_a_trim_only_with_its_cell():
    parameters = ideal_parameters()
    assert model.level(parameters, 0, (15, 15, 15)) == 0
    assert model.level(parameters, 31, (15, 15, 15)) == pytest.approx(31 * LSB)
    assert model.level(parameters, 64, (8, 0, 8)) == pytest.approx(62.5 * LSB)
    assert model.level(parameters, 64, (8, 9, 8)) == pytest.approx(64.3 * LSB)
    assert model.full_scale_lsb(parameters) == pytest.approx(255.3 / 255 * LSB)


def exponential(lag, tau, start, final, edge=100e-9, stop=1.5e-6):
    time = np.linspace(0, stop, 3001)
    settled = np.clip((time - edge - lag) / tau, 0, None)
    return time, final + (start - final) * np.exp(-settled)


@pytest.mark.parametrize("start, final", [(0.5, 0.85), (0.85, 0.5)])
def test_settling_known_answer(start, final):
    time, row = exponential(40e-9, 25e-9, start, final)
    found = model.settling_parameters(time, row, 100e-9, 100e-9)
    assert found["tau"] == pytest.approx(25e-9, rel=0.01)
    assert found["lag"] == pytest.approx(40e-9, rel=0.02)
    assert (found["start"], found["final"]) == pytest.approx((start, final))


def test_settling_without_step_fails():
    time, row = exponential(40e-9, 25e-9, 0.5, 0.5)
    with pytest.raises(MeasurementError):
        model.settling_parameters(time, row, 100e-9, 100e-9)


def test_step_parameters_reads_the_code_edge():
    time, row = exponential(40e-9, 25e-9, 0.5, 0.85)
    code = np.where(time > 101e-9, 1.2, 0.0)
    found = model.step_parameters({"time": time, "row": row, "code": code}, 1.2)
    assert found["lag"] == pytest.approx(39e-9, rel=0.03)
    with pytest.raises(MeasurementError):
        model.step_parameters({"time": time, "row": row, "code": np.zeros_like(time)}, 1.2)


def test_ramp_figures_known_answer():
    codes = np.arange(256)
    levels = 0.5 + LSB * (codes + 0.3 * np.sin(np.pi * codes / 255))
    levels[128:] += 0.2 * LSB
    inl, dnl, per_carry = model.ramp_figures(levels)
    assert inl == pytest.approx(0.3 + 0.1, abs=0.01)
    assert per_carry[127] == pytest.approx(0.2, abs=0.01)
    assert dnl == pytest.approx(0.2, abs=0.01)
    assert abs(per_carry[63]) < 0.01


def test_sfdr_known_answer():
    sample = np.arange(16384)
    phase = 2 * np.pi * 33 * sample / 16384
    assert model.sfdr(np.sin(phase) + 10 ** (-50 / 20) * np.sin(3 * phase), 33) == pytest.approx(
        50, abs=0.01)
    assert model.sfdr(np.sin(phase) + 10 ** (-42 / 20) * np.cos(7 * phase), 33) == pytest.approx(
        42, abs=0.01)
    with pytest.raises(MeasurementError):
        model.sfdr(np.sin(phase / 33 * 5), 33)


def test_comparator_file_names_every_corner(tmp_path):
    offset, noise = model.read_comparator(model.COMPARATOR, "ff")
    assert offset == pytest.approx(0.0224)
    assert noise == pytest.approx(0.509)
    (tmp_path / "comparator.txt").write_text("offset_mv 0.02\nnoise_3sigma_lsb_tt 0.6\n")
    with pytest.raises(MeasurementError, match="noise_3sigma_lsb_ss"):
        model.read_comparator(tmp_path / "comparator.txt", "ss")
    parameters = ideal_parameters()
    noise = model.comparator_parameters(parameters, 0.03, 0.6)
    assert noise["comparator_offset"] == pytest.approx(3e-5)
    assert noise["comparator_noise"] == pytest.approx(0.2 * model.full_scale_lsb(parameters))


def test_write_parameters_needs_every_name(tmp_path):
    parameters = ideal_parameters()
    model.write_parameters(tmp_path / "parameters.txt", parameters)
    names = [line.split()[0] for line in (tmp_path / "parameters.txt").read_text().splitlines()]
    assert names == model.NAMES
    del parameters["tau"]
    with pytest.raises(MeasurementError, match="tau"):
        model.write_parameters(tmp_path / "parameters.txt", parameters)


POWERUPS = 20


def run_bench(folder, parameters):
    model.write_parameters(folder / "parameters.txt", parameters)
    found = model.run_model(folder, folder / "parameters.txt", POWERUPS)
    return found, model.model_figures(folder, found, parameters, POWERUPS)


@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal")
    found, figures = run_bench(folder, ideal_parameters())
    return folder, found, figures


def test_model_bench_ideal_channel(ideal_run):
    _, found, figures = ideal_run
    assert (found["trim5"], found["trim6"], found["trim7"]) == (7, 7, 6)
    assert figures["carry_dnl_raw_lsb"] == pytest.approx(1 - 0.9 * 255 / 255.3, abs=1e-6)
    assert figures["carry_dnl_lsb"] < 0.15
    assert figures["sfdr_db"] > 55


def test_model_bench_trims_a_heavy_cell(tmp_path):
    heavy = ideal_parameters()
    heavy["cell_weight_6"] += 1.0 * LSB
    found, figures = run_bench(tmp_path, heavy)
    assert found["trim6"] == 2
    assert found["trim5"] == 7
    assert abs(figures["dnl_63_64_lsb"]) < 0.15
    assert figures["carry_dnl_raw_lsb"] == pytest.approx(1.1, abs=0.01)


def test_model_bench_fails_on_an_unknown_parameter(tmp_path):
    model.write_parameters(tmp_path / "parameters.txt", ideal_parameters())
    with open(tmp_path / "parameters.txt", "a") as listing:
        listing.write("cell_weight_8 0.1\n")
    with pytest.raises(MeasurementError):
        model.run_model(tmp_path, tmp_path / "parameters.txt", POWERUPS)


def test_model_bench_powerups_without_noise_repeat_the_first_calibration(ideal_run):
    folder, found, figures = ideal_run
    trims = model.read_powerups(folder / "powerups.txt", POWERUPS)
    assert set(trims) == {(found["trim5"], found["trim6"], found["trim7"])}
    assert figures["carry_dnl_p99_lsb"] == pytest.approx(figures["carry_dnl_lsb"], abs=1e-4)
    assert figures["carry_over_percent"] == 0


def test_model_bench_powerups_draw_new_noise(tmp_path):
    noisy = ideal_parameters(comparator_noise=0.8 * LSB, seed=5)
    found, figures = run_bench(tmp_path, noisy)
    trims = model.read_powerups(tmp_path / "powerups.txt", POWERUPS)
    assert len(set(trims)) > 3
    assert figures["carry_over_percent"] > 0
    assert figures["carry_dnl_powerup_max_lsb"] > figures["carry_dnl_p99_lsb"] - 1e-9


def test_model_figures_fail_on_other_weights(ideal_run):
    folder, found, _ = ideal_run
    other = ideal_parameters()
    other["cell_weight_7"] += 0.05 * LSB
    with pytest.raises(MeasurementError, match="differ from the ramp"):
        model.model_figures(folder, found, other, POWERUPS)


def write_powerups(path, rows, header="powerup trim5 trim6 trim7"):
    path.write_text(header + "\n" + "".join(" ".join(map(str, row)) + "\n" for row in rows))


def test_read_powerups_known_answer(tmp_path):
    write_powerups(tmp_path / "powerups.txt", [(0, 7, 8, 9), (1, 15, 0, 3)])
    assert model.read_powerups(tmp_path / "powerups.txt", 2) == [(7, 8, 9), (15, 0, 3)]


@pytest.mark.parametrize("rows, header", [
    ([(0, 7, 8, 9)], "powerup trim5 trim6 trim7"),
    ([(0, 7, 8, 9), (2, 7, 8, 9)], "powerup trim5 trim6 trim7"),
    ([(1, 7, 8, 9), (0, 7, 8, 9)], "powerup trim5 trim6 trim7"),
    ([(0, 7, 8, 9), (1, 7, 16, 9)], "powerup trim5 trim6 trim7"),
    ([(0, 7, 8, 9), (1, 7, -1, 9)], "powerup trim5 trim6 trim7"),
    ([(0, 7, 8, 9), (1, 7, 8.5, 9)], "powerup trim5 trim6 trim7"),
    ([(0, 7, 8, 9), (1, 7, "x", 9)], "powerup trim5 trim6 trim7"),
    ([(0, 7, 8, 9), (1, 7, 8)], "powerup trim5 trim6 trim7"),
    ([(0, 7, 8, 9), (1, 7, 8, 9)], "powerup trim5 trim6 trim8"),
])
def test_read_powerups_garbled_or_short_fails(tmp_path, rows, header):
    write_powerups(tmp_path / "powerups.txt", rows, header)
    with pytest.raises(MeasurementError):
        model.read_powerups(tmp_path / "powerups.txt", 2)


def test_read_powerups_empty_fails(tmp_path):
    (tmp_path / "powerups.txt").write_text("powerup trim5 trim6 trim7\n")
    with pytest.raises(MeasurementError):
        model.read_powerups(tmp_path / "powerups.txt", 0)


def cell7_carry(trim7):
    """Carry 127 to 128 of the ideal array with cells 5 and 6 at trim code 7, by hand."""
    lower = 1 + 2 + 4 + 8 + 16 + (30.5 + 1.4) + (62.5 + 1.4)
    top = 126.5 + 0.2 * trim7
    return (top - lower) / ((lower + top) / 255) - 1


@pytest.mark.parametrize("high_first", [True, False])
@pytest.mark.parametrize("high_count", [1, 2])
def test_powerup_figures_known_answer(high_first, high_count):
    parameters = ideal_parameters()
    low, high = (7, 7, 6), (7, 7, 10)
    trims = [low] * (100 - high_count)
    trims = [high] * high_count + trims if high_first else trims + [high] * high_count
    figures = model.powerup_figures(parameters, trims)
    low_worst = abs(cell7_carry(6))
    high_worst = abs(cell7_carry(10))
    assert high_worst == pytest.approx(0.698, abs=1e-3)
    assert model.carries_at(parameters, low)[0] == pytest.approx(low_worst, abs=1e-9)
    # the 99th percentile of 100 lies a hundredth of the way from the 99th value to the 100th
    expected = low_worst + 0.01 * (high_worst - low_worst) if high_count == 1 else high_worst
    assert figures["carry_dnl_p99_lsb"] == pytest.approx(expected, abs=1e-9)
    assert figures["carry_over_percent"] == pytest.approx(high_count)
    assert figures["carry_dnl_powerup_max_lsb"] == pytest.approx(high_worst, abs=1e-9)


def test_powerup_figures_without_powerups_fail():
    with pytest.raises(MeasurementError):
        model.powerup_figures(ideal_parameters(), [])


def test_model_settles_through_lag_and_tau(tmp_path):
    bench = tmp_path / "settle.sv"
    bench.write_text("""`timescale 1ns / 1ps
module settle;
    logic clk = 1'b0, rst_n = 1'b0;
    logic [7:0] d = '0;
    real row;
    logic cal_done;
    lc_channel dut (.clk(clk), .rst_n(rst_n), .d(d), .row(row), .cal_done(cal_done));
    initial begin
        dut.load("parameters.txt");
        #500 clk = 1'b1;
        #250 d = 8'd64;
        #250 clk = 1'b0;
        #19 $display("before %.6f", row);
        #31.5 $display("tau %.6f", row);
        #2000 $display("final %.6f", row);
        $finish;
    end
endmodule
""")
    model.write_parameters(tmp_path / "parameters.txt", ideal_parameters())
    program = tmp_path / "settle.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "rtl" / "lc_cal.sv"),
                    str(ROOT / "model" / "lc_channel.sv"), str(bench)], check=True)
    output = subprocess.run(["vvp", "-n", str(program)], cwd=tmp_path, check=True,
                            capture_output=True, text=True).stdout
    values = dict(line.split() for line in output.splitlines() if line[:1].isalpha()
                  and len(line.split()) == 2)
    rise = 64.1 * LSB
    assert float(values["before"]) == pytest.approx(0.5, abs=1e-9)
    assert float(values["tau"]) == pytest.approx(0.5 + rise * (1 - math.exp(-1)), abs=2e-3 * rise)
    assert float(values["final"]) == pytest.approx(0.5 + rise, abs=1e-7)


def test_weight_deck_matches_its_generator(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import gen_model

    gen_model.main(["gen_model.py", str(tmp_path)])
    deck = (tmp_path / "model_weights.sp").read_text()
    assert deck == (ROOT / "benches" / "model_weights.sp").read_text()
    recorded = re.findall(r'echo -n "(\w+) " >> weights.txt', deck)
    assert sorted(recorded) == sorted(CONFIGURATIONS)
