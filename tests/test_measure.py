"""Measurement code tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from hagstone.measure import (
    MeasurementError,
    code_density_dnl,
    coherent_spectrum,
    endpoint_fit,
    read_codes,
)

CASES = Path(__file__).parent / "cases"
CODES_PER_VOLT = 512.0


def ideal_quantizer(volts, bits=10, full_scale=2.0):
    """Mid-rise quantizer over -full_scale/2 to +full_scale/2."""
    lsb = full_scale / 2**bits
    return np.clip(np.floor(volts / lsb + 2 ** (bits - 1)), 0, 2**bits - 1).astype(int)


def ramp_codes(bits=10, hits=64):
    steps = np.arange(2**bits * hits) / hits
    return np.floor(steps).astype(int)


# Endpoint fit

def test_endpoint_fit_finds_a_bowed_level():
    print("endpoint fit: one level 1.5 LSB high")
    levels = np.linspace(-0.9, 0.9, 8)
    codes = 511.5 + CODES_PER_VOLT * levels
    codes[3] += 1.5
    fit = endpoint_fit(levels, codes, CODES_PER_VOLT)
    assert fit.max_error_lsb == pytest.approx(1.5, abs=1e-9)
    assert fit.worst_index == 3
    assert fit.gain_ratio == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_endpoint_fit_picks_the_worst_in_either_order(order):
    print(f"endpoint fit: unequal errors, {order}")
    levels = np.linspace(-0.9, 0.9, 8)
    codes = 511.5 + CODES_PER_VOLT * levels
    small, large = (2, 5) if order == "low_first" else (5, 2)
    codes[small] += 0.4
    codes[large] -= 1.7
    fit = endpoint_fit(levels, codes, CODES_PER_VOLT)
    assert fit.worst_index == large
    assert fit.max_error_lsb == pytest.approx(1.7, abs=1e-9)
    assert fit.errors_lsb[large] < 0


def test_endpoint_fit_catches_a_factor_of_two_in_gain():
    print("endpoint fit: half gain is refused")
    levels = np.linspace(-0.9, 0.9, 8)
    with pytest.raises(MeasurementError, match="gain"):
        endpoint_fit(levels, 511.5 + 0.5 * CODES_PER_VOLT * levels, CODES_PER_VOLT)


def test_endpoint_fit_refuses_an_inverted_transfer():
    print("endpoint fit: a swapped sign is refused")
    levels = np.linspace(-0.9, 0.9, 8)
    with pytest.raises(MeasurementError, match="gain"):
        endpoint_fit(levels, 511.5 - CODES_PER_VOLT * levels, CODES_PER_VOLT)


def test_endpoint_fit_refuses_a_stuck_transfer():
    print("endpoint fit: stuck at mid-scale is refused")
    levels = np.linspace(-0.9, 0.9, 8)
    with pytest.raises(MeasurementError, match="stuck"):
        endpoint_fit(levels, np.full(8, 512), CODES_PER_VOLT)


@pytest.mark.parametrize(
    "levels, codes",
    [
        ([-0.9, 0.0, 0.9], [50, 512]),
        ([-0.9, 0.9], [50, 972]),
        ([-0.9, 0.9, 0.0], [50, 972, 512]),
        ([-0.9, 0.0, 0.9], [50, float("nan"), 972]),
        ([], []),
    ],
)
def test_endpoint_fit_refuses_malformed_input(levels, codes):
    print("endpoint fit: malformed input is refused")
    with pytest.raises(MeasurementError):
        endpoint_fit(levels, codes, CODES_PER_VOLT)


# Code density

def test_code_density_of_an_ideal_ramp_is_flat():
    print("code density: ideal ramp")
    dnl = code_density_dnl(ramp_codes())
    assert np.max(np.abs(dnl)) < 1e-12


def test_code_density_finds_a_known_missing_code():
    print("code density: code 700 missing")
    codes = ramp_codes()
    codes[codes == 700] = 701
    dnl = code_density_dnl(codes)
    assert dnl[700 - 1] == pytest.approx(-1.0, abs=0.01)
    assert dnl[701 - 1] == pytest.approx(1.0, abs=0.01)
    assert int(np.argmax(np.abs(dnl))) + 1 in (700, 701)


@pytest.mark.parametrize("order", ["wide_first", "narrow_first"])
def test_code_density_worst_in_either_order(order):
    print(f"code density: unequal widths, {order}")
    wide, narrow = (300, 600) if order == "wide_first" else (600, 300)
    hits = np.full(1024, 100)
    hits[wide] += 30
    hits[narrow] -= 45
    dnl = code_density_dnl(np.repeat(np.arange(1024), hits))
    assert dnl[narrow - 1] == pytest.approx(-0.45, abs=0.01)
    assert dnl[wide - 1] == pytest.approx(0.30, abs=0.01)
    assert int(np.argmax(np.abs(dnl))) + 1 == narrow


def test_code_density_refuses_a_short_record():
    print("code density: too few hits")
    with pytest.raises(MeasurementError, match="too short"):
        code_density_dnl(ramp_codes(hits=2))


def test_code_density_refuses_codes_out_of_range():
    print("code density: out-of-range code")
    with pytest.raises(MeasurementError):
        code_density_dnl(np.array([0, 5, 1024]))


# Coherent spectrum

def tone(count=4096, cycles=2003, amplitude_dbfs=-1.0):
    amplitude = 10 ** (amplitude_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.3)


def test_spectrum_of_an_ideal_quantizer():
    print("spectrum: ideal 10-bit quantizer at -1 dBFS")
    codes = ideal_quantizer(tone())
    result = coherent_spectrum(codes, 2003)
    assert result.sndr_db == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.6)
    assert result.signal_bin == 2003


def test_spectrum_with_known_noise():
    print("spectrum: tone with white noise of known power")
    rng = np.random.default_rng(7)
    signal = tone()
    noise = rng.normal(0.0, 1e-3, signal.size)
    expected = 10 * math.log10(np.mean(signal**2) / np.mean((noise - noise.mean()) ** 2))
    result = coherent_spectrum(signal + noise, 2003)
    assert result.sndr_db == pytest.approx(expected, abs=0.05)


def test_spectrum_finds_a_known_spur():
    print("spectrum: third harmonic at -70 dBc, folded")
    count, cycles = 4096, 1001
    signal = tone(count, cycles)
    amplitude = 10 ** (-1 / 20)
    spur = amplitude * 10 ** (-70 / 20) * np.sin(2 * np.pi * 3 * cycles * np.arange(count) / count)
    result = coherent_spectrum(signal + spur, cycles)
    assert result.sfdr_db == pytest.approx(70.0, abs=0.05)
    assert result.spur_bin == count - 3 * cycles
    assert result.sndr_db == pytest.approx(70.0, abs=0.05)


def test_spectrum_counts_the_nyquist_bin_once():
    print("spectrum: a spur at fs/2")
    count, cycles = 4096, 2003
    signal = tone(count, cycles)
    amplitude = 10 ** (-1 / 20) * 10 ** (-60 / 20)
    alternating = amplitude * np.where(np.arange(count) % 2, 1.0, -1.0) / math.sqrt(2)
    result = coherent_spectrum(signal + alternating, cycles)
    assert result.spur_bin == count // 2
    assert result.sfdr_db == pytest.approx(60.0, abs=0.05)


def test_spectrum_refuses_a_tone_in_the_wrong_bin():
    print("spectrum: tone not where it was said")
    with pytest.raises(MeasurementError, match="bin"):
        coherent_spectrum(tone(cycles=1001), 2003)


@pytest.mark.parametrize(
    "samples, cycles",
    [(np.zeros(4096), 2003), (tone(count=4000), 2003), (tone(), 2048), (np.full(4096, np.inf), 2003)],
)
def test_spectrum_refuses_unusable_records(samples, cycles):
    print("spectrum: unusable record is refused")
    with pytest.raises(MeasurementError):
        coherent_spectrum(samples, cycles)


# Code records

def test_read_codes_reads_a_record(tmp_path):
    print("record: plain codes")
    path = tmp_path / "codes.txt"
    path.write_text("0\n512\n\n1023\n")
    assert list(read_codes(path)) == [0, 512, 1023]


@pytest.mark.parametrize("name", ["codes_garbled.txt", "codes_out_of_range.txt", "codes_empty.txt", "codes_absent.txt"])
def test_read_codes_refuses_bad_records(name):
    print(f"record: {name} is refused")
    with pytest.raises(MeasurementError):
        read_codes(CASES / name)
