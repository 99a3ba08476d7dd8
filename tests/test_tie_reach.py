"""The row drawer's latch-up reach: how far the farthest part of a slice lies from a tie."""
import sys
import types
from pathlib import Path

import pytest

# rows.py runs inside KLayout; its geometry helpers need no layout database
sys.modules.setdefault("pya", types.ModuleType("pya"))
sys.path.insert(0, str(Path(__file__).parent.parent / "layout"))
from rows import farthest_from_tie  # noqa: E402


def test_end_beyond_the_only_tie():
    name, far = farthest_from_tie([("long", 1.7, 37.0)], [(0.0, 1.0)])
    assert name == "long"
    assert far == pytest.approx(36.0)


def test_middle_between_two_ties():
    # ties at 0..1 and 45..46 um; the slice's worst point is the middle of the gap, 22 um out
    name, far = farthest_from_tie([("tail", 1.7, 44.3)], [(0.0, 1.0), (45.0, 46.0)])
    assert far == pytest.approx(22.0)


def test_split_slice_with_a_tie_between():
    # gap middles at 10.65 um (in a) and 30.8 um (in b)
    slices = [("a", 1.7, 19.3), ("b", 22.0, 39.6)]
    name, far = farthest_from_tie(slices, [(0.0, 1.0), (20.3, 21.3), (40.3, 41.3)])
    assert far == pytest.approx(9.65)
    assert name == "a"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_slices_in_either_order(order):
    taps = [(0.0, 1.0), (30.0, 31.0)]
    slices = [("near", 1.7, 5.0), ("far", 10.0, 20.0)][::order]
    name, far = farthest_from_tie(slices, taps[::order])
    assert name == "far"
    assert far == pytest.approx(14.5)


def test_row_without_a_tie_fails():
    with pytest.raises(ValueError):
        farthest_from_tie([("lonely", 0.0, 3.0)], [])
