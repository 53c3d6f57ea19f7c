#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORES = 2
CORNERS = ("slow", "fast")

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design lc_cal
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
report_checks -path_delay min_max -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


def run(command, log, cwd=ROOT, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} stopped with code {result.returncode}, see {log}")


def route_violations(report):
    """Counts the violations in a detailed-route DRC report."""
    text = Path(report).read_text()
    return len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))


def drc_errors(database):
    """Counts the items of a KLayout report database."""
    text = Path(database).read_text()
    if "<report-database>" not in text:
        raise FlowError(f"{database} is not a KLayout report database")
    return len(re.findall(r"<item>", text))


def worst_slacks(text):
    """Returns the worst setup and hold slack from OpenSTA's report_worst_slack lines."""
    found = {}
    for kind in ("max", "min"):
        values = re.findall(rf"^worst slack {kind} (\S+)$", text, flags=re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"the timing log holds {len(values)} worst {kind} slacks")
        try:
            found[kind] = float(values[0])
        except ValueError as error:
            raise FlowError(f"worst {kind} slack {values[0]!r} is not a number") from error
        # an unconstrained design reports an infinite slack
        if not math.isfinite(found[kind]):
            raise FlowError(f"worst {kind} slack is {values[0]}, no path is timed")
    return found["max"], found["min"]


def environment(folder):
    env = dict(os.environ)
    flow_home = env.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    for name in ("PDK_ROOT", "PYTHON_EXE"):
        if not env.get(name):
            raise FlowError(f"{name} is not set")
    env.update(LERPCURRENT=str(ROOT), WORK_HOME=str(folder), NUM_CORES=str(CORES),
               DESIGN_CONFIG=str(ROOT / "flow" / "config.mk"))
    return env


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        env = environment(folder)
        flow = ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={env['DESIGN_CONFIG']}"]
        run(flow + ["finish"], folder / "flow.log", env=env)
        stem = "ihp-sg13g2/lc_cal/base"
        results = folder / "results" / stem
        reports = folder / "reports" / stem

        # The kit's density rules span the whole chip and its fill, so this block's deck runs
        # without them. KLayout runs on one thread.
        checks = folder / "drc"
        checks.mkdir(exist_ok=True)
        for stale in checks.glob("*.lyrdb"):
            stale.unlink()
        deck = Path(env["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
        run([env["PYTHON_EXE"], str(deck / "run_drc.py"), f"--path={results / '6_final.gds'}",
             "--topcell=lc_cal", f"--run_dir={checks}", "--mp=1", "--no_density"],
            folder / "drc.log")
        databases = list(checks.glob("*_full.lyrdb"))
        if len(databases) != 1:
            raise FlowError(f"the kit's DRC left {len(databases)} report databases in {checks}")

        violations = route_violations(reports / "5_route_drc.rpt") + drc_errors(databases[0])
        print(f"route_violations = {violations}")

        platform = Path(env["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib"
        libraries = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
                     "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
        for corner in CORNERS:
            script = folder / f"sta_{corner}.tcl"
            script.write_text(STA_SCRIPT.format(liberty=platform / libraries[corner],
                                                netlist=results / "6_final.v",
                                                sdc=ROOT / "flow" / "lc_cal.sdc",
                                                spef=results / "6_final.spef"))
            log = folder / f"sta_{corner}.log"
            run(["sta", "-no_init", "-no_splash", "-exit", str(script)], log)
            setup, hold = worst_slacks(log.read_text())
            print(f"worst_slack_{corner}_ns = {min(setup, hold):.4f}")
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
