"""Foreground calibration reference"""

from dataclasses import replace

import numpy as np
import pytest

from hagstone import calibration, model
from hagstone.calibration import CalibrationError

UNIT = 3.6e-15
SET_INDEX = np.arange(model.PIECES) % model.SET_PIECES
STEP_V = 0.3e-3


def say(message):
    print(f"test_calibration: {message}", flush=True)


def ideal(**changes):
    pieces = model.PIECE_UNITS * UNIT
    parameters = model.Parameters(piece_p=pieces.copy(), piece_n=pieces.copy(), parasitic_p=0.0, parasitic_n=0.0)
    return replace(parameters, **changes)


def line_oracle(offset_lsb, step_lsb, extra=lambda trims, swaps: 0):
    """An ideal converter at zero input in LSB, with extra codes added by trim word and state."""
    def oracle(trims, swaps):
        trims = np.asarray(trims)
        swaps = np.broadcast_to(swaps, trims.shape)
        codes = np.floor(512 + offset_lsb - trims * step_lsb).astype(np.int64) + extra(trims, swaps)
        return np.clip(codes, 0, 1023)
    return oracle


def test_sequence_lengths():
    say("checking the counts of the sequence: 7 x 33 search and 2^13 sweep conversions")
    assert calibration.SEARCH_CONVERSIONS == 231
    assert calibration.CONVERSIONS == 8423
    trims = calibration.sweep_trims()
    assert trims[0] == -64 and trims[-1] == 63 and trims.size == 8192
    assert np.array_equal(np.bincount(trims + 64), np.full(128, 64))

    # Hold each word for 32 conversions in each state, whichever state the sweep starts in
    for first in (0, 1):
        swaps = calibration.swap_states(8192, first)
        for state in (0, 1):
            assert np.array_equal(np.bincount(trims[swaps == state] + 64), np.full(128, 32))


def test_half_lsb_state_difference_gives_two_quarters():
    # State 1 reads one code higher for the 64 negative words, half the sweep: exactly +0.5 LSB
    say("planting a state difference of exactly +0.5 LSB")
    extra = lambda trims, swaps: ((trims < 0) & (swaps == 1)).astype(np.int64)  # noqa: E731
    result = calibration.calibrate(line_oracle(1.55, 0.15, extra))
    say(f"D = {result.difference[0]}, correction {result.correction[0]}, trim {result.trim[0]}")
    assert result.difference[0] == 2048
    assert result.correction[0] == 2
    assert not result.cal_range[0]
    assert result.trim[0] == 10


@pytest.mark.parametrize("difference, quarters, clamped", [
    (2048, 2, False), (-2048, -2, False), (0, 0, False),
    (511, 0, False), (512, 1, False), (-512, 0, False), (-513, -1, False),
    (4 * 1024 + 511, 4, False), (4 * 1024 + 512, 4, True), (-4 * 1024 - 512, -4, False),
    (-4 * 1024 - 513, -4, True), (4096 * 1023, 4, True), (-4096 * 1023, -4, True),
])
def test_correction_rounds_halves_up_and_clamps(difference, quarters, clamped):
    say(f"D = {difference} gives {quarters} quarter LSB, clamped {clamped}")
    got, got_clamped = calibration.correction(difference)
    assert got == quarters and bool(got_clamped) == clamped


@pytest.mark.parametrize("extra_codes, quarters", [(2, 4), (-2, -4)])
def test_large_state_difference_clamps_with_range(extra_codes, quarters):
    say(f"state 1 reading {extra_codes:+d} codes, {4 * extra_codes} quarter LSB, clamps at {quarters}")
    extra = lambda trims, swaps: extra_codes * (swaps == 1)  # noqa: E731
    result = calibration.calibrate(line_oracle(20.55, 0.15, extra))
    assert result.difference[0] == 4096 * extra_codes
    assert result.correction[0] == quarters
    assert result.cal_range[0]


@pytest.mark.parametrize("offset_lsb, trim", [(1.55, 10), (-1.0, -7), (30.0, 63), (-30.0, -64)])
def test_search_finds_the_largest_word_that_decides_one(offset_lsb, trim):
    say(f"searching an offset of {offset_lsb:+.2f} LSB in 0.15 LSB steps, expecting {trim:+d}")
    result = calibration.calibrate(line_oracle(offset_lsb, 0.15))
    assert result.trim[0] == trim
    assert result.difference[0] == 0
    assert bool(result.cal_range[0]) == (trim in (-64, 63))


def test_trims_follow_the_search_then_the_sweep():
    say("checking each conversion's trim word for an offset of 1.55 LSB")
    result = calibration.calibrate(line_oracle(1.55, 0.15))
    steps = result.trims[0, :231].reshape(7, 33)
    assert np.all(steps == steps[:, :1])
    assert list(steps[:, 0]) == [0, 32, 16, 8, 12, 10, 11]
    assert np.array_equal(result.trims[0, 231:], calibration.sweep_trims())
    assert np.array_equal(result.swaps, np.arange(8423) % 2)


@pytest.mark.parametrize("offset_v, trim", [(1.0e-3, 3), (-2.5e-3, -9)])
def test_model_offset_gives_the_searched_word(offset_v, trim):
    # The largest word w with offset - w x 0.3 mV above zero
    say(f"model with a comparator offset of {offset_v * 1e3:+.1f} mV, trim steps of 0.3 mV")
    parameters = ideal(comparator_offset=offset_v)
    result = calibration.calibrate(calibration.model_oracle(parameters, STEP_V, with_noise=False))
    assert result.trim[0] == trim


def test_model_hook_moves_the_threshold():
    say("checking that the model's threshold stands for an offset of the opposite sign")
    parameters = ideal()
    vin = np.linspace(-0.9, 0.9, 301)
    swap = model.alternating_swap(vin.size)
    plain = model.convert(parameters, vin[None, :], swap, with_noise=False)
    assert np.array_equal(model.convert(parameters, vin[None, :], swap, with_noise=False, threshold=None), plain)
    shifted = model.convert(replace(parameters, comparator_offset=-1.3e-3), vin[None, :], swap, with_noise=False)
    hooked = model.convert(parameters, vin[None, :], swap, with_noise=False, threshold=np.full(vin.size, 1.3e-3))
    assert np.array_equal(shifted, hooked)
    assert not np.array_equal(plain, hooked)


@pytest.mark.parametrize("lifted", [True, False])
def test_p_side_a_halves_give_their_sum(monkeypatch, lifted):
    # Each move carries half the difference of its VREF and VSS halves, and the start levels flip
    # it, so the states differ by the excess of every moved a half: 254 units x 0.1% = 0.254 LSB.
    # The MSB edge sees none of the moves, so a sweep over S codes reads that sum short by 1/S.
    # The lift piece is the copy set's 64-unit a half in state 0 and a b half in state 1, which
    # takes the lift half's excess, 0.064 LSB, off the difference.
    say(f"P side's a halves 0.1% high alone, {'with' if lifted else 'without'} the lift")
    scale = np.where(SET_INDEX < 7, 1.001, 1.0)
    parameters = ideal(piece_p=model.PIECE_UNITS * UNIT * scale, comparator_noise=0.16e-3,
                       comparator_offset=1.0e-3)
    if not lifted:
        monkeypatch.setattr(model, "lift_steps", lambda piece_p, *rest: (np.zeros(len(np.atleast_2d(piece_p))),) * 2)
    excess = (parameters.piece_p - model.PIECE_UNITS * UNIT) / UNIT
    moved_sum = excess[SET_INDEX < 7].sum()
    lift_half = excess[model.lift_piece(0)]
    span = 2**calibration.TRIM_BITS * STEP_V / parameters.lsb
    expected = moved_sum * (1.0 - 1.0 / span) - (lift_half if lifted else 0.0)

    # Calibrate ten noise draws of the same converter at once
    rows = 10
    piece_p = np.tile(parameters.piece_p, (rows, 1))
    piece_n = np.tile(parameters.piece_n, (rows, 1))
    oracle = calibration.model_oracle(parameters, STEP_V, piece_p, piece_n, np.random.default_rng(5))
    result = calibration.calibrate(oracle, rows=rows)
    measured = result.difference / 2**12
    say(f"a halves' sum {moved_sum:.4f} LSB, lift half {lift_half:.4f} LSB, sweep over {span:.1f} codes: "
        f"expected {expected:.4f}, measured {measured.mean():.4f} LSB (rms {measured.std():.4f})")
    assert moved_sum == pytest.approx(0.254, rel=1e-9)
    assert measured.mean() == pytest.approx(expected, abs=0.012)
    assert np.all(result.correction == 1)


def test_state_difference_takes_a_whole_array():
    say("summing 3 rows of sweep codes at once")
    swaps = calibration.swap_states(8192, 1)
    codes = np.tile(np.where(swaps == 1, 600, 598), (3, 1))
    codes[1] = 512
    codes[2, :4] = [1023, 0, 1023, 0]
    assert list(calibration.state_difference(codes, swaps)) == [2 * 4096, 0, 2 * 4096 + 2 * (1023 - 600) + 2 * 598]


def test_correct_shifts_state_one_and_limits():
    say("applying +3 and -4 quarter LSB to codes of both states, at the ends of the range")
    codes = np.array([0, 0, 512, 512, 1023, 1023])
    swaps = np.array([0, 1, 0, 1, 0, 1])
    assert list(calibration.correct(codes, swaps, 3)) == [0, 0, 2048, 2045, 4092, 4089]
    assert list(calibration.correct(codes, swaps, -4)) == [0, 4, 2048, 2052, 4092, 4095]
    assert list(calibration.correct(codes, swaps, 0)) == [0, 0, 2048, 2048, 4092, 4092]
    rows = calibration.correct(np.tile(codes, (2, 1)), swaps, np.array([1, -1]))
    assert list(rows[0]) == [0, 0, 2048, 2047, 4092, 4091]
    assert list(rows[1]) == [0, 1, 2048, 2049, 4092, 4093]
    assert list(calibration.raw_codes(rows[1], swaps, -1)) == list(codes)


@pytest.mark.parametrize("codes, reason", [
    (np.full((1, 32), 512), "one code too few"),
    (np.full((1, 33), 512.0), "codes that are not integers"),
    (np.full((1, 33), 1024), "a code above 1023"),
    (np.full((1, 33), -1), "a negative code"),
])
def test_garbled_oracle_fails(codes, reason):
    say(f"expecting a refusal for {reason}")
    with pytest.raises(CalibrationError):
        calibration.calibrate(lambda trims, swaps: codes)


def test_garbled_difference_inputs_fail():
    say("expecting refusals for swap states that do not fit and for a D that is not an integer")
    with pytest.raises(CalibrationError):
        calibration.state_difference(np.full(8, 512), np.zeros(7, dtype=int))
    with pytest.raises(CalibrationError):
        calibration.state_difference(np.full(8, 512), np.full(8, 2))
    with pytest.raises(CalibrationError):
        calibration.correction(2048.0)


def seeded(**changes):
    """The ideal converter with the kit's unit mismatch, for the per-seed model runs."""
    return ideal(unit_capacitance=UNIT, unit_sigma=model.kit_unit_sigma(), trim_step=STEP_V,
                 comparator_noise=0.16e-3, **changes)


def test_seed_calibration_needs_the_trim_step():
    say("calibrating seeds without a measured trim step")
    with pytest.raises(ValueError):
        model.calibrate_seeds(replace(seeded(), trim_step=0.0), range(2))


def test_seed_calibration_applies_each_trim_and_correction():
    # A 2 mV offset on 0.3 mV steps leaves the search near word 6 in every seed
    say("three seeds with a 2 mV comparator offset, their trims and corrections applied to a ramp")
    parameters = seeded(comparator_offset=2.0e-3)
    seeds = range(3)
    calibrations = model.calibrate_seeds(parameters, seeds)
    say(f"trim words {calibrations.trim.tolist()}, corrections {calibrations.correction.tolist()}")
    assert np.all(np.abs(calibrations.trim - 6) <= 1)
    vin = np.linspace(-0.9, 0.9, 512)
    fine, raw = model.calibrated_codes(parameters, seeds, vin, calibrations, with_noise=False)
    trimmed = model.seed_codes(parameters, seeds, vin, with_noise=False, trims=calibrations.trim)
    untrimmed = model.seed_codes(parameters, seeds, vin, with_noise=False)
    assert np.array_equal(raw, trimmed)
    assert not np.array_equal(raw, untrimmed)
    assert np.array_equal(fine, calibration.correct(raw, model.alternating_swap(vin.size), calibrations.correction))


def test_seed_calibration_removes_a_planted_state_offset():
    # The P side's a halves 0.3% high set the states 0.76 LSB apart, less the lift half's 0.19
    say("ten seeds with the P side's a halves 0.3% high, the states' mean codes on a ramp")
    scale = np.where(SET_INDEX < 7, 1.003, 1.0)
    parameters = seeded(piece_p=model.PIECE_UNITS * UNIT * scale)
    seeds = range(10)
    calibrations = model.calibrate_seeds(parameters, seeds)
    vin = np.linspace(-0.8, 0.8, 8192)
    fine, raw = model.calibrated_codes(parameters, seeds, vin, calibrations, purpose=7)
    state_one = model.alternating_swap(vin.size) == 1
    raw_gap = raw[:, state_one].mean(axis=1) - raw[:, ~state_one].mean(axis=1)
    fine_gap = (fine[:, state_one].mean(axis=1) - fine[:, ~state_one].mean(axis=1)) / 2**calibration.FRACTION_BITS
    say(f"state gap {raw_gap.min():+.3f} to {raw_gap.max():+.3f} LSB raw, "
        f"{fine_gap.min():+.3f} to {fine_gap.max():+.3f} LSB calibrated, corrections {calibrations.correction.tolist()}")
    # Allow each seed its mismatch's own gap, which the sweep reads near mid-code only
    assert np.all(raw_gap > 0.3)
    assert abs(fine_gap.mean()) < 0.2 and raw_gap.mean() > 0.5
    assert np.all(np.abs(fine_gap) < 0.3)
    assert np.all(np.abs(fine_gap) < np.abs(raw_gap))
