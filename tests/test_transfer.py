"""Transfer record reader tests"""

from pathlib import Path

import numpy as np
import pytest

from hagstone.model import code_decisions, driver_words, start_levels
from hagstone.transfer import CONTROL_DELAY_NS, TransferError, read_points, schedule, write_deck

CASE = Path(__file__).parent / "cases" / "transfer_record.dat"
LEVELS = [-0.9, 0.3]


def test_known_record():
    points = read_points(CASE, LEVELS)
    for point in points:
        print(f"test_transfer: {point}", flush=True)
    assert [point.level_v for point in points] == LEVELS
    assert (points[0].held_p, points[0].held_n) == pytest.approx((0.05, 0.95))
    assert (points[0].moved_p, points[0].moved_n) == pytest.approx((0.48, 0.5))
    assert (points[1].held_p, points[1].held_n) == pytest.approx((0.65, 0.35))
    assert (points[1].moved_p, points[1].moved_n) == pytest.approx((0.492, 0.484))
    assert points[0].held == pytest.approx(-0.9)
    assert points[1].moved - points[1].held == pytest.approx(-0.292)


def test_record_rows_straddle_the_read_times():
    times = np.loadtxt(CASE)[:, 0] * 1e9
    for frame in schedule(len(LEVELS)):
        for at_ns in (frame.held_ns, frame.moved_ns):
            print(f"test_transfer: read at {at_ns:.2f} ns", flush=True)
            assert np.any(np.isclose(times, at_ns - 0.25)) and np.any(np.isclose(times, at_ns + 0.25))


def test_missing_record_fails(tmp_path):
    with pytest.raises(TransferError, match="no record"):
        read_points(tmp_path / "absent.dat", LEVELS)


def test_empty_record_fails(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(TransferError):
        read_points(path, LEVELS)


def test_short_record_fails(tmp_path):
    lines = CASE.read_text().splitlines()
    path = tmp_path / "short.dat"
    path.write_text("\n".join(lines[:-3]) + "\n")
    print(f"test_transfer: record cut to {len(lines) - 3} lines", flush=True)
    with pytest.raises(TransferError, match="stopped early"):
        read_points(path, LEVELS)


def test_record_of_more_points_than_ran_fails():
    with pytest.raises(TransferError, match="stopped early"):
        read_points(CASE, LEVELS + [0.9])


@pytest.mark.parametrize("old, new", [("4.800000e-01", "4.8O0000e-01"), ("4.800000e-01", "nan"),
                                      ("4.800000e-01", "4.800000e-01 7")])
def test_garbled_record_fails(tmp_path, old, new):
    path = tmp_path / "garbled.dat"
    path.write_text(CASE.read_text().replace(old, new, 1))
    print(f"test_transfer: '{old}' garbled to '{new}'", flush=True)
    with pytest.raises(TransferError):
        read_points(path, LEVELS)


def test_one_plate_record_fails(tmp_path):
    data = np.loadtxt(CASE)
    path = tmp_path / "one_plate.dat"
    np.savetxt(path, data[:, :2])
    with pytest.raises(TransferError, match="two plates"):
        read_points(path, LEVELS)


def test_deck_moves_only_the_differing_drivers(tmp_path):
    drvp, drvn = driver_words(code_decisions(51), 0)
    deck = write_deck(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2, 1.0, 0.5,
                      [(-0.9, drvp, drvn)]).read_text()
    frame = schedule(1)[0]
    start = start_levels(0)
    delay = CONTROL_DELAY_NS

    def edge(at_ns, before, after):
        return f"{at_ns + delay:.3f}n {1.2 if before else 0} {at_ns + delay + 1:.3f}n {1.2 if after else 0}"

    # Hold the controller's start pattern, and leave the lift to the core's gated drivers
    moved = 0
    for side, word in [("P", drvp), ("N", drvn)]:
        for piece in range(32):
            line = next(line for line in deck.splitlines() if line.startswith(f"VDRV{side}{piece} "))
            assert f"pwl(0.000n {1.2 if start[piece] else 0}" in line, line
            if word[piece] == start[piece]:
                assert line.endswith(f"pwl(0.000n {1.2 if start[piece] else 0})"), line
                continue

            # Move the drivers that differ from the start pattern, then return them
            moved += 1
            assert edge(frame.move_ns, start[piece], word[piece]) in line, line
            assert line.endswith(f"{frame.restore_ns + delay + 1:.3f}n {1.2 if start[piece] else 0})"), line
    print(f"test_transfer: {moved} drivers move at {frame.move_ns + delay:.1f} ns", flush=True)
    assert moved == int(np.sum(drvp != start) + np.sum(drvn != start)) > 0
    assert f"{frame.sample_ns + delay:.3f}n 1.2 {frame.sample_ns + delay + 1:.3f}n 0" in deck

    # Enable the comparator from the sampling edge until the drivers return
    line = next(line for line in deck.splitlines() if line.startswith("VCOMPARE "))
    assert line.endswith(f"pwl(0.000n 0 {frame.sample_ns + delay:.3f}n 0 {frame.sample_ns + delay + 1:.3f}n 1.2"
                         f" {frame.restore_ns + delay:.3f}n 1.2 {frame.restore_ns + delay + 1:.3f}n 0)"), line
    assert "XCORE VDD VSS VREF VIP VIN CLK SAMPLE COMPARE\n" in deck
