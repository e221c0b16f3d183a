"""Unit array placement tests"""

import importlib.util
from collections import Counter
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "draw_array.py"
SIZES = [64, 32, 16, 8, 4, 2, 1, 64, 32, 16, 8, 4, 2, 1, 1, 1] * 2


def load_script():
    spec = importlib.util.spec_from_file_location("draw_array", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def script():
    return load_script()


@pytest.fixture(scope="module")
def placement(script):
    return script.place_pieces()


def centroid(units):
    return (sum(column for column, _ in units) / len(units), sum(row for _, row in units) / len(units))


def units_of(placement, number):
    return [key for key, value in placement.items() if value == number]


# Counts and symmetry

def test_every_piece_has_its_units(placement):
    print("placement: 512 units in 32 binary pieces")
    counts = Counter(placement.values())
    assert [counts[number] for number in range(32)] == SIZES


def test_pieces_share_the_centre(script, placement):
    print("placement: every piece of two or more units centred, single units centred in pairs")
    centre = ((script.COLUMNS - 1) / 2, (script.ROWS - 1) / 2)
    for number in range(32):
        if SIZES[number] > 1:
            assert centroid(units_of(placement, number)) == pytest.approx(centre), f"B{number}"
    for first, second in ((6, 14), (13, 15), (22, 30), (29, 31)):
        units = units_of(placement, first) + units_of(placement, second)
        assert centroid(units) == pytest.approx(centre), f"B{first} with B{second}"


def test_single_units_sit_near_the_centre(script, placement):
    print("placement: single units within one column and two rows of the centre")
    for number in (6, 13, 14, 15, 22, 29, 30, 31):
        (column, row), = units_of(placement, number)
        assert abs(column - (script.COLUMNS - 1) / 2) <= 1.0
        assert abs(row - (script.ROWS - 1) / 2) <= 2.5


def test_equal_pieces_see_equal_edges(script, placement):
    print("placement: pieces of one size share stripe ends, cross stripes and edge columns alike")
    edges = {0, script.COLUMNS - 1}
    ends = {0, script.ROWS - 1}
    for size in (64, 32, 16, 8, 4, 2):
        shares = set()
        for number in (n for n in range(32) if SIZES[n] == size):
            units = units_of(placement, number)
            shares.add((sum(row in ends for _, row in units),
                        sum(row in script.CROSS_ROWS for _, row in units),
                        sum(column in edges for column, _ in units)))
        assert len(shares) == 1, f"size {size}: {shares}"


def test_columns_fit_their_tracks(script, placement):
    print("placement: no column holds more pieces than it has track slots")
    for column in range(script.COLUMNS):
        pieces = {value for (where, _), value in placement.items() if where == column}
        assert len(pieces) <= len(script.SLOTS)


# Refused input

def test_unknown_piece_name_is_refused(script):
    print("placement: a piece name outside the two sets is refused")
    with pytest.raises(ValueError):
        script.port("S0C64")
