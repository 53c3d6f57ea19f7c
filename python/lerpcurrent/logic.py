import os
import re
import subprocess
import sys
from pathlib import Path

from lerpcurrent.measure import MeasurementError, print_figures

ROOT = Path(__file__).resolve().parents[2]

# testbench, top module, sources and the count it prints
BENCHES = (
    ("reset", "lc_cal_reset_tb", ["rtl/lc_cal.sv", "tb/lc_cal_reset_tb.sv"], "reset_unknowns"),
    ("bench", "lc_channel_tb", ["rtl/lc_cal.sv", "model/lc_channel.sv", "tb/lc_channel_tb.sv"],
     "failures"),
)


def read_count(text, name):
    """Returns the count that a testbench printed as its last line but the simulator's own."""
    found = re.findall(rf"^{name} = (\S*)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"the log holds {len(found)} lines of {name}, expected one")
    if not re.fullmatch(r"\d+", found[0]):
        raise MeasurementError(f"{name} is {found[0]!r}, not a count")
    if not re.search(r"\$finish called", text):
        raise MeasurementError(f"the simulation that printed {name} did not finish")
    return int(found[0])


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} failed with code {result.returncode}, see {log}")
    return result.stdout


def simulate(folder):
    figures = {}
    for label, top, sources, name in BENCHES:
        binary = folder / f"{label}.vvp"
        run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(binary), *sources],
            folder / f"{label}_compile.log")
        text = run(["vvp", "-n", str(binary)], folder / f"{label}.log")
        figures[name] = read_count(text, name)
        for line in text.splitlines():
            if line.startswith("case "):
                print(line, file=sys.stderr)
    return figures


def main():
    def figures():
        folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
        folder.mkdir(parents=True, exist_ok=True)
        return simulate(folder)

    return print_figures("logic", figures)


if __name__ == "__main__":
    sys.exit(main())
