"""Unit spread tests"""

from pathlib import Path

import numpy as np
import pytest

from hagstone import blocks

CASE = Path(__file__).resolve().parent / "cases" / "spread_array.spice"
UNIT_F = 1.5e-15 * 1.5 * 1.5 + 40e-18 * 4 * 1.5


def say(message):
    print(f"test_spread: {message}", flush=True)


# Known answers

def test_case_spread_is_one_percent():
    spread = blocks.unit_spread_pct(CASE)
    say(f"{CASE.name}: spread {spread:.4f}%")
    assert spread == pytest.approx(1.0, abs=1e-6)


def test_case_deviations_carry_their_signs():
    say("B13 1% heavier, B4 0.5% lighter, B0 and B7 0.2% either side of the 64-unit mean")
    units = blocks.netlist_units(CASE)
    wiring, unit = blocks.netlist_wiring(CASE)
    assert unit == pytest.approx(UNIT_F, rel=1e-9)
    assert wiring[13] == pytest.approx(0.33915e-15, rel=1e-9)
    found = blocks.unit_deviations_pct(units * unit + wiring, units)
    wanted = np.zeros(32)
    wanted[[0, 4, 7, 13]] = [0.2, -0.5, -0.2, 1.0]
    assert found == pytest.approx(wanted, abs=1e-6)


def test_given_unit_capacitance_scales_the_spread():
    # A unit 10% larger, as at the wcs corner, dilutes the same wiring
    say("a 10% larger unit gives a smaller spread")
    spread = blocks.unit_spread_pct(CASE, unit_capacitance=1.1 * UNIT_F)
    heavy = (1.1 * UNIT_F + 0.33915e-15) / (1.1 * UNIT_F + 0.3e-15) - 1
    assert spread == pytest.approx(100 * heavy, rel=1e-6)
    assert spread < 0.95


def test_equal_pieces_give_no_spread():
    say("equal wiring a unit gives zero spread")
    units = np.array([64, 32, 16, 8, 4, 2, 1, 64, 32, 16, 8, 4, 2, 1, 1, 1] * 2)
    assert np.abs(blocks.unit_deviations_pct(units * 3.9e-15, units)).max() == pytest.approx(0.0, abs=1e-9)


# Refused input

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(blocks.BlockRunError):
        blocks.unit_spread_pct(tmp_path / "absent.spice")


@pytest.mark.parametrize("old, new", [
    ("C13 TOP B13 0.3f", "C13 TOP B13 0.3q"),
    ("C13 TOP B13 0.3f", "C13 TOP B13"),
    ("XC TOP BOT cap_cmim w=1.5u l=1.5u", "XC TOP BOT cap_cmim w=1.5u"),
    (".subckt cdac_array", ".subckt cdac_other"),
    ("XP13 TOP B13 cdac_units_1", ""),
], ids=["bad_value", "no_value", "no_length", "no_array", "empty_piece"])
def test_garbled_netlist_fails(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(old, new, 1))
    say(f"'{old}' made '{new}'")
    with pytest.raises(blocks.BlockRunError):
        blocks.unit_spread_pct(path)


def test_mixed_unit_sizes_fail(tmp_path):
    text = CASE.read_text().replace("XC TOP BOT cap_cmim w=1.5u l=1.5u",
                                    "XC TOP BOT cap_cmim w=1.5u l=1.5u\nXD TOP BOT cap_cmim w=2u l=2u")
    path = tmp_path / "mixed.spice"
    path.write_text(text)
    with pytest.raises(blocks.BlockRunError):
        blocks.unit_spread_pct(path)


def test_no_64_unit_piece_fails():
    units = np.array([32] * 32)
    with pytest.raises(blocks.BlockRunError):
        blocks.unit_deviations_pct(units * 3.9e-15, units)
