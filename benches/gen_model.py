import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from gen_drift import CIRCUIT, PAIRS, configurations, partner, schedule, waveform  # noqa: E402

TABLE = "weights.txt"

def deck():
    points, measured = schedule(configurations())
    count = len(points)
    # SUM and DUMP are held by sources as in the drift deck, because with the TIA in the loop the
    # sweep fell back to gmin and source stepping at every point at ff and 70 C. The step deck
    # gives the TIA's transresistance that turns these currents into ROW rises.
    lines = ["model weights, SUM current at DC with each source of the array on alone, generated "
             "by benches/gen_model.py", CIRCUIT]
    lines += ["* configuration selector, swept at DC",
              "vsel sel 0 0", "",
              "* switch gates",
              "* Each gate follows the selector through ramps of a few points, rising gates before",
              "* falling ones, because a pair flipped in one point sends the iterates of the kit's",
              "* PSP models off and ngspice back to gmin stepping."]
    for pair in PAIRS:
        for gate in (pair, partner(pair)):
            lines.append(f"b{gate} {gate} 0 v = {{vdd}} * pwl(v(sel), {waveform(points, gate)})")
    lines += ["", ".control", "set num_threads=1", "set numdgt=12",
              f"dc vsel 0 {count - 1} 1",
              "let level = -i(vsum_source)",
              "let found = length(level)",
              f"if found ne {count}",
              f"  echo \"model weights: the sweep stopped after $&found of {count} points\"",
              "  quit 1",
              "end",
              f"shell rm -f {TABLE}"]
    for name, index in measured:
        lines += [f"let value = level[{index}]",
                  f"echo -n \"{name} \" >> {TABLE}",
                  f"print value >> {TABLE}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(__file__).parent
    (folder / "model_weights.sp").write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
