import argparse
import io
import re
import sys
from pathlib import Path

import numpy as np

from lerpcurrent import measure, mismatch, trim
from lerpcurrent.measure import FULL_SCALE, MeasurementError

SIZE_INCHES = (7.5, 5.0)
DPI = 80
STEP_CORNERS = ("tt", "ss")
LOOP_CORNER = "tt"
LOOP_CODES = (("code0", "code 0"), ("fs", "code 255"))
LOOP_STATES = (("low", "-"), ("high", "--"))
MODEL_CORNER = "tt"
SAMPLE_RATE = 1e6
STAGES = (("carry_dnl_raw_cold_lsb", "before trim, 0 C"),
          ("carry_dnl_cold_lsb", "trimmed at 0 C, read at 0 C"),
          ("carry_drift_lsb", "trimmed at 0 C, read at 70 C"))
DNL_LIMIT = 0.5
PICTURES = ("steps", "tia_loop", "mismatch", "ramp", "spectrum")


def source(path):
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path


def spec_folder(root):
    for folder in (root / "lerpcurrent" / "spec", root / "spec"):
        if folder.is_dir():
            return folder
    raise MeasurementError(f"{root} holds neither lerpcurrent/spec nor spec")


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_numbers(path, names):
    """Reads a whitespace table whose columns are names, in that order, with or without a
    header line that names them."""
    with open(source(path)) as table:
        lines = [line.split() for line in table if line.strip()]
    if lines and not all(is_number(word) for word in lines[0]):
        header = [word.lower() for word in lines.pop(0)]
        if header != list(names):
            raise MeasurementError(f"{path} has columns {header}, expected {list(names)}")
    if not lines:
        raise MeasurementError(f"{path} holds no data")
    if any(len(line) != len(names) for line in lines):
        raise MeasurementError(f"{path} has a row that is not {len(names)} numbers")
    try:
        values = np.array(lines, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} holds a value that is not a number") from error
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return {name: values[:, index] for index, name in enumerate(names)}


def step_traces(table):
    threshold = 0.5 * np.max(measure.column(table, "clk"))
    period = measure.clock_period(table, threshold)
    time = measure.column(table, "time")
    row = measure.column(table, "row")
    applied = [(edge, code) for _, edge, code in measure.applied_codes(table, threshold)]
    for edge, _ in applied:
        measure.check_window(time, edge, period)
    levels = {code: measure.settled_level(table, edge, period) for edge, code in applied}
    if 0 not in levels or FULL_SCALE not in levels:
        raise MeasurementError("the step table shows no code 0 or 255")
    step = measure.lsb(levels[0], levels[FULL_SCALE])

    traces = {}
    for (edge, code), (_, before) in zip(applied[1:], applied[:-1]):
        if (before, code) in ((127, 128), (0, FULL_SCALE)):
            window = (time >= edge - 0.1 * period) & (time <= edge + period)
            traces[before, code] = (1e9 * (time[window] - edge), row[window],
                                    measure.settled_level(table, edge, period))
    for pair in ((127, 128), (0, FULL_SCALE)):
        if pair not in traces:
            raise MeasurementError(f"the step table shows no {pair[0]} to {pair[1]} step")
    return traces, step


def loop_gain(path):
    """Gain in dB and phase in degrees of a loop gain written by wrdata as frequency, real and
    imaginary part."""
    table = read_numbers(path, ("frequency", "real", "imaginary"))
    frequency = table["frequency"]
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path} has a frequency column that does not rise")
    loop = table["real"] + 1j * table["imaginary"]
    if np.any(loop == 0):
        raise MeasurementError(f"{path} has a loop gain of zero")
    return frequency, 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def sample_folders(folder, corner, name):
    found = {}
    for path in folder.glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{corner}_sample_(\d+)", path.name)
        if match:
            found[int(match.group(1))] = path / name
    if not found:
        raise MeasurementError(f"{folder / f'{corner}_sample_1' / name} is missing")
    if sorted(found) != list(range(1, len(found) + 1)):
        raise MeasurementError(f"{folder} holds samples {sorted(found)} at {corner}, "
                               f"not 1 to {len(found)}")
    return [source(found[sample]) for sample in sorted(found)]


def ramp_linearity(path):
    """End-point INL and DNL in LSB of a ramp over every code."""
    table = read_numbers(path, ("code", "row_v"))
    codes, row = table["code"], table["row_v"]
    if not np.array_equal(codes, np.arange(FULL_SCALE + 1)):
        raise MeasurementError(f"{path} does not hold codes 0 to {FULL_SCALE} once each, in order")
    step = measure.lsb(row[0], row[FULL_SCALE])
    inl = (row - row[0]) / step - codes
    dnl = np.diff(row) / step - 1
    return codes, row, inl, dnl


def sine_spectrum(path):
    """Spectrum of a coherent sine record in dB against its largest tone, DC left out."""
    table = read_numbers(path, ("sample", "code", "row_v"))
    samples = table["sample"]
    if samples.size < 8:
        raise MeasurementError(f"{path} holds {samples.size} samples, too few for a spectrum")
    if np.any(np.diff(samples) != 1):
        raise MeasurementError(f"{path} does not number its samples in steps of 1")
    power = np.abs(np.fft.rfft(table["row_v"] - np.mean(table["row_v"]))) ** 2
    frequency = np.fft.rfftfreq(samples.size, 1 / SAMPLE_RATE)
    peak = np.max(power[1:])
    if not peak > 0:
        raise MeasurementError(f"{path} holds no tone")
    floor = peak * 1e-20
    return frequency[1:], 10 * np.log10(np.maximum(power[1:], floor) / peak)


def worst_carries(tables):
    figures = [trim.drift_figures(trim.read_table(path)) for path in tables]
    return {key: [sample[key] for sample in figures] for key, _ in STAGES}


def new_figure(rows=1, columns=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(rows, columns, figsize=SIZE_INCHES, dpi=DPI, **options)
    return pyplot, figure, axes


def save(pyplot, figure, path):
    from PIL import Image

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(figure)
    # a palette of 64 colours keeps a plot of noisy records under 100 kB
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def plot_steps(spec, out):
    corners = {corner: step_traces(measure.read_table(source(spec / "step" / corner / "step.txt")))
               for corner in STEP_CORNERS}
    pyplot, figure, (carry_axis, full_axis) = new_figure(1, 2)
    for corner, (traces, step) in corners.items():
        time, row, final = traces[127, 128]
        carry_axis.plot(time, (row - final) / step, label=corner)
        time, row, final = traces[0, FULL_SCALE]
        full_axis.plot(time, row, label=corner)
    for level in (-0.5, 0.5):
        carry_axis.axhline(level, color="grey", linewidth=0.6, linestyle=":")
    carry_axis.set_xlim(-50, 500)
    carry_axis.set_ylim(-3, 3)
    carry_axis.set_title("127 to 128", fontsize=9)
    carry_axis.set_ylabel("ROW - V(128) (LSB)", fontsize=8)
    full_axis.set_xlim(-50, 800)
    full_axis.set_title("0 to 255", fontsize=9)
    full_axis.set_ylabel("ROW (V)", fontsize=8)
    for axis in (carry_axis, full_axis):
        axis.set_xlabel("time from the falling clock edge (ns)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=7)
    save(pyplot, figure, out / "steps.png")


def plot_tia_loop(spec, out):
    folder = spec / "tia_loop" / LOOP_CORNER
    loops = [(f"{label}, az {state}", style, loop_gain(folder / f"tia_loop_{code}_az_{state}.txt"))
             for state, style in LOOP_STATES for code, label in LOOP_CODES]
    pyplot, figure, (gain_axis, phase_axis) = new_figure(2, 1, sharex=True)
    for label, style, (frequency, gain, phase) in loops:
        line, = gain_axis.semilogx(frequency, gain, style, label=label)
        phase_axis.semilogx(frequency, phase, style, color=line.get_color())
    gain_axis.axhline(0, color="grey", linewidth=0.6)
    phase_axis.axhline(-180, color="grey", linewidth=0.6)
    gain_axis.set_ylabel("loop gain (dB)", fontsize=8)
    phase_axis.set_ylabel("phase (deg)", fontsize=8)
    phase_axis.set_xlabel("frequency (Hz)", fontsize=8)
    for axis in (gain_axis, phase_axis):
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    gain_axis.legend(fontsize=7)
    save(pyplot, figure, out / "tia_loop.png")


def plot_mismatch(folder, out, samples):
    corners = {corner: worst_carries(mismatch.sample_tables(folder / corner, corner, samples))
               for corner in mismatch.CORNERS}
    pyplot, figure, axes = new_figure(1, len(corners), sharey=True)
    bins = np.linspace(0, 1, 41)
    for axis, (corner, worst) in zip(axes, corners.items()):
        for key, label in STAGES:
            axis.hist(worst[key], bins=bins, histtype="step", label=label)
        axis.axvline(DNL_LIMIT, color="grey", linewidth=0.6, linestyle=":")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("worst major-carry DNL (LSB)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("samples", fontsize=8)
    axes[0].legend(fontsize=6)
    save(pyplot, figure, out / "mismatch_dnl.png")


def plot_ramp(spec, out):
    paths = sample_folders(spec / "model", MODEL_CORNER, "ramp.txt")
    ramps = [ramp_linearity(path) for path in paths]
    pyplot, figure, axes = new_figure(2, 2)
    grid = axes[0, 0].get_gridspec()
    for axis in axes[:, 0]:
        axis.remove()
    transfer_axis = figure.add_subplot(grid[:, 0])
    inl_axis, dnl_axis = axes[:, 1]
    for number, (codes, row, inl, dnl) in enumerate(ramps, 1):
        label = f"sample {number}"
        transfer_axis.plot(codes, row, label=label)
        inl_axis.plot(codes, inl, linewidth=0.8)
        dnl_axis.plot(codes[:-1], dnl, linewidth=0.8)
    transfer_axis.set_ylabel("ROW (V)", fontsize=8)
    inl_axis.set_ylabel("INL (LSB)", fontsize=8)
    dnl_axis.set_ylabel("DNL (LSB)", fontsize=8)
    for axis in (transfer_axis, inl_axis, dnl_axis):
        axis.set_xlabel("code", fontsize=8)
        axis.set_xlim(0, FULL_SCALE)
        axis.tick_params(labelsize=7)
    transfer_axis.legend(fontsize=7)
    save(pyplot, figure, out / "model_ramp.png")


def plot_spectrum(spec, out):
    path = sample_folders(spec / "model", MODEL_CORNER, "sine.txt")[0]
    frequency, level = sine_spectrum(path)
    pyplot, figure, axis = new_figure()
    axis.plot(1e-3 * frequency, level, linewidth=0.6)
    axis.set_xlim(0, 1e-3 * SAMPLE_RATE / 2)
    axis.set_ylim(-120, 5)
    axis.set_xlabel("frequency (kHz)", fontsize=8)
    axis.set_ylabel("level against the tone (dB)", fontsize=8)
    axis.tick_params(labelsize=7)
    save(pyplot, figure, out / "model_spectrum.png")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lerpcurrent.plots")
    parser.add_argument("signoff", nargs="?", type=Path, default=Path("build/signoff"))
    parser.add_argument("pictures", nargs="*", metavar="picture")
    parser.add_argument("--mismatch", type=Path, default=Path("build/mismatch"))
    parser.add_argument("--samples", type=int, default=mismatch.SAMPLES)
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv[1:])
    unknown = [name for name in args.pictures if name not in PICTURES]
    if unknown:
        parser.error(f"unknown pictures {unknown}, choose from {', '.join(PICTURES)}")

    makers = {
        "steps": lambda: plot_steps(spec_folder(args.signoff), args.out),
        "tia_loop": lambda: plot_tia_loop(spec_folder(args.signoff), args.out),
        "mismatch": lambda: plot_mismatch(args.mismatch, args.out, args.samples),
        "ramp": lambda: plot_ramp(spec_folder(args.signoff), args.out),
        "spectrum": lambda: plot_spectrum(spec_folder(args.signoff), args.out),
    }
    failed = 0
    for name in args.pictures or PICTURES:
        try:
            makers[name]()
        except (OSError, ValueError, MeasurementError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
