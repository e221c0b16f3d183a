"""Sampling error of one switch"""

import argparse
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hagstone.model import PIECES, track_levels
from hagstone.ngspice import NgspiceError, run_batch, write_spiceinit

# Time the conversions as the converter does
CONVERSION_NS = 1000.0
TRACK_NS = 250.0
EDGE_NS = 1.0
RAMP_NS = 10.0
FIRST_TRACK_NS = 50.0
FIRST_DECISION_NS = 31.25
END_MARGIN_NS = 10.0
MAX_STEP_NS = 10.0

# Record after one warm-up conversion
# The first conversion after the ramp samples about 0.1 mV off the later ones.
WARM_UP = 1

# Spread the samples over the tone
# At ff_hot the sampling delay steps from 0.56 ns above 0.6 V to 1.3 ns near 0 V, and no basis of
# the twelve terms that 25 samples allow followed it within the residual limit.
SAMPLES = 37
TONE_CYCLES = 18
AMPLITUDE_V = 0.5
SOURCE_OHM = 50.0

# Name the run's files
DECK = "sampling.sp"
RECORD = "sampling.dat"
LOG = "sampling.log"

# Fit terms as powers of the scaled level and the scaled slope
# Only odd powers of the slope can be told apart from the level on one tone, since the slope's
# square follows the level there. The level enters as the square root of level plus 0.35 V,
# which follows the step in the sampling delay below about 0.3 V at ff_hot. Seventeen terms on
# 37 samples still leave a 50 uV slip of any one sample above the residual limit.
FIT_TERMS = tuple((power, 0) for power in range(9)) + tuple((power, 1) for power in range(8))
LEVEL_KNEE_V = 0.35

# Refuse a fit that misses a record by more than 20 uV
# Healthy runs leave up to about 8 uV at ff_hot, and a solver slip moves one sample by tens of uV.
RESIDUAL_LIMIT_V = 20e-6

# Check each sample's track, hold and source
TRACK_READ_NS = 2.0
TRACK_LIMIT_V = 5e-3
HOLD_READ_NS = 5.0
HOLD_LIMIT_V = 0.5e-3
SOURCE_LIMIT_V = 20e-6

# Look for the lift's rise this long after each edge
LIFT_SEARCH_NS = 20.0

# Read the plate this long after the lift instant
# At ff_hot the plate still steps by about 0.46 mV in the nanosecond after the lift instant, at
# every level, as the switch's middle node rises. The hold run counts the off current from the
# lift instant, so these 3 ns are counted twice, about 2 uV.
READ_AFTER_LIFT_NS = 3.0


class SamplingRunError(RuntimeError):
    """A sampling run that failed or gave no readable samples."""


def tone_frequency(samples=SAMPLES, cycles=TONE_CYCLES):
    """Coherent tone of cycles over samples conversions, in Hz."""
    return cycles / (samples * CONVERSION_NS * 1e-9)


def edge_times(samples=SAMPLES):
    """Middle of each falling SAMPLE edge, warm-up conversions first, in seconds."""
    starts = FIRST_TRACK_NS + CONVERSION_NS * np.arange(WARM_UP + samples)
    return (starts + TRACK_NS + EDGE_NS / 2) * 1e-9


def sample_times(samples=SAMPLES):
    """Edges of the recorded samples, in seconds."""
    return edge_times(samples)[WARM_UP:]


def stop_time(samples=SAMPLES):
    """End of the transient, in seconds."""
    return edge_times(samples)[-1] + (FIRST_DECISION_NS + END_MARGIN_NS) * 1e-9


def tone_phase(samples=SAMPLES, cycles=TONE_CYCLES):
    """Source phase in degrees that puts the first recorded sample on the crest.

    Samples m and samples - m then share a level with opposite slopes.
    """
    crest = 90.0 - 360.0 * tone_frequency(samples, cycles) * sample_times(samples)[0]
    return float(np.mod(crest, 360.0))


def tone(times, vcm, samples=SAMPLES, cycles=TONE_CYCLES):
    """Source level and slope at the given times."""
    omega = 2.0 * np.pi * tone_frequency(samples, cycles)
    angle = omega * np.asarray(times) + np.radians(tone_phase(samples, cycles))
    return vcm + AMPLITUDE_V * np.sin(angle), AMPLITUDE_V * omega * np.cos(angle)


def sample_pwl(vdd, samples=SAMPLES):
    """SAMPLE with 1 ns edges, tracking for TRACK_NS of each conversion."""
    points = [(0.0, 0.0)]
    for edge in edge_times(samples) * 1e9:
        start = edge - TRACK_NS - EDGE_NS / 2
        fall = edge - EDGE_NS / 2
        points += [(start, 0.0), (start + EDGE_NS, vdd), (fall, vdd), (fall + EDGE_NS, 0.0)]
    return " ".join(f"{at:.4f}n {level:.6g}" for at, level in points)


def driver_lines():
    """One driver a piece in swap state 0's track pattern, with the lift piece at VSS.

    The core's lift drivers hold their pieces through the same output stage, so plain drivers
    stand for them up to the lift instant, where the plate is read.
    """
    track = track_levels(0)
    return "\n".join(f"XDRIVER{piece} vdd vref 0 {'high' if track[piece] else 'low'} bottom{piece} ref_driver"
                     for piece in range(PIECES))


def write_deck(folder, header, netlist, vdd, vref, vcm, samples=SAMPLES, max_step_ns=MAX_STEP_NS):
    """Write the deck of one run and return its path."""
    drivers = driver_lines()
    bottoms = " ".join(f"bottom{piece}" for piece in range(PIECES))

    deck = f"""* hagstone-sar sampling error run
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}

* Ramp the supply and reference from zero
VSUPPLY vdd 0 pwl(0 0 {RAMP_NS}n {vdd})
VREFERENCE vref_source 0 pwl(0 0 {RAMP_NS}n {vref})

* Feed VREF through its package
RREFERENCE vref_source vref_package 1
LREFERENCE vref_package vref 1n
XDECOUPLE vref 0 vref_decap

* Drive a {2 * AMPLITUDE_V:g} Vpp tone through {SOURCE_OHM:g} ohm
* {TONE_CYCLES} cycles over {samples} conversions put the samples on {samples} equally spaced phases.
VSOURCE source 0 sin({vcm} {AMPLITUDE_V} {tone_frequency(samples):.9g} 0 0 {tone_phase(samples):.9g})
RSOURCE source input {SOURCE_OHM:g}
XSWITCH vdd 0 sample input plate bootstrap_switch

* Track for {TRACK_NS:g} ns of each conversion
VSAMPLE sample 0 pwl({sample_pwl(vdd, samples)})

* Time the core's lift from the same SAMPLE
* The plate is read just after the lift would start. Its four gated drivers add about 4 fF to the
* 20 fF wire estimate inside the cell, which moves the crossing by a few picoseconds.
XLIFT vdd 0 sample lift lift_delay

* Load the plate with the comparator and its latch
* CLK is held high and ENABLE low, so the comparator sits in reset, and INN stands at the common mode.
VOTHER other 0 {vcm}
XCOMPARATOR vdd 0 vdd 0 plate other outp outn 0 0 0 0 0 0 0 strongarm
XLATCH vdd 0 outn outp q qb sr_latch

* Hold the bottom plates in state 0's track pattern
* Leave out the lift, a DAC move whose gain the transfer run takes, since the plate is read before it.
VHIGH high 0 pwl(0 0 {RAMP_NS}n {vdd})
VLOW low 0 0
XARRAY plate {bottoms} 0 cdac_array
{drivers}

* Take small charges to 0.1 fC, not the default 10 fC
* The default scatters the held plate by about 10 uV from sample to sample, and reltol above
* 3e-4 throws single samples off by tens of uV. These settings stay within 5 uV of a gear run
* at reltol 1e-6 and chgtol 1e-18 at ff_hot, in a tenth of its time.
.option method=trap reltol=3e-4 chgtol=1e-16
.tran 1n {stop_time(samples) * 1e9:.4f}n 0 {max_step_ns}n
.control
set numdgt=15
save v(source) v(plate) v(lift)
run
wrdata {RECORD} v(source) v(plate) v(lift)
.endc
.end
"""
    path = Path(folder) / DECK
    path.write_text(deck)
    return path


def lift_times(time_s, lift, edges):
    """First rise of the lift through half its swing after each edge, in seconds."""
    half = 0.5 * float(np.max(lift))
    times = []
    for index, edge in enumerate(edges):
        window = np.flatnonzero((time_s >= edge) & (time_s <= edge + LIFT_SEARCH_NS * 1e-9))
        above = window[lift[window] >= half]
        if above.size == 0 or above[0] == 0 or lift[above[0] - 1] >= half:
            raise SamplingRunError(f"the lift did not rise within {LIFT_SEARCH_NS:g} ns of edge {index}")
        after = above[0]
        fraction = (half - lift[after - 1]) / (lift[after] - lift[after - 1])
        times.append(time_s[after - 1] + fraction * (time_s[after] - time_s[after - 1]))
    return np.array(times)


def read_samples(path, vcm, samples=SAMPLES):
    """Level, slope and sampled error of each sample, read from a wrdata record of source, plate and lift."""
    path = Path(path)
    if not path.is_file():
        raise SamplingRunError(f"{path}: the simulation wrote no record")

    # Read the columns
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SamplingRunError(f"{path}: the record is garbled ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 6:
        raise SamplingRunError(f"{path}: expected time and value columns of source, plate and lift, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise SamplingRunError(f"{path}: the record holds a value that is not a number")
    time_s, source, plate, lift = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    if np.any(np.diff(time_s) <= 0) or not (np.array_equal(time_s, data[:, 2]) and np.array_equal(time_s, data[:, 4])):
        raise SamplingRunError(f"{path}: the time column is not increasing in every column")

    # Check that the run reached its end
    stop_s = stop_time(samples)
    if time_s[-1] < stop_s - EDGE_NS * 1e-9:
        raise SamplingRunError(f"{path}: the transient stopped early at {time_s[-1] * 1e9:.1f} ns of {stop_s * 1e9:.1f} ns")

    # Read the source at each edge and the plate just after the lift starts
    # The converter's plate moves with the lift from there, and the model's hold terms take over.
    edges = sample_times(samples)
    lifts = lift_times(time_s, lift, edges)
    levels = np.interp(edges, time_s, source)
    tracked = np.interp(edges - TRACK_READ_NS * 1e-9, time_s, plate)
    held = np.interp(lifts + READ_AFTER_LIFT_NS * 1e-9, time_s, plate)
    settled = np.interp(lifts + (READ_AFTER_LIFT_NS + HOLD_READ_NS) * 1e-9, time_s, plate)
    expected, slopes = tone(edges, vcm, samples)

    # Check the source against the tone it was given
    worst = np.max(np.abs(levels - expected))
    if worst > SOURCE_LIMIT_V:
        raise SamplingRunError(f"{path}: the source is {worst * 1e3:.3f} mV off its tone at an edge")

    # Check that the plate tracked before each edge
    lag = np.abs(tracked - tone(edges - TRACK_READ_NS * 1e-9, vcm, samples)[0])
    if np.max(lag) > TRACK_LIMIT_V:
        sample = int(np.argmax(lag))
        raise SamplingRunError(f"{path}: the plate of sample {sample} was {lag[sample] * 1e3:.1f} mV off its input in track")

    # Check that the plate held after the lift instant
    moved = np.abs(settled - held)
    if np.max(moved) > HOLD_LIMIT_V:
        sample = int(np.argmax(moved))
        raise SamplingRunError(f"{path}: the plate of sample {sample} moved {moved[sample] * 1e3:.2f} mV in hold")
    return levels, slopes, held - levels


@dataclass
class SamplingError:
    """Sampled error of one side against the source's level and slope at the edge."""

    levels: np.ndarray                     # source level at each edge, V
    slopes: np.ndarray                     # source slope at each edge, V/s
    errors: np.ndarray                     # held plate at the first decision minus the level, V
    level_low: float = 0.0                 # recorded level range, V
    level_high: float = 1.0
    slope_scale: float = 1.0               # largest recorded slope, V/s
    terms: tuple = FIT_TERMS
    coefficients: np.ndarray = field(default_factory=lambda: np.zeros(0))
    cpu_s: float = 0.0

    def span(self, levels):
        """Take the level range of the records."""
        self.level_low, self.level_high = float(np.min(levels)), float(np.max(levels))

    def scaled_level(self, level):
        """Square root of the level above the knee, mapped onto -1 to 1 over the recorded range.

        Levels outside the records take the nearest recorded end.
        """
        low, high = np.sqrt(np.array([self.level_low, self.level_high]) + LEVEL_KNEE_V)
        root = np.sqrt(np.clip(np.asarray(level, dtype=float), self.level_low, self.level_high) + LEVEL_KNEE_V)
        return (2.0 * root - low - high) / (high - low)

    def basis(self, level, slope):
        """Fit terms at each level and slope, one column a term."""
        scaled_level = self.scaled_level(level)
        scaled_slope = np.asarray(slope, dtype=float) / self.slope_scale
        scaled_level, scaled_slope = np.broadcast_arrays(scaled_level, scaled_slope)
        return np.stack([scaled_level**i * scaled_slope**j for i, j in self.terms], axis=-1)

    def error(self, level, slope):
        """Sampled error in volts at a source level (V) and slope (V/s)."""
        return self.basis(level, slope) @ self.coefficients

    def level_part(self, level):
        """The part of the error that follows the level alone."""
        level = np.asarray(level, dtype=float)
        return self.error(level, np.zeros_like(level))

    @property
    def residuals(self):
        return self.errors - self.error(self.levels, self.slopes)

    @property
    def residual(self):
        """Worst departure of the records from the fit, V."""
        return float(np.max(np.abs(self.residuals)))


def fit(levels, slopes, errors, terms=FIT_TERMS, limit=RESIDUAL_LIMIT_V):
    """Fit the sampled error in level and slope, and refuse a fit that misses the records."""
    levels, slopes, errors = (np.asarray(values, dtype=float) for values in (levels, slopes, errors))
    if not (levels.shape == slopes.shape == errors.shape) or levels.ndim != 1:
        raise SamplingRunError("levels, slopes and errors must be one row each of the same length")
    if len(levels) < 2 * len(terms):
        raise SamplingRunError(f"{len(levels)} samples are too few for {len(terms)} fit terms")
    if not np.all(np.isfinite(levels) & np.isfinite(slopes) & np.isfinite(errors)):
        raise SamplingRunError("a sample is not a number")
    if np.min(levels) <= -LEVEL_KNEE_V or np.ptp(levels) <= 0.0:
        raise SamplingRunError(f"levels {np.min(levels):.4f} to {np.max(levels):.4f} V cannot be fitted")
    scale = float(np.max(np.abs(slopes)))
    if scale <= 0.0:
        raise SamplingRunError("every slope is zero, so the slope terms cannot be fitted")

    # Solve for the coefficients
    result = SamplingError(levels, slopes, errors, slope_scale=scale, terms=tuple(terms))
    result.span(levels)
    result.coefficients = np.linalg.lstsq(result.basis(levels, slopes), errors, rcond=None)[0]
    if result.residual > limit:
        raise SamplingRunError(f"the fit misses a record by {result.residual * 1e6:.1f} uV, more than {limit * 1e6:.0f} uV")
    return result


def run_sampling(folder, header, netlist, vdd, vref, vcm):
    """Sample a tone through one switch onto a whole array side and fit its sampled error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (header, netlist):
        if not Path(name).is_file():
            raise SamplingRunError(f"{name} is missing")

    # Clear the last run's record
    (folder / RECORD).unlink(missing_ok=True)

    # Write and run the deck
    write_spiceinit(folder)
    deck = write_deck(folder, header, netlist, vdd, vref, vcm)
    try:
        _, cpu_s = run_batch(folder, deck.name, LOG)
    except NgspiceError as error:
        raise SamplingRunError(str(error)) from None
    print(f"sampling: ngspice took {cpu_s:.1f} s of CPU for {WARM_UP + SAMPLES} conversions", flush=True)

    # Read and fit the samples
    sampled = fit(*read_samples(folder / RECORD, vcm))
    sampled.cpu_s = cpu_s
    print(f"sampling: {SAMPLES} samples fitted to {sampled.residual * 1e6:.2f} uV", flush=True)
    return sampled


def header_parameter(header, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", Path(header).read_text(), re.MULTILINE)
    if not match:
        raise SamplingRunError(f"{header}: no .param {name}")
    return float(match[1])


def line_departure(levels, values):
    """Worst departure of values from their least-squares line in level."""
    slope, offset = np.polyfit(levels, values, 1)
    return float(np.max(np.abs(values - (offset + slope * levels))))


def main():
    parser = argparse.ArgumentParser(description="Run the sampling error of one corner's header and netlist")
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("folder")
    arguments = parser.parse_args()
    vdd, vref, vcm = (header_parameter(arguments.header, name) for name in ("vdd", "vref", "vcm"))
    print(f"sampling: {SAMPLES} samples of a {tone_frequency() / 1e3:.2f} kHz tone after {WARM_UP} warm-up,"
          f" vdd {vdd} V", flush=True)

    # Run and fit
    wall = time.monotonic()
    try:
        sampled = run_sampling(arguments.folder, arguments.header, arguments.netlist, vdd, vref, vcm)
    except SamplingRunError as error:
        raise SystemExit(f"sampling: {error}") from None
    print(f"sampling: {time.monotonic() - wall:.0f} s of wall time", flush=True)

    # Report the records and the fit
    for level, slope, error, rest in zip(sampled.levels, sampled.slopes, sampled.errors, sampled.residuals):
        print(f"sampling: level {level:.4f} V slope {slope / 1e6:+.3f} V/us error {error * 1e3:+.4f} mV,"
              f" {rest * 1e6:+.2f} uV off the fit", flush=True)
    print(f"sampling: root is sqrt(level + {LEVEL_KNEE_V} V) mapped onto -1 to 1 over {sampled.level_low:.4f}"
          f" to {sampled.level_high:.4f} V, slope is over {sampled.slope_scale / 1e6:.4f} V/us", flush=True)
    for (power, slope_power), coefficient in zip(sampled.terms, sampled.coefficients):
        print(f"sampling: term root^{power} slope^{slope_power} {coefficient * 1e6:+.3f} uV", flush=True)
    level_part = sampled.level_part(sampled.levels)
    delays = [(sampled.error(level, 1e6) - sampled.level_part(level)) / -1e6 for level in (0.05, vcm, 0.95)]
    print(f"sampling: error {sampled.errors.min() * 1e3:.4f} to {sampled.errors.max() * 1e3:.4f} mV over the tone", flush=True)
    print(f"sampling: residual {sampled.residual * 1e6:.2f} uV worst,"
          f" {np.sqrt(np.mean(sampled.residuals**2)) * 1e6:.2f} uV rms, {len(sampled.terms)} terms", flush=True)
    print(f"sampling: level part {level_part.min() * 1e3:.4f} to {level_part.max() * 1e3:.4f} mV,"
          f" {line_departure(sampled.levels, level_part) * 1e3:.4f} mV off its line", flush=True)
    print("sampling: delay " + ", ".join(f"{delay * 1e9:.3f} ns at {level} V"
                                         for delay, level in zip(delays, (0.05, vcm, 0.95))), flush=True)


if __name__ == "__main__":
    main()
