from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def subcircuit(text, name):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name])
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    body = []
    for line in lines[start + 1:end]:
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+") or fields[0].startswith("."):
            raise ValueError(f"{name}: cannot compare line {line!r}")
        body.append(fields)
    return lines[start].split()[2:], body


def differences(cell_text, bench_text):
    cell_ports, cell_lines = subcircuit(cell_text, "lc_bias")
    bench_ports, bench_lines = subcircuit(bench_text, "lc_bias_opened")
    found = []
    if bench_ports != cell_ports[:4] + ["amp"] + cell_ports[4:]:
        found.append(f"ports {bench_ports}")

    # the regulator's output drains move to amp, every other element stays
    opened = []
    for element in cell_lines:
        if element[0] in ("xpn", "xno"):
            if element[1] != "vbn":
                found.append(f"{element[0]} drain on {element[1]}")
            element = [element[0], "amp"] + element[2:]
        opened.append(element)
    for expected, seen in zip(opened, bench_lines):
        if expected != seen:
            found.append(f"{' '.join(seen)} against {' '.join(expected)}")
    if len(opened) != len(bench_lines):
        found.append(f"{len(bench_lines)} elements against {len(opened)}")
    return found


def cell():
    return (ROOT / "cells/lc_bias.sp").read_text()


def bench():
    return (ROOT / "benches/bias_loop.sp").read_text()


def test_opened_bias_repeats_lc_bias():
    assert differences(cell(), bench()) == []


def test_changed_width_is_found():
    changed = cell().replace("xpt tail pgate VDDA VDDA sg13_lv_pmos w=", "xpt tail pgate VDDA VDDA sg13_lv_pmos w=1")
    assert changed != cell()
    assert len(differences(changed, bench())) == 1


def test_added_element_is_found():
    changed = cell().replace(".ends", "cextra vbn VSS 1p\n.ends")
    assert any("elements against" in line for line in differences(changed, bench()))


def test_closed_regulator_in_bench_is_found():
    closed = bench().replace("xno amp ota_d", "xno vbn ota_d")
    assert any("xno" in line for line in differences(cell(), closed))


def test_missing_subcircuit_fails():
    with pytest.raises(StopIteration):
        differences(cell(), "title\n.end\n")
