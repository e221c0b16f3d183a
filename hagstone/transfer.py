"""Effective DAC attenuation run"""

import argparse
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hagstone.model import PIECE_UNITS, PIECES, code_decisions, driver_words, ideal_codes, start_levels
from hagstone.ngspice import NgspiceError, run_batch, write_spiceinit

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design"
CORE = DESIGN / "sar_core.spice"


PERIOD_NS = 62.5
EDGE_NS = 1.0

# Start SAMPLE and the drivers 2.6 ns after each rising clock edge, as the controller does
# In the convert bench at tt, SAMPLE crosses half the supply 2.57 ns after CLK, through the
# adc_bridge, d_cosim and dac_bridge. A 1 ns delay sampled during the comparator's reset kick and
# left the high plate's pedestal 2 mV short, 0.2% of gain.
CONTROL_DELAY_NS = 2.6
RAMP_NS = 200.0
CONDITION_START_NS = 4 * PERIOD_NS
CONDITION_PERIODS = 2
FIRST_START_NS = 8 * PERIOD_NS
TRACK_PERIODS = 4
FRAME_PERIODS = 8
READ_BEFORE_FALL_NS = 0.5
MAX_STEP_NS = 2.0
DECK = "transfer.sp"
RECORD = "transfer.dat"
LOG = "transfer.log"
UNIT_F = 3.6e-15
REPORT_LEVELS_V = (-0.9, -0.3, 0.3, 0.9)


class TransferError(RuntimeError):
    """A transfer run that failed or gave no readable plates."""


@dataclass
class TransferPoint:
    level_v: float
    held_p: float
    held_n: float
    moved_p: float
    moved_n: float

    @property
    def held(self):
        return self.held_p - self.held_n

    @property
    def moved(self):
        return self.moved_p - self.moved_n


class TransferRun(list):
    """The points of one run, with its ngspice CPU time in cpu_s."""

    cpu_s = 0.0


@dataclass
class Frame:
    start_ns: float
    sample_ns: float
    held_ns: float
    move_ns: float
    moved_ns: float
    restore_ns: float


def schedule(count):
    """Edge and read times of each point's frame."""
    frames = []
    for index in range(count):
        start = FIRST_START_NS + index * FRAME_PERIODS * PERIOD_NS
        sample = start + TRACK_PERIODS * PERIOD_NS
        fall = PERIOD_NS / 2 - READ_BEFORE_FALL_NS
        frames.append(Frame(
            start_ns=start,
            sample_ns=sample,
            held_ns=sample + fall,
            move_ns=sample + PERIOD_NS,
            moved_ns=sample + 2 * PERIOD_NS + fall,
            restore_ns=sample + 3 * PERIOD_NS,
        ))
    return frames


def stop_time(count):
    return FIRST_START_NS + count * FRAME_PERIODS * PERIOD_NS


def pwl(initial, changes):
    """PWL text of a level that ramps over one edge to each new value."""
    points = [(0.0, initial)]
    for at_ns, value in changes:
        if value != points[-1][1]:
            points += [(at_ns, points[-1][1]), (at_ns + EDGE_NS, value)]
    return " ".join(f"{t:.3f}n {v:.6g}" for t, v in points)


def write_deck(folder, header, netlist, vdd, vref, vcm, points):
    """Write the deck of one run and return its path."""
    frames = schedule(len(points))
    start = start_levels(0)

    # Check the patterns
    words = []
    for level, drvp, drvn in points:
        drvp = np.asarray(drvp, dtype=bool)
        drvn = np.asarray(drvn, dtype=bool)
        if drvp.shape != (PIECES,) or drvn.shape != (PIECES,):
            raise ValueError(f"point at {level:+.4f} V: each driver word needs {PIECES} levels")
        words.append((drvp, drvn))

    # Track the first level once after the ramp
    # Do this before the first point, since a track's boost charge depends on the plates' level
    # before it and they float below VSS after the ramp. Without it the first point moved by up to
    # 90 uV with the length of the start-up.
    first_level = points[0][0]
    condition_end_ns = CONDITION_START_NS + CONDITION_PERIODS * PERIOD_NS
    inputs = {
        "P": [(CONDITION_START_NS, vcm + first_level / 2)],
        "N": [(CONDITION_START_NS, vcm - first_level / 2)],
    }
    sample = [(CONDITION_START_NS + CONTROL_DELAY_NS, vdd), (condition_end_ns + CONTROL_DELAY_NS, 0.0)]

    # Track each level, hold it, then move the drivers that differ and return them
    # The comparator evaluates from the sampling edge until the drivers return.
    compare = []
    for (level, _, _), frame in zip(points, frames):
        inputs["P"].append((frame.start_ns, vcm + level / 2))
        inputs["N"].append((frame.start_ns, vcm - level / 2))
        sample += [(frame.start_ns + CONTROL_DELAY_NS, vdd), (frame.sample_ns + CONTROL_DELAY_NS, 0.0)]
        compare += [(frame.sample_ns + CONTROL_DELAY_NS, vdd), (frame.restore_ns + CONTROL_DELAY_NS, 0.0)]

    # Move each driver that differs from the start pattern, then return it
    # The controller holds the start pattern through reset and track, as here from time zero, and
    # the core's gated drivers lift the plates after each sampling edge.
    drivers = []
    for side, index in [("P", 0), ("N", 1)]:
        for piece in range(PIECES):
            starting = vdd if start[piece] else 0.0
            changes = []
            for frame, word in zip(frames, words):
                final = vdd if word[index][piece] else 0.0
                changes += [(frame.move_ns + CONTROL_DELAY_NS, final), (frame.restore_ns + CONTROL_DELAY_NS, starting)]
            drivers.append(f"VDRV{side}{piece} DRV{side}{piece} 0 pwl({pwl(starting, changes)})")
    drivers = "\n".join(drivers)

    deck = f"""* hagstone-sar transfer run
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
.include {CORE}

* Ramp the supply from zero
VSUPPLY VDD 0 pwl(0 0 {RAMP_NS}n {vdd})
VGROUND VSS 0 0

* Feed the reference through its package
VREFERENCE VREF_SOURCE 0 {vref}
RREFERENCE VREF_SOURCE VREF_PACKAGE 1
LREFERENCE VREF_PACKAGE VREF 1n

* Drive the inputs through 50 ohm
VINPUT_P VIP_SOURCE 0 pwl({pwl(vcm, inputs["P"])})
VINPUT_N VIN_SOURCE 0 pwl({pwl(vcm, inputs["N"])})
RINPUT_P VIP_SOURCE VIP 50
RINPUT_N VIN_SOURCE VIN 50

* Clock with 1 ns edges through 50 ohm
VCLOCK CLK_SOURCE 0 pulse(0 {vdd} 0 1n 1n {PERIOD_NS / 2 - 1}n {PERIOD_NS}n)
RCLOCK CLK_SOURCE CLK 50

* Stand in for the controller's bridges
VSAMPLE SAMPLE 0 pwl({pwl(0.0, sample)})
VCOMPARE COMPARE 0 pwl({pwl(0.0, compare)})
{drivers}

XCORE VDD VSS VREF VIP VIN CLK SAMPLE COMPARE
+ {' '.join(f'DRVP{i}' for i in range(PIECES))}
+ {' '.join(f'DRVN{i}' for i in range(PIECES))}
+ COMP COMPB VSS VSS VSS VSS VSS VSS VSS sar_core

* Run at reltol 1e-4, since at 1e-3 each plate's pedestal comes out up to 0.2 mV off.
* trtol=1 at reltol 1e-3 came within 20 uV of this but took as long.
.option method=gear reltol=1e-4
.tran 1n {stop_time(len(points))}n 0 {MAX_STEP_NS}n
.control
save v(xcore.topp) v(xcore.topn)
run
wrdata {RECORD} v(xcore.topp) v(xcore.topn)
.endc
.end
"""
    path = Path(folder) / DECK
    path.write_text(deck)
    return path


def read_points(path, levels):
    """Both plates of each point, read from a wrdata record of TOPP and TOPN."""
    path = Path(path)
    if not path.is_file():
        raise TransferError(f"{path}: the simulation wrote no record")

    # Read the columns
    lines = path.read_text(errors="replace").splitlines()
    rows = [line for line in lines if line.strip() and not line.lstrip().startswith("#")]
    if not rows:
        raise TransferError(f"{path}: the record is empty")
    try:
        data = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise TransferError(f"{path}: the record is garbled ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 4:
        raise TransferError(f"{path}: expected time and value columns of two plates, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise TransferError(f"{path}: the record holds a value that is not a number")
    time_s, plate_p, plate_n = data[:, 0], data[:, 1], data[:, 3]
    if np.any(np.diff(time_s) < 0) or not np.array_equal(time_s, data[:, 2]):
        raise TransferError(f"{path}: the two time columns differ or run backwards")

    # Check that the run reached its end
    stop_s = stop_time(len(levels)) * 1e-9
    if time_s[-1] < stop_s - EDGE_NS * 1e-9:
        raise TransferError(f"{path}: the transient stopped early at {time_s[-1] * 1e9:.1f} ns of {stop_s * 1e9:.1f} ns")

    # Read both plates at each point's two times
    result = []
    for level, frame in zip(levels, schedule(len(levels))):
        held_s, moved_s = frame.held_ns * 1e-9, frame.moved_ns * 1e-9
        result.append(TransferPoint(
            level_v=float(level),
            held_p=float(np.interp(held_s, time_s, plate_p)),
            held_n=float(np.interp(held_s, time_s, plate_n)),
            moved_p=float(np.interp(moved_s, time_s, plate_p)),
            moved_n=float(np.interp(moved_s, time_s, plate_n)),
        ))
    return result


def run_transfer(folder, header, netlist, vdd, vref, vcm, points):
    """Sample each level on the transistors, make its move, and read both top plates."""
    if not points:
        raise ValueError("the transfer run needs at least one point")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (header, netlist, CORE):
        if not Path(name).is_file():
            raise TransferError(f"{name} is missing")

    # Clear the last run's record
    (folder / RECORD).unlink(missing_ok=True)

    # Write the deck
    write_spiceinit(folder)
    deck = write_deck(folder, header, netlist, vdd, vref, vcm, points)

    # Run ngspice
    try:
        _, cpu_s = run_batch(folder, deck.name, LOG)
    except NgspiceError as error:
        raise TransferError(str(error)) from None

    # Read the plates
    run = TransferRun(read_points(folder / RECORD, [level for level, _, _ in points]))
    run.cpu_s = cpu_s
    return run


def ideal_step(vref, drvp, drvn):
    """Top-plate steps of both sides on nominal units, from the start pattern of state 0 to drvp and drvn."""
    start = start_levels(0).astype(float)
    capacitance = PIECE_UNITS * UNIT_F
    total = capacitance.sum()
    step_p = vref * np.sum(capacitance * (np.asarray(drvp, dtype=float) - start)) / total
    step_n = vref * np.sum(capacitance * (np.asarray(drvn, dtype=float) - start)) / total
    return step_p, step_n


def header_parameter(header, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", Path(header).read_text(), re.MULTILINE)
    if not match:
        raise TransferError(f"{header}: no .param {name}")
    return float(match[1])


def main():
    parser = argparse.ArgumentParser(description="Run the attenuation points on one corner's header and netlist")
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("folder")
    arguments = parser.parse_args()
    vdd, vref, vcm = (header_parameter(arguments.header, name) for name in ("vdd", "vref", "vcm"))

    # Take the ideal code's final pattern at each level
    points = []
    for level in REPORT_LEVELS_V:
        code = int(ideal_codes(level, vref))
        drvp, drvn = driver_words(code_decisions(code), 0)
        points.append((level, drvp, drvn))
        print(f"transfer: {level:+.3f} V moves to the pattern of code {code}", flush=True)

    # Run and report each point
    wall = time.monotonic()
    try:
        run = run_transfer(arguments.folder, arguments.header, arguments.netlist, vdd, vref, vcm, points)
    except TransferError as error:
        raise SystemExit(f"transfer: {error}") from None
    print(f"transfer: ngspice took {run.cpu_s:.1f} s of CPU, {time.monotonic() - wall:.0f} s of wall time", flush=True)
    for point, (_, drvp, drvn) in zip(run, points):
        step_p, step_n = ideal_step(vref, drvp, drvn)
        moved_p, moved_n = point.moved_p - point.held_p, point.moved_n - point.held_n
        print(f"transfer: {point.level_v:+.3f} V held {point.held_p:.6f} {point.held_n:.6f},"
              f" moved {point.moved_p:.6f} {point.moved_n:.6f}", flush=True)
        print(f"transfer: {point.level_v:+.3f} V held over input {point.held / point.level_v:.5f},"
              f" step over ideal {(point.moved - point.held) / (step_p - step_n):.5f}"
              f" (P {moved_p / step_p:.5f}, N {moved_n / step_n:.5f})", flush=True)


if __name__ == "__main__":
    main()
