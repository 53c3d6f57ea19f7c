import math

import numpy as np
import pytest

from lerpcurrent import measure
from lerpcurrent.measure import MeasurementError

PERIOD = 1e-6
VDD = 1.2
ZERO = 0.5
UNIT = 0.35 / 255


def levels_from_weights(weights):
    return {code: ZERO + UNIT * sum(w for bit, w in enumerate(weights) if code >> bit & 1)
            for code in range(256)}


def binary(extra=None):
    weights = [float(2 ** bit) for bit in range(8)]
    for bit, error in (extra or {}).items():
        weights[bit] += error
    return weights


def test_lsb_known_answer():
    assert measure.lsb(0.5, 0.85) == pytest.approx(0.35 / 255, rel=1e-12)


def test_lsb_rejects_reversed_scale():
    with pytest.raises(MeasurementError):
        measure.lsb(0.85, 0.5)


def test_carry_dnl_known_answer():
    worst, dnl = measure.carry_dnl(levels_from_weights(binary({7: 0.51})))
    expected = 1.51 * 255 / 255.51 - 1
    assert worst == pytest.approx(expected, abs=1e-9)
    assert dnl[127] == pytest.approx(expected, abs=1e-9)


def test_carry_dnl_sign_follows_the_error():
    _, high = measure.carry_dnl(levels_from_weights(binary({6: 0.3})))
    _, low = measure.carry_dnl(levels_from_weights(binary({6: -0.3})))
    assert high[63] > 0.25 and low[63] < -0.25


@pytest.mark.parametrize("shift_64, shift_128, carry", [(-0.4, 0.3, 63), (-0.3, 0.4, 127)])
def test_carry_dnl_picks_the_worst_in_either_order(shift_64, shift_128, carry):
    levels = levels_from_weights(binary())
    levels[64] += shift_64 * UNIT
    levels[128] += shift_128 * UNIT
    worst, dnl = measure.carry_dnl(levels)
    assert worst == pytest.approx(0.4, abs=1e-9)
    assert abs(dnl[carry]) == pytest.approx(0.4, abs=1e-9)


def test_carry_dnl_needs_every_carry_code():
    levels = levels_from_weights(binary())
    del levels[64]
    with pytest.raises(MeasurementError):
        measure.carry_dnl(levels)


def exponential(amplitude, tau, final, edge=1e-6, end=2e-6, points=20001):
    time = np.linspace(0, end, points)
    value = np.where(time < edge, final + amplitude, final + amplitude * np.exp(-(time - edge) / tau))
    return time, value


@pytest.mark.parametrize("amplitude", [10e-3, -10e-3])
def test_settling_time_known_answer(amplitude):
    tau, tolerance = 50e-9, 0.5 * UNIT
    time, value = exponential(amplitude, tau, 0.6)
    settle = measure.settling_time(time, value, 1e-6, 2e-6, 0.6, tolerance)
    assert settle == pytest.approx(tau * math.log(abs(amplitude) / tolerance), rel=2e-3)


def test_settling_time_counts_from_the_edge():
    tau, tolerance = 50e-9, 0.5 * UNIT
    time, value = exponential(10e-3, tau, 0.6, edge=1.2e-6)
    early = measure.settling_time(time, value, 1.0e-6, 2e-6, 0.6, tolerance)
    late = measure.settling_time(time, value, 1.2e-6, 2e-6, 0.6, tolerance)
    assert early - late == pytest.approx(0.2e-6, rel=1e-3)


def test_settling_time_fails_when_not_settled():
    time, value = exponential(10e-3, 500e-9, 0.6)
    with pytest.raises(MeasurementError):
        measure.settling_time(time, value, 1e-6, 2e-6, 0.6, 0.5 * UNIT)


@pytest.mark.parametrize("amplitude", [3e-3, -3e-3])
def test_glitch_impulse_known_answer(amplitude):
    tau = 40e-9
    time, value = exponential(amplitude, tau, 0.6)
    impulse = measure.glitch_impulse(time, value, 1e-6, PERIOD, 0.6)
    assert impulse == pytest.approx(abs(amplitude) * tau, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_glitch_impulse_nets_two_lobes(sign):
    # 60 pV s up and 50 pV s down, or the reverse
    time = np.linspace(0, 2e-6, 20001)
    after = np.clip(time - 1e-6, 0, None)
    lobes = 3e-3 * np.exp(-after / 20e-9) - 1e-3 * np.exp(-after / 50e-9)
    value = 0.6 + sign * np.where(time < 1e-6, 0.0, lobes)
    impulse = measure.glitch_impulse(time, value, 1e-6, PERIOD, 0.6)
    assert impulse == pytest.approx(10e-12, rel=0.02)


def test_glitch_impulse_of_balanced_lobes_is_near_zero():
    # 30 pV s up and 30 pV s down
    time = np.linspace(0, 2e-6, 20001)
    after = np.clip(time - 1e-6, 0, None)
    lobes = 1.5e-3 * np.exp(-after / 20e-9) - 0.6e-3 * np.exp(-after / 50e-9)
    value = 0.6 + np.where(time < 1e-6, 0.0, lobes)
    assert measure.glitch_impulse(time, value, 1e-6, PERIOD, 0.6) < 0.5e-12


# A ramp of 0.2 a unit of time, saved densely late in the window and sparsely early. The
# window from 0.5 to 6 holds saved points at 1, 2.5 and 3 only, whose own mean is the ramp's at
# 2, while the window's mean is the ramp's at its middle, 3.25. Mirrored, the window from 4 to
# 9.5 holds 7, 7.5 and 9, whose mean is the ramp's at 8 against 6.75.
RAMP_TIME = np.array([0.0, 1.0, 2.5, 3.0, 7.0, 10.0])


@pytest.mark.parametrize("slope", [0.2, -0.2])
@pytest.mark.parametrize("mirrored, start, end, middle", [(False, 0.5, 6.0, 3.25),
                                                          (True, 4.0, 9.5, 6.75)])
def test_mean_between_of_a_ramp_is_its_value_at_the_window_middle(slope, mirrored, start, end,
                                                                   middle):
    time = 10.0 - RAMP_TIME[::-1] if mirrored else RAMP_TIME
    mean = measure.mean_between(time, 1.0 + slope * time, start, end)
    assert mean == pytest.approx(1.0 + slope * middle, abs=1e-12)


# A ramp of 1 a unit of time that steps up by 1 between the points at 2 and 3. Over the window
# from 0.5 to 5 the interpolated signal's trapezoids are 0.375, 1.5, 3, 4.5 and 5.5, whose sum
# 14.875 over 4.5 is 119/36. The saved points at 1 to 4 alone give 9 over 3.
@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("sign", [1, -1])
def test_mean_between_of_a_ramp_and_step_known_answer(mirrored, sign):
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 6.0])
    value = np.array([0.0, 1.0, 2.0, 4.0, 5.0, 7.0])
    start, end = 0.5, 5.0
    if mirrored:
        time, value = 6.0 - time[::-1], value[::-1]
        start, end = 6.0 - end, 6.0 - start
    mean = measure.mean_between(time, sign * value, start, end)
    assert mean == pytest.approx(sign * 119 / 36, abs=1e-12)


def test_mean_between_reads_a_window_between_two_saved_points():
    # the line from (0, 0) to (4, 8) has the mean 3 from 1 to 2
    assert measure.mean_between(np.array([0.0, 4.0]), np.array([0.0, 8.0]), 1.0, 2.0) == \
        pytest.approx(3.0, abs=1e-12)


def test_mean_between_takes_a_window_on_the_ends_of_the_data():
    # trapezoids of 2 and 6 over 3
    assert measure.mean_between(np.array([0.0, 1.0, 3.0]), np.array([0.0, 4.0, 2.0]), 0.0, 3.0) \
        == pytest.approx(8 / 3, abs=1e-12)


@pytest.mark.parametrize("start, end", [(-1.0, 5.0), (5.0, 11.0), (-2.0, -1.0), (11.0, 12.0),
                                        (3.0, 3.0), (6.0, 0.5), (math.nan, 5.0),
                                        (0.5, math.inf)])
def test_mean_between_rejects_a_window_outside_the_data(start, end):
    with pytest.raises(MeasurementError):
        measure.mean_between(RAMP_TIME, 1.0 + 0.2 * RAMP_TIME, start, end)


@pytest.mark.parametrize("time, signal", [
    ([0.0, 1.0, 2.0], [0.5, 0.6]),
    ([0.0, 1.0, 2.0], [0.5, math.nan, 0.6]),
    ([0.0, math.inf, 2.0], [0.5, 0.6, 0.7]),
    ([0.0, 2.0, 1.0], [0.5, 0.6, 0.7]),
    ([0.0, 1.0, 1.0, 2.0], [0.5, 0.6, 0.7, 0.8]),
    ([0.0], [0.5]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.5, 0.6], [0.7, 0.8]]),
])
def test_mean_between_rejects_garbled_input(time, signal):
    with pytest.raises(MeasurementError):
        measure.mean_between(np.array(time), np.array(signal), 0.25, 0.75)


def clocked_table(schedule, level, registered, settle_tau=30e-9):
    # schedule: (code, reset, done) for each clock cycle; rising edges at k + 0.5 us
    # In the top deck the pins change on the rising edge while reset is asserted.
    step = 2e-9
    cycles = len(schedule)
    time = np.arange(0, (cycles + 1) * PERIOD, step)
    clock = np.where((time % PERIOD) >= 0.5 * PERIOD, VDD, 0.0)
    bits = np.zeros((8, time.size))
    reset = np.zeros(time.size)
    done = np.zeros(time.size)
    row = np.full(time.size, ZERO)
    current = ZERO
    for k, (code, in_reset, in_done) in enumerate(schedule):
        # registered codes change on falling edges, pin codes just after rising edges
        if not registered:
            start = k * PERIOD + 0.6 * PERIOD
        elif in_reset:
            start = k * PERIOD + 0.5 * PERIOD
        else:
            start = k * PERIOD
        span = time >= start
        for bit in range(8):
            bits[bit, span] = VDD * (code >> bit & 1)
        reset[time >= k * PERIOD] = 0.0 if in_reset else VDD
        done[time >= k * PERIOD] = VDD if in_done else 0.0
        applied = (k + 1) * PERIOD
        after = time >= applied
        target = level(code, in_reset)
        row[after] = target + (current - target) * np.exp(-(time[after] - applied) / settle_tau)
        current = target
    table = {"time": time, "clk": clock, "row": row, "rst_n": reset, "cal_done": done}
    table.update({f"d{bit}": bits[bit] for bit in range(8)})
    return table


RAMP = [0, 255, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128]
RAW = levels_from_weights(binary({7: 0.9}))
TRIMMED = levels_from_weights(binary({7: 0.2}))
RAW_DNL = 1.9 * 255 / 255.9 - 1
TRIMMED_DNL = 1.2 * 255 / 255.2 - 1


def top_table():
    # Reset is released in the cycle after code 5, which no carry uses, as in the top deck.
    schedule = ([(code, True, False) for code in RAMP] + [(5, True, False)]
                + [(0, False, False)] * 3
                + [(code, False, True) for code in RAMP] + [(255, False, True)])
    return clocked_table(schedule, lambda code, reset: RAW[code] if reset else TRIMMED[code],
                         registered=True)


def test_applied_codes_read_both_paths():
    # three codes in reset, changed on rising edges, then three registered from falling edges
    schedule = [(1, True, False), (2, True, False), (3, True, False),
                (4, False, False), (5, False, False), (6, False, False)]
    table = clocked_table(schedule, lambda code, reset: RAW[code], registered=True)
    applied = measure.applied_codes(table, VDD / 2)
    assert [code for _, _, code in applied] == [1, 2, 3, 4, 5, 6]
    for k, (registered, edge, _) in enumerate(applied):
        assert registered == pytest.approx((k + 0.5) * PERIOD, abs=5e-9)
        assert edge == pytest.approx((k + 1) * PERIOD, abs=5e-9)


def test_applied_codes_read_the_pins_before_the_clock_starts():
    # the clock is held low for three cycles, so codes 1 to 3 are applied as the pins change
    schedule = [(code, True, False) for code in (1, 2, 3, 4, 5)]
    table = clocked_table(schedule, lambda code, reset: RAW[code], registered=True)
    table["clk"] = np.where(table["time"] < 3 * PERIOD, 0.0, table["clk"])
    applied = measure.applied_codes(table, VDD / 2)
    assert [code for _, _, code in applied] == [1, 2, 3, 4, 5]
    for k, (registered, edge, _) in enumerate(applied[:3]):
        assert registered == pytest.approx((k + 0.5) * PERIOD, abs=5e-9)
        assert edge == pytest.approx((k + 0.5) * PERIOD, abs=5e-9)
    for k, (registered, edge, _) in enumerate(applied[3:], start=3):
        assert registered == pytest.approx((k + 0.5) * PERIOD, abs=5e-9)
        assert edge == pytest.approx((k + 1) * PERIOD, abs=5e-9)


def cut(table, end):
    keep = table["time"] <= end
    return {name: values[keep] for name, values in table.items()}


def test_top_figures_split_raw_and_trimmed():
    figures = measure.top_figures(top_table(), VDD)
    assert figures["carry_dnl_raw_lsb"] == pytest.approx(RAW_DNL, abs=2e-3)
    assert figures["carry_dnl_lsb"] == pytest.approx(TRIMMED_DNL, abs=2e-3)
    assert figures["fs_v"] == pytest.approx(TRIMMED[255], abs=1e-5)
    assert figures["zero_v"] == pytest.approx(TRIMMED[0], abs=1e-5)


def test_top_figures_skip_a_window_in_which_reset_rises():
    # Code 128 is registered in reset once more and reset rises in the middle of its window,
    # whose level is off by 0.6 LSB.
    schedule = ([(code, True, False) for code in RAMP] + [(128, True, False)]
                + [(0, False, False)] * 3
                + [(code, False, True) for code in RAMP] + [(255, False, True)])
    table = clocked_table(schedule, lambda code, reset: RAW[code] if reset else TRIMMED[code],
                          registered=True)
    time = table["time"]
    table["rst_n"] = np.where(time >= 17.5e-6, VDD, 0.0)
    table["row"] = table["row"] + np.where((time >= 17e-6) & (time < 18e-6), 0.6 * UNIT, 0.0)
    figures = measure.top_figures(table, VDD)
    assert figures["carry_dnl_raw_lsb"] == pytest.approx(RAW_DNL, abs=2e-3)


def test_top_figures_skip_a_window_in_which_cal_done_falls():
    # cal_done falls in the window of the last code 255, whose level is off by 0.1 V
    table = top_table()
    time = table["time"]
    table["cal_done"] = np.where(time >= 37.5e-6, 0.0, table["cal_done"])
    table["row"] = table["row"] + np.where(time >= 37e-6, 0.1, 0.0)
    figures = measure.top_figures(table, VDD)
    assert figures["fs_v"] == pytest.approx(TRIMMED[255], abs=1e-5)


@pytest.mark.parametrize("end", [8.3e-6, 28.3e-6, 37.85e-6])
def test_top_figures_raise_when_cut(end):
    with pytest.raises(MeasurementError):
        measure.top_figures(cut(top_table(), end), VDD)


def search_table(search_codes, done):
    # Every level after the release reads half an LSB high, which a carry does not see, but
    # a search cycle mistaken for a ramp cycle does.
    schedule = ([(code, True, False) for code in RAMP] + [(5, True, False)]
                + [(code, False, False) for code in search_codes])
    if done:
        schedule += [(code, False, True) for code in RAMP] + [(255, False, True)]
    else:
        schedule += [(0, False, False)]
    return clocked_table(schedule,
                         lambda code, reset: RAW[code] if reset else TRIMMED[code] + 0.5 * UNIT,
                         registered=True)


def test_top_figures_leave_out_the_search_cycles():
    figures = measure.top_figures(search_table([128, 64, 32], done=True), VDD)
    assert figures["carry_dnl_raw_lsb"] == pytest.approx(RAW_DNL, abs=2e-3)
    assert figures["carry_dnl_lsb"] == pytest.approx(TRIMMED_DNL, abs=2e-3)


def test_top_figures_need_cal_done():
    with pytest.raises(MeasurementError):
        measure.top_figures(search_table(RAMP + [255], done=False), VDD)


def test_top_figures_need_the_trimmed_ramp():
    levels = levels_from_weights(binary())
    table = clocked_table([(code, True, False) for code in RAMP] + [(0, True, False)],
                          lambda code, reset: levels[code], registered=True)
    with pytest.raises(MeasurementError):
        measure.top_figures(table, VDD)


STEP_TAU = 30e-9
STEP_CODES = (0, 255, 127, 128, 0, 255)


def step_table(codes=STEP_CODES):
    levels = levels_from_weights(binary())
    schedule = [(0, False, False)] * 2 + [(code, False, False) for code in codes]
    return clocked_table(schedule + [(codes[-1], False, False)], lambda code, reset: levels[code],
                         registered=False, settle_tau=STEP_TAU)


def check_step_figures(figures):
    assert figures["settle_ns"] == pytest.approx(1e9 * STEP_TAU * math.log(2), rel=0.05)
    assert figures["settle_fine_ns"] == pytest.approx(1e9 * STEP_TAU * math.log(10), rel=0.02)
    assert figures["settle_full_ns"] == pytest.approx(1e9 * STEP_TAU * math.log(2 * 255), rel=0.02)
    assert figures["glitch_pvs"] == pytest.approx(1e12 * UNIT * STEP_TAU, rel=0.02)


def test_step_figures_known_answer():
    check_step_figures(measure.step_figures(step_table(), VDD))


def test_step_figures_ignore_an_off_first_cycle():
    # The first code 0 cycle reads 20 mV high, as while the bias still settles.
    table = step_table()
    time = table["time"]
    table["row"] = table["row"] + np.where((time >= 1e-6) & (time < 2e-6), 20e-3, 0.0)
    check_step_figures(measure.step_figures(table, VDD))


@pytest.mark.parametrize("slow_edge", [4e-6, 8e-6])
def test_step_figures_take_the_slower_full_scale_step(slow_edge):
    table = step_table()
    time = table["time"]
    levels = levels_from_weights(binary())
    after = (time >= slow_edge) & (time < slow_edge + PERIOD)
    table["row"][after] = levels[255] - 0.35 * np.exp(-(time[after] - slow_edge) / (2 * STEP_TAU))
    figures = measure.step_figures(table, VDD)
    assert figures["settle_full_ns"] == pytest.approx(1e9 * 2 * STEP_TAU * math.log(2 * 255),
                                                      rel=0.02)


def test_step_figures_need_the_full_scale_step():
    with pytest.raises(MeasurementError):
        measure.step_figures(step_table((0, 128, 255, 127, 128, 0)), VDD)


@pytest.mark.parametrize("end", [5.5e-6, 9.5e-6, 9.85e-6])
def test_step_figures_raise_when_cut(end):
    with pytest.raises(MeasurementError):
        measure.step_figures(cut(step_table(), end), VDD)


def test_clock_period_needs_three_edges():
    time = np.arange(0, 2.2e-6, 2e-9)
    clock = np.where((time % PERIOD) >= 0.5 * PERIOD, VDD, 0.0)
    with pytest.raises(MeasurementError):
        measure.clock_period({"time": time, "clk": clock}, VDD / 2)


def write(path, text):
    path.write_text(text)
    return path


def test_read_table_reads_named_columns(tmp_path):
    table = measure.read_table(write(tmp_path / "t.txt", "time v(row)\n0 0.5\n1e-9 0.6\n"))
    assert list(table) == ["time", "row"]
    assert table["row"][1] == pytest.approx(0.6)


@pytest.mark.parametrize("text", ["", "time row\n", "time row\n0 0.5\n1e-9\n",
                                  "time row\n0 0.5\n1e-9 nan\n", "time row\n0 0.5\n1e-9 x\n",
                                  "time row\n1e-9 0.5\n0 0.6\n", "time row\n0 0.5\n0 0.6\n"])
def test_read_table_rejects_garbled_input(tmp_path, text):
    with pytest.raises(MeasurementError):
        measure.read_table(write(tmp_path / "t.txt", text))


def test_main_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert measure.main(["measure", "step"]) == 1


def test_main_fails_without_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["measure", "top"]) == 1


def test_main_rejects_an_unknown_bench():
    assert measure.main(["measure", "other"]) == 2
