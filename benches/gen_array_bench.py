import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from gen_drift import CIRCUIT, PAIRS, TRIM_BITS, TRIMMED_CELLS, partner, schedule, state, waveform  # noqa: E402

TRIM_STEPS = (0.2, 0.4, 0.8, 1.6)
HOLD_POINTS = 2


def configurations():
    idle = state(set())
    sequence = [("off", idle)]
    sequence += [(f"cell{cell}", state({f"q{cell}"})) for cell in range(8)]
    for cell in TRIMMED_CELLS:
        sequence.append((f"cell{cell}_code0", state({f"q{cell}"}, {cell: 0})))
        sequence += [(f"cell{cell}_trim{bit}", state({f"q{cell}"}, {cell: 1 << bit}))
                     for bit in range(TRIM_BITS)]
        sequence.append((f"cell{cell}_code15", state({f"q{cell}"}, {cell: 15})))
    sequence += [("rounding", state({"qrnd"})), ("", idle)]
    return sequence


def hold(points, measured):
    held = []
    moved = []
    start = 0
    for name, index in measured:
        held += points[start:index + 1] + [points[index]] * HOLD_POINTS
        moved.append((name, len(held) - 1))
        start = index + 1
    held += points[start:]
    return held, moved


def needed():
    names = ["off", "rounding"] + [f"cell{cell}" for cell in range(8)]
    for cell in TRIMMED_CELLS:
        names.append(f"cell{cell}_code0")
        names += [f"cell{cell}_trim{bit}" for bit in range(TRIM_BITS)]
        names.append(f"cell{cell}_code15")
    return names


def figures(measured):
    index = dict(measured)
    missing = [name for name in needed() if name not in index]
    if missing:
        raise ValueError(f"the sweep measures no {', '.join(missing)}")
    if len(index) != len(measured):
        raise ValueError("the sweep names a configuration twice")

    lines = [f"let leakage = current[{index['off']}]"]
    lines += [f"let cell{cell} = current[{index[f'cell{cell}']}] - leakage" for cell in range(8)]
    lines += ["let unit = (cell0 + cell1 + cell2 + cell3 + cell4) / 31"]
    for cell in TRIMMED_CELLS:
        lines += [f"let weight{cell} = cell{cell} / unit",
                  f"let error{cell} = weight{cell} - {2 ** cell + 0.1:g}"]
    lines += ["let worst = max(abs(error5), max(abs(error6), abs(error7)))",
              "let unit_na = unit * 1e9",
              "echo \"unit_na = $&unit_na\""]
    lines += [f"echo \"weight{cell}_lsb = $&weight{cell}\"" for cell in TRIMMED_CELLS]
    lines += [f"echo \"error{cell}_lsb = $&error{cell}\"" for cell in TRIMMED_CELLS]
    lines += ["echo \"weight_error_lsb = $&worst\"", ""]

    lines += ["* fractional sources in units, each trim switched on alone over its cell at trim code 0"]
    for cell in TRIMMED_CELLS:
        base = f"current[{index[f'cell{cell}_code0']}]"
        lines += [f"let base{cell} = {base} - leakage"]
        lines += [f"let step{cell}_{bit} = (current[{index[f'cell{cell}_trim{bit}']}] - leakage"
                  f" - base{cell}) / unit" for bit in range(TRIM_BITS)]
        lines += [f"let span{cell} = (current[{index[f'cell{cell}_code15']}] - leakage"
                  f" - base{cell}) / unit",
                  f"let short{cell} = base{cell} / unit - {2 ** cell}",
                  f"let half{cell} = short{cell} + 2"]
        errors = [f"abs(step{cell}_{bit} / {TRIM_STEPS[bit]:g} - 1)" for bit in range(TRIM_BITS)]
        gaps = [f"step{cell}_0"] + [
            " - ".join(f"step{cell}_{below}" for below in range(bit, -1, -1))
            for bit in range(1, TRIM_BITS)]
        lines += [f"let error_pct{cell} = 100 * {nested(errors)}",
                  f"let gap{cell} = {nested(gaps)}",
                  f"let top{cell} = short{cell} + "
                  + " + ".join(f"step{cell}_{bit}" for bit in range(TRIM_BITS)),
                  f"echo \"half{cell}_lsb = $&half{cell}\"",
                  f"echo \"span{cell}_lsb = $&span{cell}\""]
        lines += [f"echo \"trim{cell}_{bit}_lsb = $&step{cell}_{bit}\"" for bit in range(TRIM_BITS)]
    lines += [f"let round = (current[{index['rounding']}] - leakage) / unit",
              "let worst_step = " + nested([f"error_pct{cell}" for cell in TRIMMED_CELLS]),
              "let gap = " + nested([f"gap{cell}" for cell in TRIMMED_CELLS]),
              "let span_low = " + nested([f"short{cell}" for cell in TRIMMED_CELLS]),
              "let span_high = " + nested([f"top{cell}" for cell in TRIMMED_CELLS], "min"),
              "let span = " + nested([f"span{cell}" for cell in TRIMMED_CELLS], "min"),
              "echo \"round_lsb = $&round\"",
              "echo \"trim_step_error_pct = $&worst_step\"",
              "echo \"trim_gap_lsb = $&gap\"",
              "echo \"trim_span_low_lsb = $&span_low\"",
              "echo \"trim_span_high_lsb = $&span_high\"",
              "echo \"trim_span_lsb = $&span\""]
    return lines


def nested(terms, function="max"):
    if len(terms) == 1:
        return terms[0]
    return f"{function}({terms[0]}, {nested(terms[1:], function)})"


def gates(points):
    return [f"b{gate} {gate} 0 v = {{vdd}} * pwl(v(sel), {waveform(points, gate)})"
            for pair in PAIRS for gate in (pair, partner(pair))]


def deck(sequence=None):
    points, measured = hold(*schedule(sequence or configurations()))
    count = len(points)
    lines = ["array weights, each cell on alone with the trims at mid code, then each fractional "
             "source, generated by benches/gen_array_bench.py",
             "\n.include cells/lc_bias.sp\n" + CIRCUIT]
    lines += ["* configuration selector, swept at DC",
              "vsel sel 0 0", "",
              "* switch gates",
              "* Each gate follows the selector through ramps of a few points, rising gates before",
              "* falling ones, because a fresh operating point with the kit's PSP models fails",
              "* gmin stepping and a pair flipped in one point does the same. Each measured",
              "* configuration is held for two more points, because the point that ends a ramp",
              "* passes ngspice's tolerance test with the switched cell's tail node up to 4 uV off,",
              "* which moved trim steps by up to 0.4 percent at ff."]
    lines += gates(points)
    lines += ["", ".control", "set num_threads=1",
              f"dc vsel 0 {count - 1} 1",
              "let current = -i(vsum_source)",
              "let found = length(current)",
              f"if found ne {count}",
              f"  echo \"array: the sweep stopped after $&found of {count} points\"",
              "  quit 1",
              "end"]
    lines += figures(measured)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(__file__).parent
    (folder / "array.sp").write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
