"""Hold run deck and reader tests"""

import re
from pathlib import Path

import numpy as np
import pytest

from hagstone import blocks, hold
from hagstone.model import code_decisions, driver_words, start_levels

CASE = Path(__file__).parent / "cases" / "hold_record.dat"
CODE = 30
VDD = 1.2


def pwl_level(line, at_ns):
    """Value of a deck's PWL source at a time, in volts."""
    numbers = re.search(r"pwl\(([^)]*)\)", line).group(1).split()
    times = [float(word.rstrip("n")) for word in numbers[0::2]]
    values = [float(word) for word in numbers[1::2]]
    return float(np.interp(at_ns, times, values))


def source_line(deck, name):
    return next(line for line in deck.splitlines() if line.startswith(f"{name} "))


def test_plate_at_three_hundredths_gives_code_thirty():
    print(f"test_hold: 0.03 V against 0.97 V is code {CODE}", flush=True)
    assert hold.plate_code(0.03, 1.0, 0.5) == CODE


def test_deck_drives_the_words_of_the_code(tmp_path):
    deck = hold.write_deck(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", VDD, 1.0, 0.5).read_text()
    choices = code_decisions(CODE)

    # Check the start pattern through track, each move, and the return
    expected = {cycle: start_levels(0) for cycle in range(0, 5)}
    for decision in range(1, 10):
        expected[4 + decision] = driver_words(choices[:decision], 0)
    expected[14] = start_levels(0)
    for cycle, words in expected.items():
        at_ns = hold.cycle_ns(cycle) + 10.0
        if not isinstance(words, tuple):
            words = (words, words)
        for side, word in zip("PN", words):
            levels = [pwl_level(source_line(deck, f"VDRV{side}{piece}"), at_ns) > VDD / 2 for piece in range(32)]
            assert levels == list(word), f"cycle {cycle}, side {side}"
        print(f"test_hold: cycle {cycle} drives the controller's words", flush=True)

    # Drop the N side's weight-128 half after the edge of cycle 6 and raise it after cycle 14's
    move, back = (hold.cycle_ns(cycle) + hold.CONTROL_DELAY_NS for cycle in (6, 14))
    assert source_line(deck, "VDRVN16").endswith(f"pwl(0.0000n 1.2 {move:.4f}n 1.2 {move + 0.15:.4f}n 0"
                                                 f" {back:.4f}n 0 {back + 0.15:.4f}n 1.2)")
    assert "RDRVN16 DRVN16_SOURCE DRVN16 500" in deck

    # Track in cycles 0 to 3 and compare in cycles 4 to 13
    sample, compare = source_line(deck, "VSAMPLE"), source_line(deck, "VCOMPARE")
    for cycle in range(16):
        at_ns = hold.cycle_ns(cycle) + 10.0
        if cycle > 14:
            continue
        assert (pwl_level(sample, at_ns) > VDD / 2) == (cycle < 4), f"SAMPLE in cycle {cycle}"
        assert (pwl_level(compare, at_ns) > VDD / 2) == (4 <= cycle < 14), f"COMPARE in cycle {cycle}"
    assert pwl_level(sample, hold.cycle_ns(0) - 5.0) == 0.0

    # Swap the inputs once the switches are open
    vip, vin = source_line(deck, "VINPUT_P"), source_line(deck, "VINPUT_N")
    assert (pwl_level(vip, hold.sample_edge_ns()), pwl_level(vin, hold.sample_edge_ns())) == pytest.approx((0.03, 0.97))
    assert (pwl_level(vip, hold.first_read_ns()), pwl_level(vin, hold.first_read_ns())) == pytest.approx((0.97, 0.03))
    assert "XCORE VDD VSS VREF VIP VIN CLK SAMPLE COMPARE\n" in deck


def test_known_record():
    result = hold.read_record(CASE)
    for line in hold.report(result, "test_hold"):
        print(line, flush=True)

    # Check the reads, the rate and the lift instant
    assert result.lift_s == pytest.approx(378e-9)
    assert (result.p.lifted, result.p.returned) == pytest.approx((0.15, 0.1499), abs=1e-12)
    assert (result.n.lifted, result.n.returned) == pytest.approx((1.09, 1.0897), abs=1e-12)
    assert result.p.rate == pytest.approx(500.0)
    assert result.n.rate == pytest.approx(-200.0)
    assert result.p.before_read_s == pytest.approx(25e-9)

    # Check each loss, with the off current before the first read added
    assert result.p.moved == pytest.approx(-87.5e-6, abs=1e-10)
    assert result.n.moved == pytest.approx(-305e-6, abs=1e-10)
    assert result.drift_lsb == pytest.approx(305e-6 / (2 / 1024))
    assert result.differential_lsb == pytest.approx(217.5e-6 / (2 / 1024))
    assert result.p.line() == "P plate from 0.150000 V, moved -0.0875 mV"
    assert result.n.line() == "N plate from 1.090000 V, moved -0.3050 mV"


def test_missing_record_fails(tmp_path):
    with pytest.raises(hold.HoldRunError, match="no record"):
        hold.read_record(tmp_path / "absent.dat")


def test_empty_record_fails(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(hold.HoldRunError):
        hold.read_record(path)


@pytest.mark.parametrize("old, new", [("1.499000000000000e-01", "1.49900O000000000e-01"),
                                      ("1.499000000000000e-01", "nan"),
                                      ("1.499000000000000e-01", "1.499000000000000e-01 7")])
def test_garbled_record_fails(tmp_path, old, new):
    path = tmp_path / "garbled.dat"
    path.write_text(CASE.read_text().replace(old, new, 1))
    print(f"test_hold: '{old}' garbled to '{new}'", flush=True)
    with pytest.raises(hold.HoldRunError):
        hold.read_record(path)


def test_short_record_fails(tmp_path):
    lines = CASE.read_text().splitlines()
    path = tmp_path / "short.dat"
    path.write_text("\n".join(lines[:-2]) + "\n")
    print(f"test_hold: record cut to {len(lines) - 2} lines", flush=True)
    with pytest.raises(hold.HoldRunError, match="stopped early"):
        hold.read_record(path)


def test_record_without_the_sources_fails(tmp_path):
    path = tmp_path / "three.dat"
    np.savetxt(path, np.loadtxt(CASE)[:, :6])
    with pytest.raises(hold.HoldRunError, match="columns"):
        hold.read_record(path)


def test_plate_that_did_not_track_fails(tmp_path):
    data = np.loadtxt(CASE)
    data[data[:, 0] < 376e-9, 1] = 0.1
    path = tmp_path / "untracked.dat"
    np.savetxt(path, data)
    print("test_hold: P plate held at 0.1 V through track", flush=True)
    with pytest.raises(hold.HoldRunError, match="P plate tracked"):
        hold.read_record(path)


def test_record_without_a_lift_fails(tmp_path):
    data = np.loadtxt(CASE)
    data[:, 5] = 0.0
    path = tmp_path / "unlifted.dat"
    np.savetxt(path, data)
    with pytest.raises(hold.HoldRunError, match="LIFT"):
        hold.read_record(path)


def test_plates_that_did_not_move_fail(tmp_path):
    data = np.loadtxt(CASE)
    moving = (data[:, 0] > 403e-9) & (data[:, 0] < 1000e-9)
    data[moving, 1], data[moving, 3] = 0.15, 1.09
    path = tmp_path / "unmoved.dat"
    np.savetxt(path, data)
    print("test_hold: plates held at their lifted levels through the decisions", flush=True)
    with pytest.raises(hold.HoldRunError, match="moves"):
        hold.read_record(path)


def test_hold_drift_sorts_both_plates_of_each_level(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n.param vref=1.0\n.param vcm=0.5\n")
    known = hold.read_record(CASE)

    # Stand in for ngspice with the known record
    def fake_run(folder, header, netlist, vdd, vref, vcm, plate):
        assert (vdd, vref, vcm) == (1.2, 1.0, 0.5)
        return hold.read_record(CASE, plate)

    monkeypatch.setattr(hold, "run_hold", fake_run)
    plates, drifts = blocks.hold_drift(tmp_path, header, tmp_path / "cells.spice", [], [0.03])
    print(f"test_hold: plates {plates} V, drifts {drifts} V", flush=True)
    assert plates == pytest.approx([known.p.lifted, known.n.lifted])
    assert drifts == pytest.approx([known.p.moved, known.n.moved])


def test_header_without_vref_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.param vcm=0.5\n")
    with pytest.raises(blocks.BlockRunError, match="vref"):
        blocks.hold_drift(tmp_path, header, tmp_path / "cells.spice", [], [0.03])
