import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"
NETLIST = CELLS / "lc_array.sp"
UNITS = {"0": 1, "1": 2, "2": 4, "3": 8, "4": 16, "5": 30, "6": 62, "7": 126, "cal": 1}
STRING_CELLS = {"0", "1", "2", "3", "4"}


def devices():
    found = []
    for line in NETLIST.read_text().splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0].startswith("x") and "sg13_lv_nmos" in fields:
            parameters = dict(field.split("=") for field in fields[6:])
            found.append((fields[0], fields[1:5], parameters))
    return found


def micrometres(value):
    assert value.endswith("u")
    return float(value[:-1])


def test_no_device_longer_than_ten_micrometres():
    lengths = [micrometres(parameters["l"]) for _, _, parameters in devices()]
    assert lengths and max(lengths) <= 10


def test_every_unit_is_a_stack_of_three_or_two_strings_of_six():
    stacks = Counter()
    for name, (drain, gate, source, bulk), parameters in devices():
        match = re.fullmatch(r"xunit(\w+?)_(\d+[ab]?)_(\d)", name)
        if match:
            assert gate == "vbn" and bulk == "VSS" and "m" not in parameters
            length = "8.94u" if match.group(1) in STRING_CELLS else "9u"
            assert parameters["w"] == "1u" and parameters["l"] == length
            stacks[match.group(1), match.group(2)] += 1
    for (cell, unit), count in stacks.items():
        if cell in STRING_CELLS:
            assert unit[-1] in "ab" and count == 6, (cell, unit)
        else:
            assert unit.isdigit() and count == 3, (cell, unit)
    units = Counter(cell for cell, unit in stacks if not unit.endswith("b"))
    assert units == UNITS


def test_every_element_is_a_kit_device():
    # extraction gives the wiring, so the schematic holds no ideal element
    body = [line.split(";")[0].split() for line in NETLIST.read_text().splitlines()]
    elements = [fields for fields in body if fields and not fields[0].startswith(("*", "."))]
    assert elements and all(fields[0].startswith("x") and "sg13_lv_nmos" in fields
                            for fields in elements)


def test_netlist_is_what_the_generator_types_out(tmp_path):
    output = tmp_path / "lc_array.sp"
    subprocess.run([sys.executable, str(CELLS / "gen_array.py"), str(output)], check=True)
    assert output.read_text() == NETLIST.read_text()
