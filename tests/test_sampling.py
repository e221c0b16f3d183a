"""Sampling error run tests"""

import numpy as np
import pytest

from hagstone import sampling
from hagstone.sampling import SamplingRunError, fit, read_samples, run_sampling

VCM = 0.5


def known_error(level, slope):
    """Made-up sampled error of -12 mV, 2 mV/V of level and 0.4 ns of delay."""
    return -12e-3 - 2e-3 * (level - VCM) - 0.4e-9 * slope


LIFT_DELAY_NS = 3.0


def write_record(path, error=known_error, after_lift_v=0.0):
    """A wrdata record in which the plate tracks the tone and holds level plus error after each edge.

    The lift rises LIFT_DELAY_NS after each edge, and the plate steps by after_lift_v once the read
    after the lift is over.
    """
    edges = sampling.edge_times()

    # Put a row on every read time and one each nanosecond
    grid = np.arange(0.0, sampling.stop_time() + 0.5e-9, 1e-9)
    after = LIFT_DELAY_NS + sampling.READ_AFTER_LIFT_NS
    reads = np.concatenate([edges - sampling.TRACK_READ_NS * 1e-9, edges, edges + LIFT_DELAY_NS * 1e-9,
                            edges + after * 1e-9, edges + (after + sampling.HOLD_READ_NS) * 1e-9])
    time_s = np.unique(np.concatenate([grid, reads, reads + 0.1e-9]))
    source, _ = sampling.tone(time_s, VCM)

    # Hold the plate from each edge to the next track, and raise the lift after each edge
    plate = source.copy()
    lift = np.zeros_like(time_s)
    levels, slopes = sampling.tone(edges, VCM)
    for edge, level, slope in zip(edges, levels, slopes):
        hold = (time_s >= edge) & (time_s < edge + (sampling.CONVERSION_NS - sampling.TRACK_NS) * 1e-9)
        plate[hold] = level + error(level, slope)
        plate[hold & (time_s > edge + (LIFT_DELAY_NS + sampling.READ_AFTER_LIFT_NS + 1.0) * 1e-9)] += after_lift_v
        lift[hold & (time_s > edge + LIFT_DELAY_NS * 1e-9)] = 1.2
    np.savetxt(path, np.column_stack([time_s, source, time_s, plate, time_s, lift]), fmt="%.12e")
    return path


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    return write_record(tmp_path_factory.mktemp("record") / "sampling.dat")


def test_tone_spreads_samples_over_the_cycle():
    levels, slopes = sampling.tone(sampling.sample_times(), VCM)
    print(f"test_sampling: {sampling.tone_frequency() / 1e3:.2f} kHz, {levels.size} samples,"
          f" levels {levels.min():.4f} to {levels.max():.4f} V", flush=True)
    assert levels.size == sampling.SAMPLES
    assert levels[0] == pytest.approx(VCM + sampling.AMPLITUDE_V)

    # Pair samples m and SAMPLES - m on one level with opposite slopes
    for m in range(1, sampling.SAMPLES):
        pair = sampling.SAMPLES - m
        assert levels[m] == pytest.approx(levels[pair], abs=1e-12)
        assert slopes[m] == pytest.approx(-slopes[pair], rel=1e-9)

    # Check the phases are equally spaced
    phases = np.sort(np.mod(np.arctan2(levels - VCM, slopes / (2 * np.pi * sampling.tone_frequency())), 2 * np.pi))
    assert np.diff(phases) == pytest.approx(2 * np.pi / sampling.SAMPLES)


def test_known_record(record):
    levels, slopes, errors = read_samples(record, VCM)
    expected_levels, expected_slopes = sampling.tone(sampling.sample_times(), VCM)
    print(f"test_sampling: errors {errors.min() * 1e3:.4f} to {errors.max() * 1e3:.4f} mV", flush=True)
    assert levels == pytest.approx(expected_levels, abs=1e-9)
    assert slopes == pytest.approx(expected_slopes)
    assert errors == pytest.approx(known_error(expected_levels, expected_slopes), abs=1e-9)


def test_known_record_fits(record):
    sampled = fit(*read_samples(record, VCM))
    print(f"test_sampling: residual {sampled.residual * 1e6:.4f} uV", flush=True)
    assert sampled.residual < 1e-8
    assert sampled.error(0.2, 1e6) == pytest.approx(known_error(0.2, 1e6), abs=1e-8)
    assert sampled.level_part(0.8) == pytest.approx(known_error(0.8, 0.0), abs=1e-8)


def test_fit_recovers_made_up_coefficients():
    levels, slopes = sampling.tone(sampling.sample_times(), VCM)
    made_up = sampling.SamplingError(levels, slopes, np.zeros_like(levels))
    made_up.span(levels)
    made_up.slope_scale = float(np.max(np.abs(slopes)))
    made_up.coefficients = np.linspace(-3e-3, 2e-3, len(made_up.terms))
    errors = made_up.error(levels, slopes)

    sampled = fit(levels, slopes, errors)
    for term, wanted, got in zip(sampled.terms, made_up.coefficients, sampled.coefficients):
        print(f"test_sampling: term {term} made up {wanted * 1e6:+.3f} uV, fitted {got * 1e6:+.3f} uV", flush=True)
    assert sampled.coefficients == pytest.approx(made_up.coefficients, abs=1e-9)
    assert sampled.residual < 1e-9


def test_error_is_vectorised():
    levels, slopes = sampling.tone(sampling.sample_times(), VCM)
    sampled = fit(levels, slopes, known_error(levels, slopes))
    grid_level, grid_slope = np.meshgrid(np.linspace(0.1, 0.9, 5), np.linspace(-1e6, 1e6, 3))
    values = sampled.error(grid_level, grid_slope)
    assert values.shape == grid_level.shape
    assert values == pytest.approx(known_error(grid_level, grid_slope), abs=1e-8)
    assert np.ndim(sampled.error(0.5, 0.0)) == 0


@pytest.mark.parametrize("sample", range(sampling.SAMPLES))
def test_implausible_residual_fails(sample):
    levels, slopes = sampling.tone(sampling.sample_times(), VCM)
    errors = known_error(levels, slopes)
    errors[sample] += 50e-6
    print(f"test_sampling: sample {sample} moved by 50 uV", flush=True)
    with pytest.raises(SamplingRunError, match="misses a record"):
        fit(levels, slopes, errors)


def test_missing_record_fails(tmp_path):
    with pytest.raises(SamplingRunError, match="no record"):
        read_samples(tmp_path / "absent.dat", VCM)


def test_empty_record_fails(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(SamplingRunError):
        read_samples(path, VCM)


def test_short_record_fails(tmp_path, record):
    lines = record.read_text().splitlines()
    path = tmp_path / "short.dat"
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    print(f"test_sampling: record cut to {len(lines) // 2} of {len(lines)} lines", flush=True)
    with pytest.raises(SamplingRunError, match="stopped early"):
        read_samples(path, VCM)


@pytest.mark.parametrize("garble", ["letter", "nan", "column"])
def test_garbled_record_fails(tmp_path, record, garble):
    lines = record.read_text().splitlines()
    row = len(lines) // 3
    first, rest = lines[row].split(" ", 1)
    if garble == "letter":
        lines[row] = first.replace("e", "x", 1) + " " + rest
    elif garble == "nan":
        lines[row] = first + " nan " + rest.split(" ", 1)[1]
    else:
        lines[row] = lines[row] + " 7"
    path = tmp_path / "garbled.dat"
    path.write_text("\n".join(lines) + "\n")
    print(f"test_sampling: row {row} garbled by {garble}", flush=True)
    with pytest.raises(SamplingRunError):
        read_samples(path, VCM)


def test_one_column_record_fails(tmp_path, record):
    path = tmp_path / "one_column.dat"
    np.savetxt(path, np.loadtxt(record)[:, :4])
    with pytest.raises(SamplingRunError, match="columns"):
        read_samples(path, VCM)


def test_plate_that_does_not_hold_fails(tmp_path):
    path = write_record(tmp_path / "follows.dat")
    data = np.loadtxt(path)
    data[:, 3] = data[:, 1]
    np.savetxt(path, data, fmt="%.12e")
    print("test_sampling: plate follows the source through the hold", flush=True)
    with pytest.raises(SamplingRunError, match="in hold"):
        read_samples(path, VCM)


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n")
    with pytest.raises(SamplingRunError, match="missing"):
        run_sampling(tmp_path / "run", header, tmp_path / "absent.spice", 1.2, 1.0, VCM)


def test_failing_simulation_fails(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* nokit\n")
    netlist.write_text("* no subcircuits\n")
    print("test_sampling: running ngspice on a netlist without the blocks", flush=True)
    with pytest.raises(SamplingRunError, match="ngspice"):
        run_sampling(tmp_path / "run", header, netlist, 1.2, 1.0, VCM)


def test_drivers_hold_the_track_pattern():
    lines = sampling.driver_lines().splitlines()
    assert len(lines) == 32
    for piece, line in enumerate(lines):
        level = "high" if piece % 16 in (0, 1, 2, 3, 4, 5, 6, 14) and piece != 0 else "low"
        assert line.split()[4:] == [level, f"bottom{piece}", "ref_driver"], line
    print("test_sampling: both sets sit in state 0's start pattern, the lift piece at VSS", flush=True)


def test_plate_is_read_just_after_the_lift_instant(tmp_path):
    # A 0.3 mV step after the read stays out of the sampled error
    path = write_record(tmp_path / "stepped.dat", after_lift_v=0.3e-3)
    levels, slopes, errors = read_samples(path, VCM)
    print(f"test_sampling: errors {errors.min() * 1e3:.4f} to {errors.max() * 1e3:.4f} mV with a step after the lift",
          flush=True)
    assert errors == pytest.approx(known_error(levels, slopes), abs=1e-9)


def test_plate_that_moves_after_the_lift_fails(tmp_path):
    path = write_record(tmp_path / "moved.dat", after_lift_v=0.6e-3)
    with pytest.raises(SamplingRunError, match="in hold"):
        read_samples(path, VCM)


def test_missing_lift_fails(tmp_path):
    path = write_record(tmp_path / "unlifted.dat")
    data = np.loadtxt(path)
    data[:, 5] = 0.0
    data[0, 5] = 1.2
    np.savetxt(path, data, fmt="%.12e")
    print("test_sampling: a lift that never rises after an edge", flush=True)
    with pytest.raises(SamplingRunError, match="lift did not rise"):
        read_samples(path, VCM)


def test_deck_holds_the_comparator_in_reset(tmp_path):
    deck = sampling.write_deck(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2, 1.0, VCM).read_text()
    assert "XCOMPARATOR vdd 0 vdd 0 plate other outp outn 0 0 0 0 0 0 0 strongarm" in deck
    print("test_sampling: CLK high and ENABLE low", flush=True)
