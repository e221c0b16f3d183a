"""Foreground calibration of the controller

This is the sequence that rtl/sar_controller.sv runs, bit for bit.

With CAL high at the start of a conversion while the controller is idle (from reset until CAL is
first seen high), the controller calibrates in 231 + 8192 conversions with VIP and VIN at one
level, 8.4 ms at 1 MS/s. VALID stays low for all of them, and CAL is not read again until the next
reset. A conversion's state is the swap state it was sampled in, the SWAP that goes with its code.
The swap state alternates through the calibration as always, so its first conversion is in state
0 when CAL is high at reset.

1. Search, 7 steps of 33 conversions. Step k sets bit 6 - k of the offset-binary word TRIM + 64,
   starting from 0, converts 33 times with it, and keeps the bit when at least 17 of the 33 first
   decisions (decision 1, the code's top bit) are 1. A positive TRIM raises the difference that
   the comparator needs to decide 1, so the search ends at the largest word whose majority is 1.
2. Sweep, 8192 conversions. Sweep conversion n runs with TRIM = floor(n / 64) - 64, so the word
   steps from -64 to +63 and each word serves 32 conversions in each swap state.
   D is the sum of the 10-bit codes of state 1 less those of state 0 over the sweep.
3. End, with the last sweep conversion. The correction is floor((D + 512) / 1024) quarter LSB,
   D / 1024 rounded to nearest with halves rounded up, clamped to -4 to +4. TRIM returns to the
   searched word, CAL_DONE rises, and CAL_RANGE rises with it where the correction was clamped
   or the searched word is -64 or +63.

CODE is 12 bits, four times the 10-bit decision code less the correction in state 1, limited to
0 to 4095. Reset clears TRIM, D, the correction and both flags, so before a calibration ends CODE
is the decision code followed by two zero bits.

An oracle stands for the converter. oracle(trims, swaps) takes an integer array of trim words of
shape (rows, n) and the swap states of the n conversions, and gives the 10-bit codes, shape
(rows, n), of n conversions made in that order. Each row is one converter, such as one mismatch
seed, and the first decision of each code is its top bit.
"""

from dataclasses import dataclass

import numpy as np

BITS = 10
TRIM_BITS = 7
TRIM_LOW = -(2 ** (TRIM_BITS - 1))
TRIM_HIGH = 2 ** (TRIM_BITS - 1) - 1
VOTES = 33
MAJORITY = 17
SEARCH_CONVERSIONS = TRIM_BITS * VOTES
SWEEP_CONVERSIONS = 2**13
SWEEP_HOLD = SWEEP_CONVERSIONS // 2**TRIM_BITS
CONVERSIONS = SEARCH_CONVERSIONS + SWEEP_CONVERSIONS
FRACTION_BITS = 2
ROUND_SHIFT = 10
CORRECTION_LIMIT = 4
CODE_HIGH = 2 ** (BITS + FRACTION_BITS) - 1


class CalibrationError(ValueError):
    pass


@dataclass
class Calibration:
    """What a calibration leaves, one entry or row per converter."""

    trim: np.ndarray          # searched trim word, -64 to +63
    difference: np.ndarray    # D, the state-1 codes' sum less the state-0 codes' sum over the sweep
    correction: np.ndarray    # quarter LSB taken off the codes of state 1, -4 to +4
    cal_range: np.ndarray     # CAL_RANGE
    trims: np.ndarray         # trim word of each conversion, shape (rows, 8423)
    swaps: np.ndarray         # swap state of each conversion, shape (8423,)
    codes: np.ndarray         # 10-bit code of each conversion, shape (rows, 8423)


def checked_codes(codes, shape):
    """Integer 10-bit codes of the given shape, or CalibrationError."""
    array = np.asarray(codes)
    if array.shape != tuple(shape):
        raise CalibrationError(f"the oracle gave codes of shape {array.shape}, not {tuple(shape)}")
    if not np.issubdtype(array.dtype, np.integer):
        raise CalibrationError(f"the oracle gave codes of type {array.dtype}, not integers")
    if array.size and (array.min() < 0 or array.max() > 2**BITS - 1):
        raise CalibrationError(f"the oracle gave codes from {array.min()} to {array.max()}, outside 0 to 1023")
    return array.astype(np.int64)


def checked_swaps(swaps, count):
    """Swap states, 0 or 1, count of them, or CalibrationError."""
    array = np.asarray(swaps)
    if array.shape != (count,) or not np.isin(array, (0, 1)).all():
        raise CalibrationError(f"expected {count} swap states of 0 or 1, got shape {array.shape}")
    return array.astype(np.int64)


def first_decision(codes):
    """Decision 1 of each 10-bit code, 1 where the P top plate was higher."""
    return (np.asarray(codes) >> (BITS - 1)) & 1


def swap_states(count, first_swap=0):
    """Swap states of count consecutive conversions from first_swap."""
    return (np.arange(count) + first_swap) % 2


def search(oracle, rows=1, first_swap=0):
    """Searched trim words, shape (rows,), with the trims and codes of the 231 search conversions."""
    swaps = swap_states(SEARCH_CONVERSIONS, first_swap)
    word = np.zeros(rows, dtype=np.int64)
    trims = np.empty((rows, SEARCH_CONVERSIONS), dtype=np.int64)
    codes = np.empty((rows, SEARCH_CONVERSIONS), dtype=np.int64)
    for step, bit in enumerate(range(TRIM_BITS - 1, -1, -1)):
        # Set the step's bit, convert 33 times and keep the bit on a majority of ones
        trial = word | (1 << bit)
        span = slice(step * VOTES, (step + 1) * VOTES)
        trims[:, span] = (trial + TRIM_LOW)[:, None]
        codes[:, span] = checked_codes(oracle(trims[:, span], swaps[span]), (rows, VOTES))
        ones = first_decision(codes[:, span]).sum(axis=1)
        word = np.where(ones >= MAJORITY, trial, word)
    return word + TRIM_LOW, trims, codes


def sweep_trims():
    """Trim word of each of the 8192 sweep conversions, from -64 to +63, 64 conversions each."""
    return np.arange(SWEEP_CONVERSIONS) // SWEEP_HOLD + TRIM_LOW


def state_difference(codes, swaps):
    """D over the last axis: the codes of state 1 summed less those of state 0, as integers."""
    codes = np.asarray(codes)
    swaps = checked_swaps(swaps, codes.shape[-1] if codes.ndim else -1)
    codes = checked_codes(codes, codes.shape)
    return (codes * np.where(swaps == 1, 1, -1)).sum(axis=-1)


def correction(difference):
    """Quarter-LSB correction and whether it was clamped, from D.

    D / 1024 is the states' mean difference in quarter LSB. It is rounded to nearest with halves
    rounded up, floor((D + 512) / 1024), and clamped to -4 to +4.
    """
    difference = np.asarray(difference)
    if not np.issubdtype(difference.dtype, np.integer):
        raise CalibrationError(f"D must be an integer sum of codes, got {difference.dtype}")
    difference = difference.astype(np.int64)
    rounded = (difference + (1 << (ROUND_SHIFT - 1))) >> ROUND_SHIFT
    clamped = np.clip(rounded, -CORRECTION_LIMIT, CORRECTION_LIMIT)
    return clamped, clamped != rounded


def range_bit(trim, clamped):
    """CAL_RANGE: the correction was clamped or the searched trim sits at either end."""
    trim = np.asarray(trim)
    return np.asarray(clamped) | (trim == TRIM_LOW) | (trim == TRIM_HIGH)


def correct(codes, swaps, quarters):
    """12-bit codes: four times each 10-bit code, less the correction in state 1, within 0 to 4095.

    codes has shape (..., n), swaps shape (n,), and quarters one correction or one a row.
    """
    codes = np.asarray(codes, dtype=np.int64)
    quarters = np.asarray(quarters, dtype=np.int64)
    if quarters.ndim:
        quarters = quarters[..., None]
    shift = np.where(np.asarray(swaps) == 1, quarters, 0)
    return np.clip((codes << FRACTION_BITS) - shift, 0, CODE_HIGH)


def raw_codes(codes12, swaps, quarters):
    """The 10-bit decision codes back from 12-bit codes that did not saturate."""
    codes12 = np.asarray(codes12, dtype=np.int64)
    quarters = np.asarray(quarters, dtype=np.int64)
    if quarters.ndim:
        quarters = quarters[..., None]
    return (codes12 + np.where(np.asarray(swaps) == 1, quarters, 0)) >> FRACTION_BITS


def finish(trim, difference):
    """Correction and CAL_RANGE of a calibration from its searched trim and D."""
    quarters, clamped = correction(difference)
    return quarters, range_bit(trim, clamped)


def calibrate(oracle, rows=1, first_swap=0):
    """Run the whole calibration against an oracle; first_swap is the state of its first conversion."""
    swaps = swap_states(CONVERSIONS, first_swap)
    trim, search_trims, search_codes = search(oracle, rows, first_swap)

    # Sweep the trim across its range and take the states' difference
    trims = np.broadcast_to(sweep_trims(), (rows, SWEEP_CONVERSIONS))
    sweep_swaps = swaps[SEARCH_CONVERSIONS:]
    codes = checked_codes(oracle(trims, sweep_swaps), (rows, SWEEP_CONVERSIONS))
    difference = state_difference(codes, sweep_swaps)
    quarters, range_flag = finish(trim, difference)
    return Calibration(trim=trim, difference=difference, correction=quarters, cal_range=range_flag,
                       trims=np.concatenate([search_trims, trims], axis=1), swaps=swaps,
                       codes=np.concatenate([search_codes, codes], axis=1))


def model_oracle(parameters, step, piece_p=None, piece_n=None, generator=None, with_noise=True, vin=0.0):
    """An oracle on hagstone.model.convert at one input, with a trim of step volts a word.

    A positive word raises the comparator's threshold by word x step.
    """
    from hagstone import model

    def oracle(trims, swaps):
        trims = np.asarray(trims, dtype=float)
        inputs = np.full((1, trims.shape[-1]), vin)
        return model.convert(parameters, inputs, swaps, piece_p, piece_n, generator=generator,
                             with_noise=with_noise, threshold=trims * step)

    return oracle
