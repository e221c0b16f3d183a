"""Own rule check tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from hagstone import rules

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)


def say(message):
    print(f"test_rules: {message}", flush=True)


def write(path, shapes):
    """A one-cell GDS from (layer, x1, y1, x2, y2) boxes in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for (layer, datatype), *corners in shapes:
        box = kdb.DBox(*corners)
        top.shapes(layout.layer(layer, datatype)).insert(box)
    layout.write(str(path))
    return path


def rules_hit(path):
    report = rules.check(path)
    say(f"{path.name}: {[v.rule for v in report.violations]}")
    return [violation.rule for violation in report.violations]


# Wide-line spacing cases: (name, layer, wide width, gap, run, expected rules)
SPACING_CASES = [
    ("metal5_close", "Metal5", 0.5, 0.20, 5.0, ["wide-space Metal5"]),
    ("metal5_at_limit", "Metal5", 0.5, 0.24, 5.0, []),
    ("metal5_short_run", "Metal5", 0.5, 0.20, 0.9, []),
    ("metal5_run_at_limit", "Metal5", 0.5, 0.20, 1.0, []),
    ("metal5_run_past_limit", "Metal5", 0.5, 0.20, 1.01, ["wide-space Metal5"]),
    ("metal5_not_wide", "Metal5", 0.39, 0.20, 5.0, []),
    ("metal1_close", "Metal1", 0.31, 0.21, 5.0, ["wide-space Metal1"]),
    ("metal1_not_wide", "Metal1", 0.30, 0.21, 5.0, []),
    ("metal3_very_wide", "Metal3", 12.0, 0.5, 12.0, ["wide-space Metal3"]),
    ("metal3_very_wide_short", "Metal3", 12.0, 0.5, 9.0, []),
    ("metal3_very_wide_run_at_limit", "Metal3", 12.0, 0.5, 10.0, []),
    ("topmetal2_close", "TopMetal2", 6.0, 4.0, 60.0, ["wide-space TopMetal2"]),
    ("topmetal2_short_run", "TopMetal2", 6.0, 4.0, 40.0, []),
]


@pytest.mark.parametrize("name, layer, width, gap, run, expected", SPACING_CASES, ids=[c[0] for c in SPACING_CASES])
def test_wide_spacing(tmp_path, name, layer, width, gap, run, expected):
    pair = rules.METALS[layer]
    path = write(tmp_path / f"{name}.gds", [
        (pair, 0, 0, width, run),
        (pair, width + gap, 0, width + gap + 0.2, run),
    ])
    assert rules_hit(path) == expected


@pytest.mark.parametrize("order", ["wide_first", "narrow_first"])
def test_wide_spacing_either_side(tmp_path, order):
    # Place the narrow line on either side of the wide one
    pair = rules.METALS["Metal4"]
    wide, narrow = (pair, 0, 0, 1.0, 5.0), (pair, 1.2, 0, 1.4, 5.0)
    if order == "narrow_first":
        wide, narrow = (pair, 0.4, 0, 1.4, 5.0), (pair, 0, 0, 0.2, 5.0)
    assert rules_hit(write(tmp_path / f"{order}.gds", [wide, narrow])) == ["wide-space Metal4"]


# Latch-up cases: an N+ area and a tie, in um
LATCHUP_CASES = [
    ("near_tie", [(ACTIV, 0, 0, 1, 1), (ACTIV, 19.5, 0, 20.5, 1), (PSD, 19.4, -0.1, 20.6, 1.1)], []),
    ("far_from_tie", [(ACTIV, 0, 0, 1, 1), (ACTIV, 22, 0, 23, 1), (PSD, 21.9, -0.1, 23.1, 1.1)], ["LU.b"]),
    ("part_far_from_tie", [(ACTIV, 0, 0, 30, 1), (ACTIV, 31, 0, 32, 1), (PSD, 30.9, -0.1, 32.1, 1.1)], ["LU.b"]),
    ("inside_well", [(ACTIV, 0, 0, 1, 1), (NWELL, -1, -1, 2, 2), (ACTIV, 40, 0, 41, 1), (PSD, 39.9, -0.1, 41.1, 1.1)], []),
    ("no_tie", [(ACTIV, 0, 0, 1, 1)], ["LU.b"]),
    # Diagonal cases: the far corner lies 16 * sqrt(2) = 22.6 um and 13 * sqrt(2) = 18.4 um from the tie
    ("diagonal_far", [(ACTIV, 0, 0, 1, 1), (PSD, -0.1, -0.1, 1.1, 1.1), (ACTIV, 17, 17, 18, 18)], ["LU.b"]),
    ("diagonal_near", [(ACTIV, 0, 0, 1, 1), (PSD, -0.1, -0.1, 1.1, 1.1), (ACTIV, 13, 13, 14, 14)], []),
    ("diagonal_past_limit", [(ACTIV, 0, 0, 1, 1), (PSD, -0.1, -0.1, 1.1, 1.1), (ACTIV, 14.2, 14.2, 15.2, 15.2)],
     ["LU.b"]),
]


@pytest.mark.parametrize("name, shapes, expected", LATCHUP_CASES, ids=[c[0] for c in LATCHUP_CASES])
def test_latchup(tmp_path, name, shapes, expected):
    assert rules_hit(write(tmp_path / f"{name}.gds", shapes)) == expected


def test_missing_layout_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.check(tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 20)
    with pytest.raises(rules.RuleError):
        rules.check(path)


# Drawn array and planted slips

ROOT = Path(__file__).resolve().parents[1]
ARRAY = ROOT / "build" / "layout" / "cdac_array.gds"
PLANTED = [
    ("rules_plate_space.patch", "wide-space Metal5"),
    ("rules_tap_without_implant.patch", "LU.b"),
]


def test_drawn_array_is_clean():
    assert ARRAY.is_file(), "run make layout first"
    assert rules_hit(ARRAY) == []


@pytest.mark.parametrize("patch, rule", PLANTED, ids=[name for name, _ in PLANTED])
def test_planted_slip_is_caught(tmp_path, patch, rule):
    # Draw a patched copy of the array
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "scripts", copy / "scripts")
    (copy / "build" / "layout").mkdir(parents=True)
    for made in ("cmim_1p5.gds", "ptap1.gds"):
        shutil.copy(ROOT / "build" / "layout" / made, copy / "build" / "layout" / made)
    applied = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "cases" / patch)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    drawn = subprocess.run([sys.executable, str(copy / "scripts" / "draw_array.py")], cwd=copy,
                           capture_output=True, text=True)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    say(f"{patch}: drew {copy / 'build' / 'layout' / 'cdac_array.gds'}")

    assert rule in rules_hit(copy / "build" / "layout" / "cdac_array.gds")
