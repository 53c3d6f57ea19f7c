import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(ROOT / "layout"))

from layers import kit_layers, properties_file  # noqa: E402

LAYERS = kit_layers()


def write(path, shapes):
    """shapes: (layer name, x0, y0, x1, y1) in um; an Activ and Metal1 speck far away keeps
    every case a drawn block."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    shapes = list(shapes) + [("Metal1.drawing", 900, 900, 901, 901),
                             ("Activ.drawing", 900, 900, 901, 901),
                             ("pSD.drawing", 899, 899, 902, 902)]
    for name, x0, y0, x1, y1 in shapes:
        index = layout.layer(*LAYERS[name])
        top.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def run(path, *extra):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *extra],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = int(value)
    return result.returncode, figures


def n_plus(x0, x1):
    return [("Activ.drawing", x0, 0, x1, 1)]


def tie(x0, x1):
    return [("Activ.drawing", x0, 0, x1, 1), ("pSD.drawing", x0 - 0.1, -0.1, x1 + 0.1, 1.1)]


def test_n_plus_near_a_tie_passes(tmp_path):
    gds = write(tmp_path / "near.gds", n_plus(0, 5) + tie(20, 21))
    assert run(gds) == (0, {"lu_b_violations": 0, "wide_metal_violations": 0})


def test_n_plus_beyond_twenty_micrometres_fails(tmp_path):
    gds = write(tmp_path / "far.gds", n_plus(0, 5) + tie(26, 27))
    assert run(gds)[1]["lu_b_violations"] == 1


def test_every_part_of_a_long_n_plus_strip_counts(tmp_path):
    # the strip touches the tie's reach, but its far end lies 40 um away
    gds = write(tmp_path / "long.gds", n_plus(0, 45) + tie(46, 47))
    assert run(gds)[1]["lu_b_violations"] == 1


def test_two_stranded_areas_count_twice(tmp_path):
    gds = write(tmp_path / "two.gds", n_plus(0, 5) + n_plus(100, 105) + tie(200, 201))
    assert run(gds)[1]["lu_b_violations"] == 2


def test_n_plus_in_an_n_well_needs_no_tie(tmp_path):
    gds = write(tmp_path / "well.gds", n_plus(0, 5) + [("NWell.drawing", -1, -1, 6, 2)]
                + tie(200, 201))
    assert run(gds)[1]["lu_b_violations"] == 0


def lines(layer, width, space, run_length, other_width=0.2):
    return [(layer, 0, 0, run_length, width),
            (layer, 0, width + space, run_length, width + space + other_width)]


@pytest.mark.parametrize("layer, width, space, run_length, expected", [
    ("Metal1.drawing", 0.5, 0.25, 2, 0),
    ("Metal1.drawing", 0.5, 0.20, 2, 1),
    ("Metal1.drawing", 0.3, 0.20, 2, 0),
    ("Metal1.drawing", 0.5, 0.20, 0.9, 0),
    ("Metal2.drawing", 0.4, 0.25, 2, 0),
    ("Metal2.drawing", 0.4, 0.23, 2, 1),
    ("Metal2.drawing", 0.39, 0.23, 2, 0),
    ("Metal5.drawing", 0.4, 0.23, 2, 1),
    ("Metal3.drawing", 12, 0.65, 12, 0),
    ("Metal3.drawing", 12, 0.5, 12, 1),
    ("Metal3.drawing", 12, 0.5, 9, 0),
    ("TopMetal2.drawing", 6, 5.5, 60, 0),
    ("TopMetal2.drawing", 6, 4, 60, 1),
    ("TopMetal2.drawing", 6, 4, 40, 0),
])
def test_space_beside_a_wide_line(tmp_path, layer, width, space, run_length, expected):
    other = 6 if layer.startswith("TopMetal2") else 0.2
    gds = write(tmp_path / "metal.gds", lines(layer, width, space, run_length, other))
    code, figures = run(gds)
    assert code == 0
    assert figures["wide_metal_violations"] == expected


def test_two_crowded_lines_count_twice(tmp_path):
    shapes = lines("Metal2.drawing", 0.5, 0.22, 3) + [
        ("Metal2.drawing", 0, 10, 3, 10.5), ("Metal2.drawing", 0, 10.72, 3, 10.92)]
    assert run(write(tmp_path / "two.gds", shapes))[1]["wide_metal_violations"] == 2


def test_a_missing_layout_fails(tmp_path):
    code, figures = run(tmp_path / "absent.gds")
    assert code != 0 and figures == {}


def test_a_layout_without_devices_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("empty")
    top.shapes(layout.layer(*LAYERS["Metal2.drawing"])).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "empty.gds"))
    code, figures = run(tmp_path / "empty.gds")
    assert code != 0 and figures == {}


def test_a_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage")
    code, figures = run(garbled)
    assert code != 0 and figures == {}


def test_a_layer_missing_from_the_kit_map_fails(tmp_path):
    text = properties_file().read_text()
    trimmed = tmp_path / "trimmed.lyp"
    trimmed.write_text(text.replace("<name>pSD.drawing</name>", "<name>pSD.unknown</name>"))
    gds = write(tmp_path / "near.gds", n_plus(0, 5) + tie(20, 21))
    code, figures = run(gds, "--layers", str(trimmed))
    assert code != 0 and figures == {}
