import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from lerpcurrent.measure import (CARRIES, FULL_SCALE, MeasurementError, carry_dnl, edges, lsb,
                                 print_figures, read_table)
from lerpcurrent.trim import CONFIGURATIONS, TRIM_BITS, TRIMMED_CELLS

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / "lc_cal.sv", ROOT / "model" / "lc_channel.sv",
           ROOT / "model" / "lc_channel_bench.sv"]
COMPARATOR = ROOT / "model" / "comparator.txt"
WEIGHT_DECK = "model_weights"
STEP_DECK = "model_step"
WEIGHT_TABLE = "weights.txt"
STEP_TABLE = "model_step.txt"
SINE_SAMPLES = 16384
SINE_CYCLES = 33
MID_CODE = 8
TRIM_CODES = 16

# calibrations with fresh decision noise, and the share of them that the carry limit may miss
POWERUPS = 1000
POWERUP_PERCENTILE = 99
CARRY_LIMIT = 0.5

# The carries of the first calibration, added up from the weights, must match its ramp, whose
# levels are read after at least 60 time constants.
STATIC_AGREEMENT = 1e-3

# settling fit over the tail, between these shares of the step still to go
FIT_START = 0.3
FIT_END = 0.003
FINAL_WINDOW = 100e-9

NAMES = ([f"cell_weight_{cell}" for cell in range(8)]
         + [f"trim_step_{cell}_{bit}" for cell in TRIMMED_CELLS for bit in range(TRIM_BITS)]
         + ["calibration_weight", "rounding_weight", "vref", "lag", "tau",
            "comparator_offset", "comparator_noise", "seed"])

WEIGHT_RECORD = re.compile(r"^(\w+)\s+value\s*=\s*(\S+)\s*$")


def read_weights(path):
    levels = {}
    with open(path) as table:
        for number, line in enumerate(table, 1):
            if not line.strip():
                continue
            match = WEIGHT_RECORD.match(line)
            if not match:
                raise MeasurementError(f"{path}:{number}: unreadable record {line.strip()!r}")
            name = match.group(1)
            if name not in CONFIGURATIONS:
                raise MeasurementError(f"{path}:{number}: unknown configuration {name}")
            if name in levels:
                raise MeasurementError(f"{path}:{number}: {name} is recorded twice")
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise MeasurementError(f"{path}:{number}: {name} is not a number") from error
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: {name} is not finite")
            levels[name] = value
    missing = [name for name in CONFIGURATIONS if name not in levels]
    if missing:
        raise MeasurementError(f"{path} has no record of {', '.join(missing)}")
    return levels


def weight_parameters(currents, rise, vref):
    """Model weights in volts from the SUM currents of each source on alone, scaled so that
    every cell at mid trim gives the full-scale rise of the step deck."""
    own = {name: current - currents["off"] for name, current in currents.items()}
    full_scale = sum(own[f"cell{cell}"] for cell in range(8))
    if not full_scale > 0:
        raise MeasurementError(f"the cells sink {full_scale} A at full scale")
    ohms = rise / full_scale
    parameters = {"vref": vref}
    for cell in range(8):
        name = f"cell{cell}_code0" if cell in TRIMMED_CELLS else f"cell{cell}"
        parameters[f"cell_weight_{cell}"] = ohms * own[name]
    for cell in TRIMMED_CELLS:
        for bit in range(TRIM_BITS):
            parameters[f"trim_step_{cell}_{bit}"] = ohms * (own[f"cell{cell}_trim{bit}"]
                                                            - own[f"cell{cell}_code0"])
    parameters["calibration_weight"] = ohms * own["calibration"]
    parameters["rounding_weight"] = ohms * own["rounding"]
    return parameters


def full_scale_lsb(parameters, trims=(MID_CODE,) * len(TRIMMED_CELLS)):
    return level(parameters, FULL_SCALE, trims) / FULL_SCALE


def cell_rise(parameters, cell, trims):
    rise = parameters[f"cell_weight_{cell}"]
    if cell in TRIMMED_CELLS:
        code = trims[TRIMMED_CELLS.index(cell)]
        rise += sum(parameters[f"trim_step_{cell}_{bit}"] for bit in range(TRIM_BITS)
                    if code >> bit & 1)
    return rise


def level(parameters, code, trims):
    """ROW rise over VREF of a code at the given trim codes, as the model sums it."""
    return sum(cell_rise(parameters, cell, trims) for cell in range(8) if code >> cell & 1)


def carries_at(parameters, trims):
    """Worst major-carry DNL and each carry's DNL of the model's settled levels at the trims."""
    codes = {0, FULL_SCALE}
    for carry in CARRIES:
        codes.update((carry, carry + 1))
    return carry_dnl({code: level(parameters, code, trims) for code in codes})


def read_powerups(path, count):
    """Trim codes of each power-up, a row each in the order of the power-ups."""
    table = read_table(path)
    names = ["powerup"] + [f"trim{cell}" for cell in TRIMMED_CELLS]
    if sorted(table) != sorted(names):
        raise MeasurementError(f"{path} has columns {sorted(table)}, expected {names}")
    if not np.array_equal(table["powerup"], np.arange(count)):
        raise MeasurementError(f"{path} does not hold power-ups 0 to {count - 1} in order")
    trims = np.stack([table[f"trim{cell}"] for cell in TRIMMED_CELLS], axis=1)
    if np.any(trims != np.round(trims)) or np.any(trims < 0) or np.any(trims >= TRIM_CODES):
        raise MeasurementError(f"{path} holds a trim code that is not a whole number from 0 to "
                               f"{TRIM_CODES - 1}")
    return [tuple(int(code) for code in row) for row in trims]


def powerup_figures(parameters, trims):
    """Percentile, share over the limit and worst of the major-carry DNL over the power-ups."""
    if not trims:
        raise MeasurementError("no power-ups to judge")
    worst = np.array([carries_at(parameters, codes)[0] for codes in trims])
    return {"carry_dnl_p99_lsb": float(np.percentile(worst, POWERUP_PERCENTILE)),
            "carry_over_percent": float(100 * np.mean(worst > CARRY_LIMIT)),
            "carry_dnl_powerup_max_lsb": float(np.max(worst))}


def settling_parameters(time, row, edge, final_window):
    """Lag and time constant of ROW after a code's edge, from a first-order fit of the tail of
    the step, rising or falling, with the levels before the edge and at the end. The final
    level is the mean over the last final_window."""
    before = time < edge
    after = time > time[-1] - final_window
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
        raise MeasurementError("the step holds too few points before the edge or at its end")
    start = float(row[before][-1])
    final = float(np.mean(row[after]))
    if final == start:
        raise MeasurementError(f"ROW does not move through the step ({start} V)")
    remaining = (final - row) / (final - start)
    fit = (time > edge) & (remaining < FIT_START) & (remaining > FIT_END)
    inside = np.nonzero(fit)[0]
    if inside.size < 5 or np.any(remaining[inside[-1]:] > FIT_START):
        raise MeasurementError("ROW does not settle monotonically through the fitted window")
    slope, intercept = np.polyfit(time[fit], np.log(remaining[fit]), 1)
    if not slope < 0:
        raise MeasurementError(f"the fitted settling does not decay (slope {slope})")
    tau = -1 / slope
    lag = intercept * tau - edge
    if lag < 0:
        raise MeasurementError(f"the fitted settling starts {-lag:.3g} s before the code's edge")
    return {"lag": lag, "tau": tau, "start": start, "final": final}


def step_parameters(table, vdd):
    """Lag, time constant and the levels at codes 0 and 255 from the step deck's one edge."""
    time = table["time"]
    rising = edges(time, table["code"], vdd / 2, rising=True)
    if rising.size != 1:
        raise MeasurementError(f"{rising.size} code edges in the step table, expected one")
    return settling_parameters(time, table["row"], rising[0], FINAL_WINDOW)


def read_comparator(path, corner):
    """Comparator offset in mV and 3-sigma decision noise in LSB at the corner."""
    values = {}
    with open(path) as listing:
        for number, line in enumerate(listing, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            words = text.split()
            if len(words) != 2:
                raise MeasurementError(f"{path}:{number}: unreadable line {line.strip()!r}")
            try:
                values[words[0]] = float(words[1])
            except ValueError as error:
                raise MeasurementError(f"{path}:{number}: {words[0]} is not a number") from error
    for name in ("offset_mv", f"noise_3sigma_lsb_{corner}"):
        if name not in values:
            raise MeasurementError(f"{path} has no {name}")
    return values["offset_mv"], values[f"noise_3sigma_lsb_{corner}"]


def comparator_parameters(parameters, offset_mv, noise_3sigma_lsb):
    return {"comparator_offset": offset_mv * 1e-3,
            "comparator_noise": noise_3sigma_lsb / 3 * full_scale_lsb(parameters)}


def write_parameters(path, parameters):
    missing = [name for name in NAMES if name not in parameters]
    unknown = [name for name in parameters if name not in NAMES]
    if missing or unknown:
        raise MeasurementError(f"parameters missing {missing}, unknown {unknown}")
    lines = [f"{name} {parameters[name]:.12g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def run(command, folder, log, environment=None):
    with open(Path(folder) / log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        raise MeasurementError(f"{' '.join(map(str, command))} ended with {result.returncode}, "
                               f"see {Path(folder) / log}")


def run_deck(name, folder, header, netlist):
    """Runs a bench deck of benches/ in folder, on the corner's models and netlist."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = lines.split("\n", 1)
    deck = "\n".join([title, f".include {header}", f".include {netlist}", body])
    (Path(folder) / f"{name}.sp").write_text(deck)
    # the kit's .spiceinit loads the OSDI models from PDK_ROOT and PDK
    environment = dict(os.environ, PDK="ihp-sg13g2")
    kit = Path(environment["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", Path(folder) / ".spiceinit")
    run(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log", environment)


def run_model(folder, parameters_path, powerups=POWERUPS):
    """Runs the model's bench: untrimmed ramp, calibration, trimmed ramp, sine and the
    power-ups."""
    folder = Path(folder)
    program = folder / "lc_channel_bench.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", "lc_channel_bench", "-o", str(program)]
        + [str(source) for source in SOURCES], folder, "iverilog.log")
    run(["vvp", "-n", str(program), f"+parameters={parameters_path}", f"+folder={folder}",
         f"+powerups={powerups}"], folder, "model.log")
    found = {}
    for line in (folder / "model.log").read_text().splitlines():
        match = re.match(r"^(cal_cycles|trim[567]) = (\d+)$", line)
        if match:
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in ("cal_cycles", "trim5", "trim6", "trim7") if name not in found]
    if missing:
        raise MeasurementError(f"the model's log has no {', '.join(missing)}")
    return found


def read_ramp(path):
    table = read_table(path)
    if "code" not in table or "row_v" not in table:
        raise MeasurementError(f"{path} lacks the code or row_v column")
    codes = table["code"]
    if not np.array_equal(codes, np.arange(FULL_SCALE + 1)):
        raise MeasurementError(f"{path} does not hold codes 0 to {FULL_SCALE} in order")
    return table["row_v"]


def ramp_figures(levels):
    """End-point INL and major-carry DNL of a ramp of 256 levels, in LSB."""
    step = lsb(levels[0], levels[FULL_SCALE])
    line = levels[0] + step * np.arange(FULL_SCALE + 1)
    inl = float(np.max(np.abs(levels - line)) / step)
    dnl, per_carry = carry_dnl({code: float(value) for code, value in enumerate(levels)})
    return inl, dnl, per_carry


def sfdr(samples, cycles):
    """Spurious-free dynamic range of a coherent record, fundamental against the largest other
    bin, in dB."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 4 * cycles:
        raise MeasurementError(f"{samples.size} samples hold no {cycles}-cycle sine")
    power = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    fundamental = power[cycles]
    spur = np.max(np.delete(power[1:], cycles - 1))
    if not fundamental > spur:
        raise MeasurementError("the sine record's fundamental is not its largest tone")
    return 10 * math.log10(fundamental / max(spur, fundamental * 1e-30))


def read_sine(path):
    table = read_table(path)
    for name in ("sample", "code", "row_v"):
        if name not in table:
            raise MeasurementError(f"{path} lacks the {name} column")
    if not np.array_equal(table["sample"], np.arange(SINE_SAMPLES)):
        raise MeasurementError(f"{path} does not hold samples 0 to {SINE_SAMPLES - 1} in order")
    return table["row_v"]


def model_figures(folder, found, parameters, powerups=POWERUPS):
    folder = Path(folder)
    _, raw_dnl, _ = ramp_figures(read_ramp(folder / "raw_ramp.txt"))
    inl, dnl, per_carry = ramp_figures(read_ramp(folder / "ramp.txt"))
    figures = {"inl_cal_lsb": inl, "carry_dnl_lsb": dnl, "carry_dnl_raw_lsb": raw_dnl,
               "sfdr_db": sfdr(read_sine(folder / "sine.txt"), SINE_CYCLES)}
    for carry, value in per_carry.items():
        figures[f"dnl_{carry}_{carry + 1}_lsb"] = value

    trims = tuple(found[f"trim{cell}"] for cell in TRIMMED_CELLS)
    _, static = carries_at(parameters, trims)
    apart = max(abs(static[carry] - per_carry[carry]) for carry in CARRIES)
    if apart > STATIC_AGREEMENT:
        raise MeasurementError(f"the carries added up from the weights differ from the ramp's by "
                               f"{apart:.3g} LSB")
    figures.update(powerup_figures(parameters, read_powerups(folder / "powerups.txt", powerups)))
    figures.update(found)
    return figures


def figures():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    # A run without mismatch has no seed, and draws its comparator noise from seed 1.
    seed = int(os.environ["SIGNOFF_SEED"] or 1)

    for deck in (WEIGHT_DECK, STEP_DECK):
        run_deck(deck, folder, header, netlist)
    step = step_parameters(read_table(folder / STEP_TABLE), vdd)
    parameters = weight_parameters(read_weights(folder / WEIGHT_TABLE),
                                   step["final"] - step["start"], step["start"])
    parameters.update(lag=step["lag"], tau=step["tau"])
    parameters.update(comparator_parameters(parameters, *read_comparator(COMPARATOR, corner)))
    parameters["seed"] = seed
    write_parameters(folder / "parameters.txt", parameters)

    found = run_model(folder, folder / "parameters.txt")
    result = model_figures(folder, found, parameters)
    result["lag_ns"] = 1e9 * parameters["lag"]
    result["tau_ns"] = 1e9 * parameters["tau"]
    result["lsb_mv"] = 1e3 * full_scale_lsb(parameters)
    return result


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m lerpcurrent.model", file=sys.stderr)
        return 2
    return print_figures("model", figures,
                         errors=(OSError, ValueError, MeasurementError, subprocess.SubprocessError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
