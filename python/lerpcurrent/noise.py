import math
import os
import re
import sys

import numpy as np

from lerpcurrent.measure import print_figures

BOLTZMANN = 1.380649e-23
DECISION_PERIOD = 1e-6
PHASE_B_SETTLING = 0.5e-6
FINE_STEP = 1e3

NAMED_SHARES = {
    "rf_noise_uv": "xtia.xr_feedback",
    "row_resistor_noise_uv": "xrow_r",
    "ota_noise_uv": "xtia.xota",
}
SWITCHES = ("xcomp.xfeedback_n", "xcomp.xfeedback_p", "xcomp.xsample_ref_n", "xcomp.xsample_ref_p")
LEVELS = ("level_a", "level_b", "level_zero", "level_full", "divider", "kelvin")

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
DEVICE_KINDS = re.compile(r"^[a-z]\.")


class NoiseError(Exception):
    pass


def read_levels(path):
    levels = {}
    with open(path) as listing:
        for number, line in enumerate(listing, 1):
            if not line.strip():
                continue
            match = LINE.match(line)
            if not match:
                raise NoiseError(f"{path}:{number}: unparsable line {line.strip()!r}")
            try:
                levels[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise NoiseError(f"{path}:{number}: {match.group(1)} is not a number") from error
    missing = [name for name in LEVELS if name not in levels]
    if missing:
        raise NoiseError(f"{path} lacks {', '.join(missing)}")
    return levels


def read_raw(path):
    with open(path, "rb") as raw:
        data = raw.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path} is not a binary ngspice raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    variables = None
    names = []
    for number, line in enumerate(header):
        if variables is not None:
            parts = line.split("\t")
            if len(parts) < 4 or parts[0] != "" or not parts[1].isdigit():
                raise NoiseError(f"{path}: unparsable variable line {line!r}")
            names.append(parts[2])
        elif line == "Variables:":
            variables = number
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise NoiseError(f"{path}: no variable or point count") from error
    if fields.get("Flags") != "real":
        raise NoiseError(f"{path}: flags {fields.get('Flags')!r}, expected real")
    if len(names) != count:
        raise NoiseError(f"{path}: {len(names)} variables listed, {count} announced")
    values = data[marker + len(b"Binary:\n"):]
    if len(values) != 8 * count * points:
        raise NoiseError(f"{path}: {len(values)} bytes of data, expected {8 * count * points}")
    table = np.frombuffer(values, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: data hold nan or inf")
    if names[0] != "frequency":
        raise NoiseError(f"{path}: first variable is {names[0]!r}, not frequency")
    return names, table


def read_columns(path, vectors, complex_values):
    width = 3 if complex_values else 2
    rows = []
    with open(path) as listing:
        for number, line in enumerate(listing, 1):
            if not line.strip():
                continue
            try:
                row = [float(field) for field in line.split()]
            except ValueError as error:
                raise NoiseError(f"{path}:{number}: unparsable line {line.strip()!r}") from error
            if len(row) != width * vectors:
                raise NoiseError(f"{path}:{number}: {len(row)} columns, expected {width * vectors}")
            rows.append(row)
    if len(rows) < 2:
        raise NoiseError(f"{path} holds fewer than two points")
    table = np.array(rows)
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{path}: frequencies do not rise")
    columns = []
    for index in range(vectors):
        base = width * index
        if not np.array_equal(table[:, base], frequency):
            raise NoiseError(f"{path}: vector {index + 1} has another frequency column")
        if complex_values:
            columns.append(table[:, base + 1] + 1j * table[:, base + 2])
        else:
            columns.append(table[:, base + 1])
    return frequency, columns


def device_group(name, depth):
    parts = DEVICE_KINDS.sub("", name).split(".")
    if len(parts) == 1:
        return parts[0].rsplit("_", 1)[0]
    return ".".join(parts[:-1][:depth])


def group_spectra(names, table, depth=1):
    # Every device lists its total and then its sources, so only names that no other name
    # extends with an underscore are summed.
    contributions = [name for name in names if name.startswith("onoise_")]
    if "onoise_spectrum" not in names:
        raise NoiseError("no onoise_spectrum")
    labels = sorted(set(contributions) - {"onoise_spectrum"})
    totals = set()
    for index, label in enumerate(labels):
        for other in labels[index + 1:]:
            if not other.startswith(label):
                break
            if other.startswith(label + "_"):
                totals.add(label)
                break
    groups = {}
    for column, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum" or name in totals:
            continue
        key = device_group(name[len("onoise_"):], depth)
        groups[key] = groups.get(key, 0) + table[:, column] ** 2
    if not groups:
        raise NoiseError("no noise contribution listed")
    total = table[:, names.index("onoise_spectrum")] ** 2
    summed = sum(groups.values())
    if not np.allclose(summed, total, rtol=1e-3, atol=0):
        worst = np.max(np.abs(summed / np.where(total > 0, total, np.inf) - 1))
        raise NoiseError(f"contributions do not add up to onoise_spectrum (worst {worst:.3g})")
    return table[:, 0], groups


def select(groups, prefix):
    power = 0
    for key, value in groups.items():
        if key == prefix or key.startswith(prefix + "."):
            power = power + value
    return power


def fine_grid(frequency):
    start = math.ceil(frequency[0] / FINE_STEP) * FINE_STEP
    return np.arange(start, frequency[-1], FINE_STEP)


def power_on(grid, frequency, power):
    power = np.asarray(power, dtype=float) * np.ones_like(frequency)
    if np.any(power < 0):
        raise NoiseError("negative noise power")
    floor = np.max(power) * 1e-30 + 1e-300
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(power + floor)))


def transfer_on(grid, frequency, transfer):
    magnitude = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.abs(transfer))))
    phase = np.interp(np.log(grid), np.log(frequency), np.unwrap(np.angle(transfer)))
    return magnitude * np.exp(1j * phase)


def integrate(grid, density):
    return float(np.trapezoid(density, grid))


def settled_fraction(grid, transfer, time):
    # step response of a causal transfer from its real part, the band below the grid taken flat
    below = 2 * np.pi * grid[0] * time
    above = integrate(grid, transfer.real * np.sin(2 * np.pi * grid * time) / grid)
    return 2 / np.pi * (below + above)


def decision_variance(grid, stored, decided, stored_transfer, decided_transfer, period):
    # A source common to both phases reaches the decision as its value at the strobe minus its
    # value stored one period earlier, each through its own phase's path.
    turn = np.angle(decided_transfer) - np.angle(stored_transfer) - 2 * np.pi * grid * period
    density = stored + decided - 2 * np.sqrt(stored * decided) * np.cos(turn)
    return integrate(grid, density)


def estimate(levels, stored, decided, stored_ac, decided_ac, held, clamp):
    frequency_a, groups_a = stored
    frequency_b, groups_b = decided
    if not np.array_equal(frequency_a, frequency_b):
        raise NoiseError("the two noise runs have other frequencies")
    grid = fine_grid(frequency_a)

    ac_frequency_a, (stored_gain,) = stored_ac
    ac_frequency_b, (latch_gain, stage1_gain) = decided_ac
    latch_low = latch_gain[0]
    stage1_low = abs(stage1_gain[0])
    if abs(latch_low) <= 0 or stage1_low <= 0 or abs(stored_gain[0]) <= 0:
        raise NoiseError("a comparator gain is zero")
    stored_transfer = transfer_on(grid, ac_frequency_a, stored_gain)
    decided_transfer = transfer_on(grid, ac_frequency_b, latch_gain / latch_low)
    referred = 1 / abs(latch_low) ** 2

    def shares(prefixes, label):
        stored_power = sum(select(groups_a, prefix) for prefix in prefixes)
        decided_power = sum(select(groups_b, prefix) for prefix in prefixes) * referred
        for phase, power in (("A", stored_power), ("B", decided_power)):
            if not np.any(np.asarray(power) > 0):
                raise NoiseError(f"no noise from {label} in phase {phase}")
        return power_on(grid, frequency_a, stored_power), power_on(grid, frequency_a, decided_power)

    figures = {}
    common = [key for key in set(groups_a) | set(groups_b)
              if not (key == "xarray" or key.startswith("xarray.") or key == "xcomp"
                      or key.startswith("xcomp."))]
    variances = {}
    shares(common, "the sources common to both phases")
    variances["common"] = 0
    for key in common:
        stored_power = power_on(grid, frequency_a, select(groups_a, key))
        decided_power = power_on(grid, frequency_a, select(groups_b, key) * referred)
        variances["common"] += decision_variance(grid, stored_power, decided_power,
                                                 stored_transfer, decided_transfer, DECISION_PERIOD)
    stored_array, decided_array = shares(["xarray"], "the array")
    variances["array_a"] = integrate(grid, stored_array)
    variances["array_b"] = integrate(grid, decided_array)
    stored_comparator, decided_comparator = shares(["xcomp"], "the comparator")
    variances["comparator_a"] = integrate(grid, stored_comparator)
    variances["comparator_b"] = integrate(grid, decided_comparator)

    held_frequency, (held_spectrum,) = held
    clamp_frequency, (clamp_spectrum,) = clamp
    for name, spectrum in (("held", held_spectrum), ("clamp", clamp_spectrum)):
        if not np.any(spectrum > 0):
            raise NoiseError(f"no noise on the {name} capacitors")
    variances["held"] = integrate(grid, power_on(grid, held_frequency, held_spectrum ** 2)) / stage1_low ** 2
    variances["clamp"] = integrate(grid, power_on(grid, clamp_frequency, clamp_spectrum ** 2)) * referred

    for name, variance in variances.items():
        if not variance > 0:
            raise NoiseError(f"the {name} share is {variance}")
        figures[f"{name}_uv"] = 1e6 * math.sqrt(variance)

    for figure, prefix in NAMED_SHARES.items():
        stored_power, decided_power = shares([prefix], prefix)
        variance = decision_variance(grid, stored_power, decided_power,
                                     stored_transfer, decided_transfer, DECISION_PERIOD)
        if not variance > 0:
            raise NoiseError(f"{prefix} makes no noise at the decision")
        figures[figure] = 1e6 * math.sqrt(variance)

    switch_power = sum(select(groups_a, name) for name in SWITCHES)
    if not np.any(np.asarray(switch_power) > 0):
        raise NoiseError("the auto-zero switches make no noise")
    figures["switch_uv"] = 1e6 * math.sqrt(integrate(grid, power_on(grid, frequency_a, switch_power)))
    figures["ktc_uv"] = 1e6 * math.sqrt(2 * BOLTZMANN * levels["kelvin"] / 4e-12) / levels["divider"]

    lsb = (levels["level_full"] - levels["level_zero"]) / 255
    if not lsb > 0:
        raise NoiseError(f"LSB of {lsb} V")
    # The phase-B code reaches ROW half a period before the strobe, so only this share of the
    # step is at the latch when it decides, while the noise is there in full.
    settled = settled_fraction(grid, decided_transfer, PHASE_B_SETTLING)
    if not 0 < settled <= 1.05:
        raise NoiseError(f"settled share of the phase-B step is {settled}")
    sigma = math.sqrt(sum(variances.values())) / settled
    figures["settled_fraction"] = settled
    figures["lsb_mv"] = 1e3 * lsb
    figures["decision_sigma_uv"] = 1e6 * sigma
    figures["decision_3sigma_lsb"] = 3 * sigma / lsb
    return figures


def load(folder):
    join = lambda name: os.path.join(folder, name)
    levels = read_levels(join("levels.txt"))
    stored = group_spectra(*read_raw(join("stored_a.raw")), depth=2)
    decided = group_spectra(*read_raw(join("latch_b.raw")), depth=2)
    stored_ac = read_columns(join("ac_a.txt"), 1, True)
    decided_ac = read_columns(join("ac_b.txt"), 2, True)
    held = read_columns(join("held_a.txt"), 1, False)
    clamp = read_columns(join("clamp_a.txt"), 1, False)
    return estimate(levels, stored, decided, stored_ac, decided_ac, held, clamp)


def main():
    return print_figures("noise", lambda: load(os.environ["SIGNOFF_DIR"]),
                         errors=(OSError, NoiseError))


if __name__ == "__main__":
    sys.exit(main())
