import math
import os
import sys

from lerpcurrent.measure import CARRIES, FULL_SCALE, MeasurementError, carry_dnl, print_figures

TRIMMED_CELLS = (5, 6, 7)
TRIM_BITS = 4
TRIM_CODES = 2 ** TRIM_BITS
MID_CODE = 8
COLD = 0.0
HOT = 70.0
TEMPERATURES = (COLD, HOT)
TABLE = "drift.txt"

CONFIGURATIONS = (
    ["off"] + [f"cell{cell}" for cell in range(8)] + ["calibration", "rounding", "phase_b7"]
    + [f"cell{cell}_code0" for cell in TRIMMED_CELLS]
    + [f"cell{cell}_trim{bit}" for cell in TRIMMED_CELLS for bit in range(TRIM_BITS)])


def parse_record(line):
    words = line.split()
    if len(words) != 5 or words[3] != "=":
        raise MeasurementError(f"unreadable record: {line.strip()}")
    name = words[0]
    if name not in CONFIGURATIONS:
        raise MeasurementError(f"unknown configuration {name}")
    try:
        temperature = float(words[1])
        current = float(words[4])
    except ValueError as error:
        raise MeasurementError(f"unreadable record: {line.strip()}") from error
    if temperature not in TEMPERATURES:
        raise MeasurementError(f"record at {temperature} C, expected {TEMPERATURES}")
    if not math.isfinite(current):
        raise MeasurementError(f"current that is not finite: {line.strip()}")
    return name, temperature, current


def read_table(path):
    with open(path) as table:
        lines = [line for line in table if line.strip()]
    currents = {}
    for line in lines:
        name, temperature, current = parse_record(line)
        if (name, temperature) in currents:
            raise MeasurementError(f"{name} at {temperature:g} C is recorded twice")
        currents[name, temperature] = current
    missing = [f"{name} at {temperature:g} C" for temperature in TEMPERATURES
               for name in CONFIGURATIONS if (name, temperature) not in currents]
    if missing:
        raise MeasurementError(f"{path} has no record of {', '.join(missing)}")
    return currents


class Sources:
    """Own SUM currents of the array's sources at one temperature, with the all-off leakage
    taken out."""

    def __init__(self, currents, temperature):
        def own(name):
            return currents[name, temperature] - currents["off", temperature]

        self.cells = [own(f"cell{cell}") for cell in range(8)]
        self.calibration = own("calibration")
        self.rounding = own("rounding")
        self.phase_b7 = own("phase_b7")
        self.code0 = {cell: own(f"cell{cell}_code0") for cell in TRIMMED_CELLS}
        self.trims = {cell: [own(f"cell{cell}_trim{bit}") - self.code0[cell]
                             for bit in range(TRIM_BITS)] for cell in TRIMMED_CELLS}

    def cell(self, cell, trims=None):
        if trims is None or cell not in TRIMMED_CELLS:
            return self.cells[cell]
        code = trims[TRIMMED_CELLS.index(cell)]
        return self.code0[cell] + sum(step for bit, step in enumerate(self.trims[cell])
                                      if code >> bit & 1)

    def level(self, code, trims=None):
        return sum(self.cell(cell, trims) for cell in range(8) if code >> cell & 1)

    def levels(self, trims=None):
        codes = (0, FULL_SCALE, *CARRIES, *(carry + 1 for carry in CARRIES))
        return {code: self.level(code, trims) for code in codes}


def search(sources):
    """Replays the calibration's search: each trial keeps its code when the cell alone with its
    trial code (phase A) sinks less than the cells below it with their found trims, the
    calibration unit and the rounding source (phase B). The four trim bits are tried from the
    MSB, then the code one up and the code itself."""
    trims = [MID_CODE] * len(TRIMMED_CELLS)
    for index, cell in enumerate(TRIMMED_CELLS):
        phase_b = sources.level(2 ** cell - 1, trims) + sources.calibration + sources.rounding

        def lower(code):
            trial = list(trims)
            trial[index] = code
            return sources.cell(cell, trial) < phase_b

        for bit in reversed(range(TRIM_BITS)):
            if not lower(trims[index]):
                trims[index] -= 2 ** bit
            if bit > 0:
                trims[index] += 2 ** (bit - 1)
        if trims[index] < TRIM_CODES - 1 and lower(trims[index] + 1):
            trims[index] += 1
        if trims[index] > 0 and not lower(trims[index]):
            trims[index] -= 1
    return tuple(trims)


def drift_figures(currents):
    cold, hot = Sources(currents, COLD), Sources(currents, HOT)
    codes = search(cold)
    _, raw_cold = carry_dnl(cold.levels())
    _, raw_hot = carry_dnl(hot.levels())
    _, trimmed_cold = carry_dnl(cold.levels(codes))
    trimmed_hot_worst, trimmed_hot = carry_dnl(hot.levels(codes))
    figures = {
        "carry_drift_lsb": trimmed_hot_worst,
        "carry_change_lsb": max(abs(trimmed_hot[c] - trimmed_cold[c]) for c in CARRIES),
        "carry_dnl_cold_lsb": max(abs(value) for value in trimmed_cold.values()),
        "carry_dnl_raw_cold_lsb": max(abs(value) for value in raw_cold.values()),
        "carry_dnl_raw_hot_lsb": max(abs(value) for value in raw_hot.values()),
        "superposition_error_lsb": max(superposition_error(sources)
                                       for sources in (cold, hot)),
        "trim_sum_error_lsb": max(trim_sum_error(sources) for sources in (cold, hot)),
    }
    for cell, code in zip(TRIMMED_CELLS, codes):
        figures[f"code{cell}"] = code
    for label, dnl in (("raw_cold", raw_cold), ("cold", trimmed_cold), ("hot", trimmed_hot),
                       ("raw_hot", raw_hot)):
        for carry in CARRIES:
            figures[f"dnl_{label}_{carry}_{carry + 1}_lsb"] = dnl[carry]
    return figures


def lsb(sources):
    step = sources.level(FULL_SCALE) / FULL_SCALE
    if not step > 0:
        raise MeasurementError(f"full-scale current {sources.level(FULL_SCALE)} is not positive")
    return step


def superposition_error(sources):
    summed = (sum(sources.cells[cell] for cell in range(7)) + sources.calibration
              + sources.rounding)
    return abs(sources.phase_b7 - summed) / lsb(sources)


def trim_sum_error(sources):
    return max(abs(sources.cells[cell] - sources.cell(cell, [MID_CODE] * len(TRIMMED_CELLS)))
               for cell in TRIMMED_CELLS) / lsb(sources)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m lerpcurrent.trim", file=sys.stderr)
        return 2
    return print_figures(
        "drift", lambda: drift_figures(read_table(os.path.join(os.environ["SIGNOFF_DIR"], TABLE))),
        errors=(OSError, MeasurementError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
