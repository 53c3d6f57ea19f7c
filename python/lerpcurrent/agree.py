import os
import sys
from pathlib import Path

import numpy as np

from lerpcurrent import model
from lerpcurrent.measure import (CARRIES, FULL_SCALE, MeasurementError, applied_codes,
                                 carry_dnl, check_window, clock_period, column, edges, lsb,
                                 print_figures, ramp_levels, read_table, settled_level,
                                 steady_state)
from lerpcurrent.trim import TRIM_BITS, TRIMMED_CELLS

TABLE = "agree.txt"

# these two match the localparams of benches/lc_cal_agree_cosim.sv
TRIGGER = 90
STATES = 18

FORCED = (["off"] + [f"cell{cell}_{name}" for cell in TRIMMED_CELLS
                     for name in ["code0"] + [f"trim{bit}" for bit in range(TRIM_BITS)]]
          + ["calibration", "rounding"])


def forced_levels(table, vdd):
    """Levels of the forced states, which start on the rising edge that registers the trigger
    code after calibration, one a cycle."""
    threshold = vdd / 2
    period = clock_period(table, threshold)
    time = column(table, "time")
    cycles = applied_codes(table, threshold)
    start = None
    for index, (registered, _, code) in enumerate(cycles):
        done = steady_state(time, column(table, "cal_done"), registered - 0.1 * period,
                            registered, threshold)
        if done and code == TRIGGER:
            start = index
            break
    if start is None:
        raise MeasurementError(f"no trigger code {TRIGGER} after calibration")
    if start + STATES > len(cycles):
        raise MeasurementError(f"the table ends after {len(cycles) - start} of {STATES} "
                               "forced states")
    levels = {}
    for name, (_, applied, _) in zip(FORCED, cycles[start:start + STATES]):
        check_window(time, applied, period)
        levels[name] = settled_level(table, applied, period)
    return levels, cycles[start][1]


def trim_codes(table, vdd, at):
    time = column(table, "time")
    codes = []
    for cell in TRIMMED_CELLS:
        code = 0
        for bit in range(TRIM_BITS):
            if np.interp(at, time, column(table, f"xdut.t{cell}_{bit}")) > vdd / 2:
                code |= 1 << bit
        codes.append(code)
    return tuple(codes)


def rising_step(table, vdd, trimmed_from):
    """Lag and time constant from the full-scale rise of the trimmed carries (0 then 255). The
    fall that follows undershoots, so a first-order fit does not hold there."""
    threshold = vdd / 2
    period = clock_period(table, threshold)
    time = column(table, "time")
    row = column(table, "row")
    cycles = [cycle for cycle in applied_codes(table, threshold) if cycle[1] > trimmed_from]
    for (_, _, before), (_, applied, code) in zip(cycles, cycles[1:]):
        if before == 0 and code == FULL_SCALE:
            window = (time >= applied - 0.2 * period) & (time <= applied + 0.98 * period)
            found = model.settling_parameters(time[window], row[window], applied,
                                              0.28 * period)
            return {"lag": found["lag"], "tau": found["tau"]}
    raise MeasurementError("the trimmed carries hold no step from 0 to 255")


# In reset the comparator auto-zeroes on ROW, and code 0 after full scale is still settling in
# its reading window, so every weight is taken against the forced all-off level, and the cells
# below the trimmed ones from the trimmed carries.
def parameters_from(trimmed, forced):
    off = forced["off"]
    parameters = {"vref": off}
    for cell in range(8):
        if cell in TRIMMED_CELLS:
            parameters[f"cell_weight_{cell}"] = forced[f"cell{cell}_code0"] - off
        else:
            parameters[f"cell_weight_{cell}"] = trimmed[2 ** cell] - off
    for cell in TRIMMED_CELLS:
        for bit in range(TRIM_BITS):
            parameters[f"trim_step_{cell}_{bit}"] = (forced[f"cell{cell}_trim{bit}"]
                                                     - forced[f"cell{cell}_code0"])
    parameters["calibration_weight"] = forced["calibration"] - off
    parameters["rounding_weight"] = forced["rounding"] - off
    return parameters


def draw_delta(raw, parameters):
    """Worst difference between a top cell's weight at mid trim read from the untrimmed carries
    and rebuilt from its forced trim states, in LSB."""
    step = lsb(raw[0], raw[FULL_SCALE])
    return max(abs(raw[2 ** cell] - parameters["vref"] - parameters[f"cell_weight_{cell}"]
                   - parameters[f"trim_step_{cell}_3"]) for cell in TRIMMED_CELLS) / step


def dnl_delta(transistor, modelled):
    return max(abs(transistor[carry] - modelled[carry]) for carry in CARRIES)


def figures():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(folder / TABLE)

    forced, forced_from = forced_levels(table, vdd)
    raw, trimmed = ramp_levels(table, vdd, forced_from)
    _, raw_dnl = carry_dnl(raw)
    _, trimmed_dnl = carry_dnl(trimmed)
    done = edges(column(table, "time"), column(table, "cal_done"), vdd / 2, rising=True)
    if done.size != 1:
        raise MeasurementError(f"cal_done rises {done.size} times, expected once")
    transistor_trims = trim_codes(table, vdd, forced_from - 0.6e-6)

    parameters = parameters_from(trimmed, forced)
    parameters.update(rising_step(table, vdd, done[0]))
    # The comparator of this draw has its own residual offset, which the run does not expose,
    # and the comparator bench's worst magnitude belongs to another draw, so the model here
    # decides without offset. Transient runs hold no device noise, so it decides without noise.
    parameters.update(model.comparator_parameters(parameters, 0.0, 0.0))
    parameters["seed"] = 1
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    model.write_parameters(model_folder / "parameters.txt", parameters)
    found = model.run_model(model_folder, model_folder / "parameters.txt")
    _, _, model_raw = model.ramp_figures(model.read_ramp(model_folder / "raw_ramp.txt"))
    _, _, model_trimmed = model.ramp_figures(model.read_ramp(model_folder / "ramp.txt"))

    result = {
        "dnl_delta_lsb": max(dnl_delta(raw_dnl, model_raw), dnl_delta(trimmed_dnl, model_trimmed)),
        "dnl_delta_raw_lsb": dnl_delta(raw_dnl, model_raw),
        "dnl_delta_cal_lsb": dnl_delta(trimmed_dnl, model_trimmed),
        "draw_delta_lsb": draw_delta(raw, parameters),
        "carry_dnl_raw_lsb": max(abs(value) for value in raw_dnl.values()),
        "carry_dnl_lsb": max(abs(value) for value in trimmed_dnl.values()),
        "model_carry_dnl_raw_lsb": max(abs(value) for value in model_raw.values()),
        "model_carry_dnl_lsb": max(abs(value) for value in model_trimmed.values()),
        "lag_ns": 1e9 * parameters["lag"],
        "tau_ns": 1e9 * parameters["tau"],
    }
    for cell, code in zip(TRIMMED_CELLS, transistor_trims):
        result[f"trim{cell}"] = code
        result[f"model_trim{cell}"] = found[f"trim{cell}"]
    return result


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m lerpcurrent.agree", file=sys.stderr)
        return 2
    return print_figures("agree", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
