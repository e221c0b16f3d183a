"""Unit array placement tests"""

import importlib.util
import subprocess
import sys
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "draw_array.py"
MAP_SCRIPT = ROOT / "scripts" / "coupling_map.py"
MAP = ROOT / "tests" / "cases" / "coupling_map.csv"
SIZES = [64, 32, 16, 8, 4, 2, 1, 64, 32, 16, 8, 4, 2, 1, 1, 1] * 2
SPREAD_LIMIT_PCT = 0.3


def load_script(path=SCRIPT, name="draw_array"):
    spec = importlib.util.spec_from_file_location(name, path)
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


# Coupling map

@pytest.fixture(scope="module")
def mapper():
    return load_script(MAP_SCRIPT, "coupling_map")


def test_map_balances_piece_sizes(mapper, placement):
    print(f"placement: every piece's capacitance a unit within {SPREAD_LIMIT_PCT}% of the 64-unit halves' in the map")
    table, tracks = mapper.read_map(MAP)
    found = mapper.deviations(table, tracks, placement)
    for size in (64, 32, 16, 8, 4, 2, 1):
        pieces = [number for number in range(32) if SIZES[number] == size]
        print(f"placement: {size}-unit pieces {np.round(found[pieces], 3).tolist()} %")
    assert np.abs(found).max() <= SPREAD_LIMIT_PCT


def test_map_check_sees_a_heavy_single(mapper, placement):
    # Add 1% of a unit to one single unit's coupling
    print("placement: the map check sees one single unit made 1% heavier")
    table, tracks = mapper.read_map(MAP)
    (column, row), = units_of(placement, 6)
    before = mapper.deviations(table, tracks, placement)[6]
    table[row][column] += 0.01 * (mapper.UNIT_FF + table[row][column])
    after = mapper.deviations(table, tracks, placement)[6]
    assert after - before == pytest.approx(1.0, abs=0.02)


def test_map_is_current(tmp_path):
    # Extract the drawn placement again and compare it with the committed map
    print("placement: the committed coupling map is the drawn array's")
    run = subprocess.run([sys.executable, str(MAP_SCRIPT), "--work", str(tmp_path / "work"),
                          "--output", str(tmp_path / "map.csv")], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stdout + run.stderr
    mapper = load_script(MAP_SCRIPT, "coupling_map")
    fresh = mapper.read_map(tmp_path / "map.csv")
    committed = mapper.read_map(MAP)
    assert np.array(fresh[0]) == pytest.approx(np.array(committed[0]), abs=2e-5)
    assert np.array(fresh[1]) == pytest.approx(np.array(committed[1]), abs=2e-5)


def test_missing_map_fails(mapper, tmp_path):
    with pytest.raises(mapper.MapError):
        mapper.read_map(tmp_path / "absent.csv")


def test_garbled_map_fails(mapper, tmp_path):
    path = tmp_path / "garbled.csv"
    path.write_text(MAP.read_text().replace("0.3", "O.3", 1))
    with pytest.raises(mapper.MapError):
        mapper.read_map(path)


# Refused input

def test_unknown_piece_name_is_refused(script):
    print("placement: a piece name outside the two sets is refused")
    with pytest.raises(ValueError):
        script.port("S0C64")
