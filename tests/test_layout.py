import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "cells"))

import gen_array  # noqa: E402
import lc_array  # noqa: E402


def fractional_sources():
    return [s for s in gen_array.stacks() if s.kind not in ("unit", "string", "dummy")]


def test_grid_holds_the_netlist_units_point_symmetric():
    slots = lc_array.main_grid()
    assert slots[lc_array.CENTRE_ROW, lc_array.CENTRE_COLUMN] == "cal"
    for (r, c), cell in slots.items():
        assert slots[lc_array.mirror(r, c)] == cell
    wanted = {str(k): n for k, n in enumerate(gen_array.BINARY_UNITS)
              if k not in gen_array.STRING_CELLS}
    wanted.update(cal=1, dummy=gen_array.GRID_DUMMIES)
    assert Counter(slots.values()) == wanted


def test_every_slot_is_filled_once():
    plan = lc_array.plan()
    assert set(plan) == {(r, c) for r in range(lc_array.ROWS) for c in range(lc_array.COLUMNS)}
    gates = Counter()
    for segment in plan.values():
        gates[segment.owner] += len(segment.lengths)
    for k, units in enumerate(gen_array.BINARY_UNITS):
        per_unit = (gen_array.STRINGS * gen_array.STRING_STACK if k in gen_array.STRING_CELLS
                    else gen_array.UNIT_STACK)
        assert gates[str(k)] == units * per_unit, k


def test_each_string_unit_is_point_symmetric_on_its_own():
    slots = lc_array.string_slots(lc_array.fraction_slots())
    firsts = [(place, segment) for place, segment in slots.items() if place[1] == 0]
    assert len(firsts) == sum(gen_array.BINARY_UNITS[k] for k in gen_array.STRING_CELLS)
    for (r, c), segment in firsts:
        image = slots[lc_array.mirror(r, c)]
        assert segment.left == image.right == f"tail{segment.owner}"
        assert slots[r, 1].right == slots[lc_array.mirror(r, 1)].left == "VSS"


def test_fractional_group_holds_every_fractional_stack_once():
    slots = lc_array.fraction_slots()
    found = Counter()
    for segment in slots.values():
        found[segment.owner] += len(segment.lengths)
    assert found == {source.name: source.count for source in fractional_sources()}
    for (r, c), segment in slots.items():
        assert slots[lc_array.mirror(r, c)].owner == segment.owner


def test_each_fractional_stack_is_centred_on_the_grid():
    slots = lc_array.fraction_slots()
    for source in fractional_sources():
        x, y = lc_array.centroid([(place, segment) for place, segment in slots.items()
                                  if segment.owner == source.name])
        assert abs(x) < 0.01, source.name
        # an odd gate count leaves one gate's share of the row offset
        limit = 0.01 if source.count % 2 == 0 else 1.5
        assert abs(y) < limit, (source.name, y)


def test_each_cell_is_centred_on_the_grid():
    plan = lc_array.plan()
    for k in range(len(gen_array.BINARY_UNITS)):
        x, y = lc_array.centroid([(place, segment) for place, segment in plan.items()
                                  if segment.owner == str(k)])
        assert abs(x) < 0.01 and abs(y) < 0.01, k


def test_a_moved_slot_breaks_the_centroid():
    plan = lc_array.plan()
    cell_5 = [(place, segment) for place, segment in plan.items() if segment.owner == "5"]
    (r, c), segment = cell_5[0]
    moved = [((r, c), segment) for (r, c), segment in cell_5[1:]]
    moved.append(((r + 2 if r < lc_array.CENTRE_ROW else r - 2, c), segment))
    x, y = lc_array.centroid(moved)
    assert abs(y) > 0.05


def test_a_plan_that_leaves_out_a_stack_fails(monkeypatch):
    monkeypatch.setattr(lc_array, "FRACTION_PLAN", lc_array.FRACTION_PLAN[:-1])
    with pytest.raises(AssertionError, match="round"):
        lc_array.fraction_slots()


def test_a_plan_with_a_wrong_gate_count_fails(monkeypatch):
    plan = [list(runs) for runs in lc_array.FRACTION_PLAN]
    plan[0] = [("half5", 0, [2, 1], [2, 2]), plan[0][1]]
    monkeypatch.setattr(lc_array, "FRACTION_PLAN", plan)
    with pytest.raises(AssertionError, match="half5"):
        lc_array.fraction_slots()
