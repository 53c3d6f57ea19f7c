#!/usr/bin/env python3
import argparse
from collections import namedtuple
from pathlib import Path

DEVICE = "sg13_lv_nmos"
UNIT_WIDTH = 1.0
UNIT_LENGTH = 9.0
UNIT_STACK = 3
SWITCH_LENGTH = 0.13
MINIMUM_WIDTH = 0.15

BINARY_UNITS = [1, 2, 4, 8, 16, 30, 62, 126]
TRIMMED_CELLS = [5, 6, 7]
TRIM_BITS = 4

# Cells 0 to 4 and the calibration unit are the target of every trim, and cell 7's target
# carries four times their error. The units of cells 0 to 4 therefore have four times the gate
# area at the unit's W/L, as two parallel strings of six unit-width devices. A string's
# degeneration raises its output resistance, so a pair of 9 um strings carries 0.4 % less than a
# unit with the tail at 0.15 V, and cell 7's trim sees that four times over. At 8.94 um cell 7's
# codes stay well inside the trim range at every corner (make mismatch).
STRING_CELLS = [0, 1, 2, 3, 4]
STRINGS = 2
STRING_STACK = 2 * UNIT_STACK
STRING_LENGTH = 8.94

# the layout's grid has these slots left after every source is placed
GRID_DUMMIES = 8

# Fractional sources stay near the unit's 1 um width and scale the stack length instead,
# because in weak inversion a 0.4 um or 3.2 um device carries up to 16 % more current
# per width than the unit. Each source is (length, count, width).
# A device shorter than 9 um gains current from ss to ff against the unit, about 3 % for
# each micron, and a wider one loses it. Trims 1 to 3 need about 7 % more than a stack of
# 9 um units, so they take 6 % of it from width and the rest from length, which cancels the
# drift to within 0.2 % over the corners. All four steps sit about 2 % heavy, which keeps
# the span above 3 LSB and the gaps between codes near 0.2 LSB at every corner.
HALF_SOURCE = (9.0, 6, 1.0)
TRIM_SOURCES = [(8.55, 15, 1.0), (8.45, 8, 1.06), (8.5, 4, 1.06), (8.55, 2, 1.06)]
ROUND_SOURCE = (9.0, 30, 1.0)

# cell 7 at 5.12 uA sets both sizes, the rest scale with weight
CASCODE_TOP_WIDTH = 16.0
CASCODE_LENGTH = 0.5
# The kit's threshold moves with finger width, so cells 3 to 7 use equal 1 um fingers and hold
# their tail nodes within a few millivolts of each other.
CASCODE_FINGER_WIDTH = 1.0
SWITCH_TOP_WIDTH = 4.5

PORTS = ["VSS", "vbn", "vcas", "SUM", "DUMP"]
PORTS += [f"{prefix}{k}" for k in range(8) for prefix in ("q", "qb")]
PORTS += ["qcal", "qbcal", "qrnd", "qbrnd"]
PORTS += [f"{prefix}{k}_{j}" for k in TRIMMED_CELLS for j in range(TRIM_BITS)
          for prefix in ("t", "tb")]

# A stack is a series string of unit-width sources from top to VSS. The layout draws
# the same records, so the drawn array and the netlist come from one description.
Stack = namedtuple("Stack", "name top count length kind reason width",
                   defaults=[UNIT_WIDTH])
Device = namedtuple("Device", "name drain gate source width length fingers reason")


def size(value):
    return f"{value:.2f}".rstrip("0").rstrip(".") + "u"


def stack_devices(source):
    nodes = ([source.top] + [f"{source.name}_{i}" for i in range(1, source.count)]
             + ["VSS"])
    return [Device(f"{source.name}_{i + 1}", nodes[i], "vbn", nodes[i + 1], source.width,
                   source.length, 1, source.reason) for i in range(source.count)]


def weight_width(top_width, weight_lsb):
    return max(MINIMUM_WIDTH, round(top_width * weight_lsb / 128, 2))


def steered_devices(label, units_lsb):
    tail = f"tail{label}"
    common = f"common{label}"
    cascode = weight_width(CASCODE_TOP_WIDTH, units_lsb)
    fingers = max(1, round(cascode / CASCODE_FINGER_WIDTH))
    switch = weight_width(SWITCH_TOP_WIDTH, units_lsb)
    return [
        Device(f"cascode{label}", common, "vcas", tail, cascode, CASCODE_LENGTH, fingers,
               "width scales with cell current, weak inversion"
               + (", 1 um fingers" if fingers > 1 else "")),
        Device(f"on{label}", "SUM", f"q{label}", common, switch, SWITCH_LENGTH, 1,
               "width scales with cell current, minimum length"),
        Device(f"off{label}", "DUMP", f"qb{label}", common, switch, SWITCH_LENGTH, 1,
               "matches its partner"),
    ]


def unit(label, index):
    return Stack(f"unit{label}_{index}", f"tail{label}", UNIT_STACK, UNIT_LENGTH, "unit",
                 "40 nA unit, 27 um2 for 1.5 % matching")


def strings(label, index):
    return [Stack(f"unit{label}_{index}{side}", f"tail{label}", STRING_STACK, STRING_LENGTH,
                  "string", "half of a 40 nA unit, 107 um2 a unit for 0.8 % matching")
            for side in "ab"[:STRINGS]]


def groups():
    """Returns (title, entries) in netlist order; an entry is a Stack or a Device."""
    found = []
    for k, count in enumerate(BINARY_UNITS):
        if k in STRING_CELLS:
            entries = [string for i in range(count) for string in strings(k, i)]
        else:
            entries = [unit(k, i) for i in range(count)]
        if k in TRIMMED_CELLS:
            length, count, width = HALF_SOURCE
            entries.append(Stack(f"half{k}", f"tail{k}", count, length, "half",
                                 "0.5 LSB, two unit stacks in series", width))
            for j, (length, count, width) in enumerate(TRIM_SOURCES):
                node = f"trim{k}_{j}"
                entries.append(Stack(node, node, count, length, "trim",
                                     f"{0.2 * 2 ** j:.1f} LSB trim, {size(width)} wide over "
                                     f"{count * length:g} um", width))
                for switch, drain, gate in (("trimon", f"tail{k}", "t"),
                                            ("trimoff", "DUMP", "tb")):
                    entries.append(Device(f"{switch}{k}_{j}", drain, f"{gate}{k}_{j}", node,
                                          MINIMUM_WIDTH, SWITCH_LENGTH, 1,
                                          "static switch at nA, minimum"))
        entries += steered_devices(str(k), 2 ** k)
        found.append((f"cell {k}", entries))

    found.append(("calibration unit", [unit("cal", 0)] + steered_devices("cal", 1)))
    length, count, width = ROUND_SOURCE
    found.append(("rounding source",
                  [Stack("round", "tailrnd", count, length, "round",
                         "0.1 LSB, ten unit stacks in series", width)]
                  + steered_devices("rnd", 0.1)))
    found.append(("grid dummies",
                  [Stack(f"dummy{i}", "VSS", UNIT_STACK, UNIT_LENGTH, "dummy",
                         "fills the grid, gates on vbn") for i in range(GRID_DUMMIES)]))
    return found


def stacks():
    return [entry for _, entries in groups() for entry in entries if isinstance(entry, Stack)]


def switch_devices():
    return [entry for _, entries in groups() for entry in entries if isinstance(entry, Device)]


def device_line(device):
    return (f"x{device.name} {device.drain} {device.gate} {device.source} VSS {DEVICE} "
            f"w={size(device.width)} l={size(device.length)} ng={device.fingers}  "
            f"; {device.reason}")


def netlist():
    lines = ["* generated by cells/gen_array.py, do not edit", ""]
    lines.append(f".subckt lc_array {' '.join(PORTS)}")
    for title, entries in groups():
        lines.append("")
        lines.append(f"* {title}")
        for entry in entries:
            devices = stack_devices(entry) if isinstance(entry, Stack) else [entry]
            lines += [device_line(device) for device in devices]
    lines.append("")
    lines.append(".ends lc_array")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?",
                        default=Path(__file__).with_name("lc_array.sp"), type=Path)
    arguments = parser.parse_args()
    arguments.output.write_text(netlist())


if __name__ == "__main__":
    main()
