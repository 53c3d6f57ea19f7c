import os
import sys

import numpy as np

CARRIES = (1, 3, 7, 15, 31, 63, 127)
FULL_SCALE = 255


class MeasurementError(Exception):
    pass


def read_table(path):
    with open(path) as table:
        names = table.readline().split()
        rows = [line.split() for line in table if line.strip()]
    if not names or not rows:
        raise MeasurementError(f"{path} holds no data")
    if any(len(row) != len(names) for row in rows):
        raise MeasurementError(f"{path} has a row whose length differs from its header")
    try:
        values = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} holds a value that is not a number") from error
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    names = [plain_name(name) for name in names]
    columns = {name: values[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(columns[names[0]]) <= 0):
        raise MeasurementError(f"{path} has a time column that does not rise")
    return columns


def plain_name(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def column(table, name):
    if name not in table:
        raise MeasurementError(f"column {name} is missing")
    return table[name]


def edges(time, signal, threshold, rising):
    above = signal > threshold
    if rising:
        crossing = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        crossing = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[crossing], time[crossing + 1]
    v0, v1 = signal[crossing], signal[crossing + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample(time, signal, at):
    return np.interp(at, time, signal)


def lsb(level_zero, level_full):
    step = (level_full - level_zero) / FULL_SCALE
    if not step > 0:
        raise MeasurementError(f"full scale {level_full} is not above zero scale {level_zero}")
    return step


def carry_dnl(levels):
    missing = [code for code in (0, FULL_SCALE, *CARRIES, *(c + 1 for c in CARRIES))
               if code not in levels]
    if missing:
        raise MeasurementError(f"no level for codes {missing}")
    step = lsb(levels[0], levels[FULL_SCALE])
    dnl = {carry: (levels[carry + 1] - levels[carry]) / step - 1 for carry in CARRIES}
    worst = max(dnl.values(), key=abs)
    return abs(worst), dnl


def mean_between(time, signal, start, end):
    """Mean of the linearly interpolated signal from exactly start to end."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal are not two columns of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("time or signal holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the time column does not rise")
    if not time[0] <= start < end <= time[-1]:
        raise MeasurementError(f"the window from {start} to {end} is empty, reversed or not "
                               f"inside the time column from {time[0]} to {time[-1]}")
    points, values = window(time, signal, start, end)
    return np.trapezoid(values, points) / (end - start)


def settling_time(time, signal, edge, end, final, tolerance):
    window = (time >= edge) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise MeasurementError(f"no samples after the edge at {edge}")
    outside = np.abs(signal[window] - final) > tolerance
    if outside[-1]:
        raise MeasurementError(f"the signal is still outside the band at {end}")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    t, v = time[window], signal[window]
    # interpolate the last exit from the band
    side = np.sign(v[last] - final)
    edge_value = final + side * tolerance
    t_exit = t[last] + (edge_value - v[last]) * (t[last + 1] - t[last]) / (v[last + 1] - v[last])
    return t_exit - edge


def glitch_impulse(time, signal, edge, period, final):
    window = (time >= edge) & (time <= edge + period)
    if np.count_nonzero(window) < 2:
        raise MeasurementError(f"no samples after the edge at {edge}")
    return abs(np.trapezoid(signal[window] - final, time[window]))


def code_at(table, threshold, at):
    time = column(table, "time")
    code = 0
    for bit in range(8):
        if sample(time, column(table, f"d{bit}"), at) > threshold:
            code |= 1 << bit
    return code


PIN_SKEW = 10e-9


def pin_changes(table, threshold, before):
    """Times before a given time at which any code pin crosses the threshold, with the
    crossings of one change merged."""
    time = column(table, "time")
    crossings = np.sort(np.concatenate([edges(time, column(table, f"d{bit}"), threshold, rising)
                                        for bit in range(8) for rising in (True, False)]))
    crossings = crossings[crossings < before]
    if crossings.size == 0:
        return crossings
    return crossings[np.concatenate(([True], np.diff(crossings) > PIN_SKEW))]


def applied_codes(table, threshold):
    # The switch drivers pass a code on the falling clock edge. After reset the trim logic
    # registers it on the rising edge before, from pins that change on falling edges. In reset,
    # and in the step deck, it comes straight from pins that change at or just after the rising
    # edge. Both are stable halfway between the two edges, where the code is read. Before the
    # clock first rises the drivers are transparent, and a code is applied as the pins change.
    time = column(table, "time")
    clock = column(table, "clk")
    rising = edges(time, clock, threshold, rising=True)
    falling = edges(time, clock, threshold, rising=False)
    result = []
    if rising.size:
        changes = pin_changes(table, threshold, rising[0] - PIN_SKEW)
        for index, change in enumerate(changes):
            following = changes[index + 1] if index + 1 < changes.size else rising[0]
            result.append((change, change, code_at(table, threshold, 0.5 * (change + following))))
    for start in rising:
        later = falling[falling > start]
        if later.size == 0:
            break
        result.append((start, later[0], code_at(table, threshold, 0.5 * (start + later[0]))))
    return result


READ_START = 0.7
READ_END = 0.98


def settled_level(table, apply_edge, period):
    time = column(table, "time")
    row = column(table, "row")
    return mean_between(time, row, apply_edge + READ_START * period, apply_edge + READ_END * period)


def check_window(time, apply_edge, period):
    if apply_edge + READ_END * period > time[-1]:
        raise MeasurementError(f"the table ends at {time[-1]:.6g} s, inside the reading window "
                               f"of the code applied at {apply_edge:.6g} s")


def window(time, signal, start, end):
    """Times and values of the saved points strictly inside a window, with both ends
    interpolated."""
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([sample(time, signal, start)], signal[inside],
                             [sample(time, signal, end)]))
    return points, values


def steady_state(time, signal, start, end, threshold):
    _, values = window(time, signal, start, end)
    if np.all(values > threshold):
        return True
    if np.all(values < threshold):
        return False
    return None


def clock_period(table, threshold):
    time = column(table, "time")
    rising = edges(time, column(table, "clk"), threshold, rising=True)
    if rising.size < 3:
        raise MeasurementError("fewer than three clock edges")
    return float(np.median(np.diff(rising)))


def ramp_levels(table, vdd, end=float("inf")):
    """Levels of the codes applied in reset (raw) and after calibration (trimmed), from the
    cycles applied before end."""
    threshold = vdd / 2
    period = clock_period(table, threshold)
    time = column(table, "time")
    raw, trimmed = {}, {}
    for registered, applied, code in applied_codes(table, threshold):
        if applied >= end:
            break
        check_window(time, applied, period)
        # A window in which reset or cal_done changes belongs to neither ramp, so it is skipped.
        finish = applied + READ_END * period
        released = steady_state(time, column(table, "rst_n"), registered, finish, threshold)
        done = steady_state(time, column(table, "cal_done"), registered, finish, threshold)
        if released is None or done is None:
            continue
        if not released:
            raw[code] = settled_level(table, applied, period)
        elif done:
            trimmed[code] = settled_level(table, applied, period)
    return raw, trimmed


def top_figures(table, vdd):
    raw, trimmed = ramp_levels(table, vdd)
    dnl_raw, _ = carry_dnl(raw)
    dnl_cal, per_carry = carry_dnl(trimmed)
    figures = {
        "carry_dnl_lsb": dnl_cal,
        "carry_dnl_raw_lsb": dnl_raw,
        "fs_v": trimmed[FULL_SCALE],
        "zero_v": trimmed[0],
        "lsb_mv": 1e3 * lsb(trimmed[0], trimmed[FULL_SCALE]),
    }
    for carry, value in per_carry.items():
        figures[f"dnl_{carry}_{carry + 1}_lsb"] = value
    return figures


def step_figures(table, vdd):
    threshold = vdd / 2
    period = clock_period(table, threshold)
    time = column(table, "time")
    row = column(table, "row")
    applied = [(edge, code) for _, edge, code in applied_codes(table, threshold)]
    for edge, _ in applied:
        check_window(time, edge, period)
    # The first cycles see the bias still settling, so each level is read in the last cycle
    # that holds its code.
    levels = {}
    for edge, code in applied:
        levels[code] = settled_level(table, edge, period)
    if 0 not in levels or FULL_SCALE not in levels:
        raise MeasurementError("the step deck shows no code 0 or 255")
    step = lsb(levels[0], levels[FULL_SCALE])
    figures = {}
    for (edge, code), (_, before) in zip(applied[1:], applied[:-1]):
        final = settled_level(table, edge, period)
        if before == 127 and code == 128:
            figures["settle_ns"] = 1e9 * settling_time(time, row, edge, edge + period, final,
                                                       0.5 * step)
            figures["settle_fine_ns"] = 1e9 * settling_time(time, row, edge, edge + period, final,
                                                            0.1 * step)
            figures["glitch_pvs"] = 1e12 * glitch_impulse(time, row, edge, period, final)
        if before == 0 and code == FULL_SCALE:
            settle = 1e9 * settling_time(time, row, edge, edge + period, final, 0.5 * step)
            figures["settle_full_ns"] = max(settle, figures.get("settle_full_ns", settle))
    for name in ("settle_ns", "settle_fine_ns", "glitch_pvs", "settle_full_ns"):
        if name not in figures:
            raise MeasurementError(f"the step deck shows no step for {name}")
    return figures


def print_figures(label, compute, errors=(OSError, ValueError, MeasurementError)):
    """Prints a post-processor's figures, or its error and a failing exit code."""
    try:
        figures = compute()
    except KeyError as error:
        print(f"{label}: {error} is not set", file=sys.stderr)
        return 1
    except errors as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    if len(argv) != 2 or argv[1] not in ("top", "step"):
        print("usage: python3 -m lerpcurrent.measure top|step", file=sys.stderr)
        return 2
    bench = argv[1]

    def figures():
        vdd = float(os.environ["SIGNOFF_VDD"])
        table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], f"{bench}.txt"))
        return top_figures(table, vdd) if bench == "top" else step_figures(table, vdd)

    return print_figures(f"measure {bench}", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
