import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "cells"))

import gen_array  # noqa: E402
import lc_array  # noqa: E402


def test_grid_holds_the_netlist_units_point_symmetric():
    slots = lc_array.main_grid(9000)
    assert slots[lc_array.CENTRE, lc_array.CENTRE] == "0"
    last = lc_array.GRID - 1
    for (r, c), cell in slots.items():
        assert slots[last - r, last - c] == cell
    assert Counter(slots.values()) == {str(k): n for k, n in enumerate(gen_array.BINARY_UNITS)}


def test_fractional_group_holds_every_fractional_stack_once():
    sources = [s for s in gen_array.stacks() if s.kind != "unit" or s.top == "tailcal"]
    rows = lc_array.fraction_rows(sources)
    tops = {f"{source.name}_link": source.top for source in sources}
    wanted = Counter()
    for source in sources:
        wanted[source.top] += source.count
    found = Counter()
    for runs in rows:
        columns = [c for run in runs for c in run.columns]
        assert len(columns) == len(set(columns))
        for run in runs:
            assert 0 <= min(run.columns) and max(run.columns) < lc_array.GRID
            found[tops.get(run.top, run.top)] += sum(len(segment) for segment in run.lengths)
    assert found == wanted
