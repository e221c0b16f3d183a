"""Converter measurements"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A record that cannot be measured."""


@dataclass
class EndpointFit:
    slope_codes_per_volt: float
    gain_ratio: float
    errors_lsb: np.ndarray
    worst_index: int

    @property
    def max_error_lsb(self):
        return float(abs(self.errors_lsb[self.worst_index]))


@dataclass
class Spectrum:
    signal_bin: int
    sndr_db: float
    sfdr_db: float
    spur_bin: int

    @property
    def enob(self):
        return (self.sndr_db - 1.76) / 6.02


def read_codes(path, bits=10):
    """Read one output code a line; any other content is refused."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        try:
            code = int(text, 10)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a code: {text!r}") from None
        if not 0 <= code < 2**bits:
            raise MeasurementError(f"{path}:{number}: code {code} outside 0 to {2**bits - 1}")
        codes.append(code)
    if not codes:
        raise MeasurementError(f"{path}: no codes")
    return np.array(codes, dtype=int)


def _finite_vector(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name}: expected a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: holds a value that is not a finite number")
    return array


def worst_index(values):
    """Index of the largest magnitude; the first one wins a tie."""
    return int(np.argmax(np.abs(values)))


def endpoint_fit(levels, codes, ideal_codes_per_volt, gain_tolerance=0.10):
    """Errors of each code from the line through the two end points, in LSB."""
    levels = _finite_vector("levels", levels)
    codes = _finite_vector("codes", codes)
    if levels.size != codes.size:
        raise MeasurementError(f"{levels.size} levels but {codes.size} codes")
    if levels.size < 3:
        raise MeasurementError("an endpoint fit needs at least three levels")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("levels must rise strictly")

    # Fit through the end points
    slope = (codes[-1] - codes[0]) / (levels[-1] - levels[0])
    gain_ratio = slope / ideal_codes_per_volt
    if not abs(gain_ratio - 1.0) <= gain_tolerance:
        raise MeasurementError(
            f"gain is {gain_ratio:.3f} of ideal, outside {gain_tolerance:.0%}: "
            "the transfer is stuck or broken"
        )

    # Take residuals in codes
    line = codes[0] + slope * (levels - levels[0])
    errors = codes - line
    return EndpointFit(slope, gain_ratio, errors, worst_index(errors))


def code_density_dnl(codes, bits=10, minimum_hits=16):
    """DNL of every inner code from a uniform-ramp code histogram, in LSB.

    The end codes collect the over-range and are left out, so entry i of the
    result is code i + 1.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise MeasurementError("no codes to count")
    if not np.issubdtype(codes.dtype, np.integer):
        raise MeasurementError("codes must be integers")
    if codes.min() < 0 or codes.max() >= 2**bits:
        raise MeasurementError(f"a code lies outside 0 to {2**bits - 1}")

    # Count the inner codes
    hits = np.bincount(codes, minlength=2**bits)[1:-1].astype(float)
    mean_hits = hits.mean()
    if mean_hits < minimum_hits:
        raise MeasurementError(
            f"{mean_hits:.1f} hits a code on average, fewer than {minimum_hits}: "
            "the record is too short for code density"
        )
    return hits / mean_hits - 1.0


def coherent_spectrum(samples, cycles):
    """SNDR and SFDR of a coherently sampled tone, with no window."""
    samples = _finite_vector("samples", samples)
    count = samples.size
    if count < 64 or count & (count - 1):
        raise MeasurementError(f"{count} samples: a coherent record needs a power of two, 64 or more")
    if not 0 < cycles < count // 2 or math.gcd(cycles, count) != 1:
        raise MeasurementError(f"{cycles} cycles in {count} samples is not coherent and prime to the length")

    # Take the one-sided power spectrum without DC
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[0] = 0.0

    # Halve the Nyquist bin, which has no mirror image
    power[-1] /= 2.0
    peak = int(np.argmax(power))
    if peak != cycles:
        raise MeasurementError(f"largest bin is {peak}, not the tone's bin {cycles}")

    # Split signal from noise and distortion
    signal = power[cycles]
    rest = power.copy()
    rest[cycles] = 0.0
    if rest.sum() <= 0.0:
        raise MeasurementError("the record holds no noise or distortion at all")
    spur = int(np.argmax(rest))
    sndr = 10.0 * math.log10(signal / rest.sum())
    sfdr = 10.0 * math.log10(signal / rest[spur])
    return Spectrum(cycles, sndr, sfdr, spur)
